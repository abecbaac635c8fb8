=========================================
div_cml: stacked latch did not regenerate
=========================================

1. Failure
==========

The first div_cml was the usual three-level latch: an l=0.5u mirror tail from ibias, a clock
pair on the tail and the data and latch pairs above it. DC-coupled to a tank at 0.6 V common
mode, its tail node sat at 15 mV in the operating point and 35 to 60 mV while clocked at
9 GHz, and the latch drew a few hundred uA. With the clock AC-coupled and its common mode set
between 0.75 and 0.95 V, the same latch divided at tt and fast but gave 0.09 V of swing at
9 GHz at the slow corner, and the second instance did not divide there.

2. Cause
========

The sg13_lv_nmos at l=0.13u carries only 18 uA/um at 0.6 V gate-source and 0.6 V drain-source
at tt, because its threshold sits near 0.5 V. At the tank common mode the clock pair pulled the
tail node down to 35 mV, so the tail ran in triode with a few hundred uA and the latch pairs
had a loop gain below one. Lifting the clock common mode moves the problem up the stack. At
1.14 V the data pair source sits near 0.3 V, which leaves about 0.2 V for the clock pair and
the tail together.

3. Fix
======

The clock pair was removed. Each latch now has two clocked tail transistors (10u, l=0.13u)
under its data and latch pairs, so the stack has two levels. The clock reaches their gates
through a 60 fF cap_cmim, and their gate bias vb is the Vgs of a replica (0.6u, l=0.13u) fed
with 30 uA mirrored from ibias through an l=0.5u mirror. The tail current therefore idles at a
fixed multiple of ibias and rises with the clock swing. The divider now halves from 7.0 to
9.0 GHz at tt, slow and fast in the div_cml testbench.
