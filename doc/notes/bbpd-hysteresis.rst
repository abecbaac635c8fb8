==============================================
bbpd: decision threshold follows the last call
==============================================

1. Failure
==========

The first bisection of the detector bench halved one bracket on every call and settled at
-20.02 ps at tt. The graded cycles that followed then called an offset of 1.06 ps below that
point late after a late call, and the sign row failed with one error.

2. Cause
========

The detector does not forget its last decision. After a late call its threshold lies 1.63 ps
below the threshold after an early call at tt, 2.79 ps at slow and 1.57 ps at fast, so a
bisection that mixes the two histories stops at an arbitrary point between them. A run with the
DCO core removed from q and qb gave the same spread at tt (1.69 ps), so the memory is inside the
detector. The SR latch loads op and on through NAND inputs whose capacitance depends on the
latch state. In a trial netlist with two kit inverters (sg13g2_inv_1) between each sampler
output and its NAND, the whole detector bench at tt gave a spread of 0.10 ps (within a 0.28 ps
bracket), a window of 0.19 ps and a balance point of -19.6 ps, and the slower direction of the
proportional path grew from 720 to 737 ps. The trial was not carried into the detector. It was
run at tt only, and the path already misses 1 ns at slow.

3. Fix
======

The bench keeps one bracket for each history and takes the balance point midway between the two
thresholds. Each graded offset follows a call of the opposite sign, which is the harder case.
The window figure is at least half the spread of the thresholds, so a spread above 2 ps fails
the window row even where no graded point falls inside it. A loop model needs the two
thresholds, not a single offset. At slow half the spread is 1.4 ps, and a call 1.09 ps early of
the balance point is late after a late call, so the sign and window rows fail there. The
detector needs a change that removes most of the spread.
