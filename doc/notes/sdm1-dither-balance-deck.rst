Dither edge balance: reduced deck against the whole modulator
=============================================================

1. Failure
----------

The pull-down of the dither flop was first set to 0.69 um on a hand-run deck
that held the clock buffer, the accumulator flops with fixed inputs, the dither
flop, its output inverter and one varactor driver. There the dither edges
crossed mid-supply within 0.8 ps of each other at every corner (development
runs, 2026-12-21, schematic). In the sdm1 bench the same width left an own
error of +0.40 LSB at tt, +0.125 LSB at slow and +0.15 LSB at fast
(``signoff sim signoff/jasil.toml sdm1``, one corner a run, 2026-12-21,
schematic), about 6 ps of skew at tt.

2. Cause
--------

The balance follows the shape of the clock edge at the flop. In the whole
modulator the clock spine carries flops whose states follow the pattern, and
the bench's clock alternates from edge to edge
(doc/notes/sdm1-clock-alternation.rst). At tt the fall came 5.8 ps after the
rise on the slower edges and 1.6 ps after it on the faster ones, so the error
depends on the edge and not on the flop alone. The precharge device of the
second stage, which fights the discharge while the clock rises, is part of
this. A 0.3 um precharge device moved slow to -0.61 LSB, and 1.15 um with a
0.62 um pull-down gave +0.28 LSB at tt and -0.21 LSB at slow.

3. Fix
------

The width is set from the sdm1 bench itself. It was 0.665 um, midway between
the tt and slow results of 0.66 and 0.69 um, with one unit's driver as load,
and is 0.7 um with the array's dither path as load. The spread between the corners, not
the width, now limits the balance (see doc/notes/loop-dither-mean.rst for the
figures).

The bench's figures above were read with a 100 ps maximum step, whose own
error was of the same size as the balance (doc/notes/sdm1-bench-time-step.rst).
With a 20 ps step the pull-down is 0.72 um.
