Dither unit: driver output falls later than it rises
====================================================

1. Failure
----------

With sdm1's dither edges balanced, the output of the dither unit's driver in
the sdm1 bench still runs below the word. Taken at the two phases of the
250 MHz divider and averaged, the largest error over the four words is -0.76,
-1.65 and -0.59 LSB at the driver output at tt, slow and fast, against
+0.22, -0.19 and +0.10 LSB at dither (``signoff sim signoff/jasil.toml sdm1``,
one corner a run, 2026-12-21, schematic).

2. Cause
--------

The driver of each varactor unit is an inverter of 0.5 um NMOS and 1.0 um PMOS
loaded by the varactor pair. Its output falls through the NMOS, more slowly
than it rises through the PMOS, so the unit enters its low-capacitance state
later after dither rises than it leaves it after dither falls. Before the modulator was
balanced this skew cancelled most of sdm1's own (the unit ran -0.13 LSB at the
word 128 at tt against +1.03 LSB at dither, in a development run of a hand-run
deck of the whole modulator on 2026-12-21, schematic).

3. Fix
------

The array's whole dither path is balanced at the unit's control node, not its
driver alone, because its two long-channel delay stages (added later for the
arrival of the fine word, doc/notes/varactor-retiming.rst) skew the edges more
than the driver does. On a reduced deck of sdm1's output inverter, the two
stages, the driver and the unit, the path passed a rising dither 15, 9 and
14 ps faster than a falling one at tt, slow and fast, and no single width
brought all three corners together, because every width moved the slow
corner 1.35 to 1.62 times as far as tt. Two sweeps over the second stage's widths
and length and the driver's NMOS width (240 and 45 points, three corners each) found
the second stage at 0.2 um NMOS and 0.5 um PMOS, 0.47 um long, and the driver's
NMOS at 0.7 um, with -0.4, +0.7 and -0.3 ps at tt, slow and fast and the
path's delay unchanged at about 300 ps at tt (development runs of the reduced
deck, 2026-12-21, schematic). The first stage is kept as sdm1's load.

In the bench's deck with a 5 ps step the two directions then took 299.4 and
299.2 ps at tt, and with the bench's 20 ps step and the 0.72 um pull-down the
unit's worst error is +0.04, +0.06 and +0.07 LSB at tt, slow and fast against
+0.04, -0.06 and +0.08 LSB at dither (hand runs of the bench's deck,
2026-12-21, schematic; doc/notes/sdm1-bench-time-step.rst). The project row
sdm1_unit_duty holds the unit's error within 0.1 LSB at every corner. The
settling deck carries the same path and its model follows the unit's control
node (doc/notes/loop-dither-mean.rst).

A width change of 20 nm in the second stage's NMOS moves the skew by about
8 ps, so the balance rests on that device matching its drawn size; mismatch of
the path is not simulated.
