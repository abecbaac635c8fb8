============================================
bbpd: proportional latency over 1 ns at slow
============================================

1. Failure
==========

The detector bench times the proportional path from the ref edge at the detector's pin to the
mid-level crossing of the varactor gates in the DCO core (kp 31, 5 ps from the balance point).
With the SR latch built from drive-1 NANDs, a late call took 720 ps at tt, 1047 ps at slow and
510 ps at fast, against at most 1 ns. An early call took 470, 690 and 325 ps.

2. Cause
========

The drive net follows pd_qb through two inverters. On a late call the sampler sets q first, and
qb falls only when q has risen through the second NAND of the SR latch, which carries 8 fF of
wire and the core's 11 fF inverter. At tt q crossed mid-supply at 312 ps and qb at 516 ps, and
the inverters and transmission gates added another 200 ps. On an early call qb moves first, so
that direction is shorter by the latch's second stage.

3. Fix
======

The latch NANDs are now sg13g2_nand2_2. With the sampler outputs buffered in front of them
(see the note on the decision threshold), their input load no longer reaches the sampler. A late
call now reaches the units in 612 ps at tt, 882 ps at slow and 434 ps at fast, and an early call
in 469, 683 and 328 ps (detector bench, schematic).
