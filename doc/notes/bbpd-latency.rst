============================================
bbpd: proportional latency over 1 ns at slow
============================================

1. Failure
==========

The detector bench times the proportional path from the ref edge at the detector's pin to the
mid-level crossing of the varactor gates in the DCO core (kp 31, 5 ps from the balance point).
A late call takes 720 ps at tt, 1047 ps at slow and 510 ps at fast, against at most 1 ns. An
early call takes 470, 690 and 325 ps.

2. Cause
========

The drive net follows pd_qb through two inverters. On a late call the sampler sets q first, and
qb falls only when q has risen through the second NAND of the SR latch, which carries 8 fF of
wire and the core's 11 fF inverter. At tt q crosses mid-supply at 312 ps and qb at 516 ps, and
the inverters and transmission gates add another 200 ps. On an early call qb moves first, so
that direction is shorter by the SR latch's second stage.

3. Fix
======

Not fixed. The path needs the SR latch to drive the core without its second stage in series,
for example by taking each direction's drive from the output that moves first, or by stronger
latch gates, and either change moves the balance point, so the detector must be re-trimmed and
the balance measured again at every corner.
