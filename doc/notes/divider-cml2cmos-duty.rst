===============================================
cml2cmos: duty cycle drifted at the slow corner
===============================================

1. Failure
==========

The first converter AC-coupled each CML side into a self-biased inverter, with a feedback
transmission gate around it, and joined the two sides with a weak cross-coupled pair. Fed from
the second div_cml, its output duty cycle was 54.7 % at tt, 62 % at the slow corner and 52.7 %
at the fast corner. A replica-biased version of the same inverters reached 49.5 % at tt and
fast but still gave 55 to 62 % at the slow corner.

2. Cause
========

Each CML side rises through its load resistor and falls through the tail, so a single side
crosses its own mean at uneven points of the cycle. The inverters then add their own rise and
fall mismatch. At the slow corner an inverter biased at its trip point near 0.57 V runs close
to threshold, its edges take most of a half period, and both errors grow. A cross-coupled pair
weak enough to let the inverters switch could not pull the two sides back together.

3. Fix
======

Two mirror-loaded NMOS pairs of opposite sense now compare in_p with in_n directly, each with
a 570 ohm rsil tail. Their outputs reach both rails, and the asymmetry of the mirror appears
with opposite sign in the two paths. Two inverter stages follow on each side, with a
half-strength cross-coupled pair at the second stage. The testbench now reads 50.7 % at tt,
50.9 % at the slow corner and 50.4 % at the fast corner.
