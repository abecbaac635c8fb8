sdm1 bench: time step coarser than the balance it measures
===========================================================

1. Failure
----------

With the array's dither path rebalanced on a reduced deck (both edges within
1 ps at tt, slow and fast), the sdm1 bench still read the dither unit's control
node 0.74 to 0.97 LSB off its word at slow, and the two runs of the word 128
differed by 1.4 LSB at the unit where they differed by 0.2 LSB at dither
(``signoff sim signoff/jasil.toml sdm1``, one corner a run, 2026-12-21,
schematic, maximum time step 100 ps).

2. Cause
--------

The bench ran ngspice with a 100 ps maximum step. Each crossing is interpolated
between the points the solver kept, and those points depend on what else
switches near the edge. In the tt run above the delay from dither to the unit's
control node was 298 ps on the edges of one divider phase and 308 ps on the
other, with a scatter of 1.5 ps on each. The same deck with a 5 ps maximum step
gave 299.4 ps and 299.2 ps for the two directions on every edge, with no
scatter (hand runs of the bench's deck, 2026-12-21, schematic). At the word 128
a 1 ps change of one pulse is 0.064 LSB, so the bench's own error was larger
than the 0.25 LSB row it judged.

The same runs showed that the divider's edge-to-edge clock alternation was
real but smaller than the 100 ps runs had shown: without the clock buffer of
doc/notes/sdm1-clock-alternation.rst, half the difference of the two phases was
0.87 LSB at tt with a 5 ps step against 1.73 LSB with 100 ps.

3. Fix
------

The bench runs with a 2 ps first step and a 20 ps maximum step. At tt, with
the array's new dither path and the 0.7 um pull-down, that gave -0.16 LSB
at dither and -0.18 LSB at the unit against -0.18 and -0.19 LSB with 5 ps,
and its analysis took 181 to 288 s against 294 s with 100 ps and 972 s with
5 ps (hand runs, 2026-12-21, with other runs beside them). The
dither flop's pull-down was then set again with the 20 ps step: at 0.70, 0.72
and 0.73 um the unit's worst error at tt was -0.19, +0.04 and +0.07 LSB, and
0.72 um gives +0.04, +0.06 and +0.07 LSB at tt, slow and fast (hand runs of
the bench's deck, 2026-12-21, schematic). The figures of
doc/notes/loop-dither-mean.rst, doc/notes/sdm1-dither-balance-deck.rst and
doc/notes/dither-driver-skew.rst that were read with the 100 ps step carry
this error.
