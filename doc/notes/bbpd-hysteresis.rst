==============================================
bbpd: decision threshold follows the last call
==============================================

1. Failure
==========

The first bisection of the detector bench halved one bracket on every call and settled at
-20.02 ps at tt. The graded cycles that followed then called an offset of 1.06 ps below that
point late after a late call, and the sign row failed with one error. With one bracket for each
history, the threshold after a late call lay 1.63 ps below the threshold after an early call at
tt, 2.79 ps at slow and 1.57 ps at fast, and at slow the sign and window rows failed (one sign
error at 1.09 ps, window 1.95 ps).

2. Cause
========

A run with the DCO core removed from q and qb gave the same spread at tt (1.69 ps), so the
memory was inside the detector. The SR latch loaded op and on directly through NAND inputs, and
a NAND input's capacitance follows the latch state, so the sampler output that had to fall
carried a different load after each decision.

3. Fix
======

Two kit inverters (sg13g2_inv_1) on each side now sit between the sampler outputs and the SR
latch, whose NANDs moved to drive 2 for the latency. The spread is now 0.10 ps at tt, 0.08 ps at
slow and 0.05 ps at fast, and the window 0.19, 0.22 and 0.19 ps (detector bench, schematic).
The bench keeps one bracket for each history and takes the balance point midway between the
two thresholds. Each graded offset follows a call of the opposite sign, which is the harder
case, and the window figure is at least half the spread of the thresholds.
