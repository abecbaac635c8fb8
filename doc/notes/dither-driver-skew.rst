Dither unit: driver output falls later than it rises
====================================================

1. Failure
----------

With sdm1's dither edges balanced, the output of the dither unit's driver in
the sdm1 bench still runs below the word: DRIVE_FIGURES

2. Cause
--------

The driver of each varactor unit is an inverter of 0.5 um NMOS and 1.0 um PMOS
loaded by the varactor pair. Its output falls through the NMOS, more slowly
than it rises through the PMOS, so the unit's control node leaves its
high-capacitance state later than it returns to it. Before the modulator was
balanced this skew cancelled most of sdm1's own (the unit ran -0.13 LSB at the
word 128 at tt against +1.03 LSB at dither, in a development run of a hand-run
deck of the whole modulator on 2026-12-21, schematic).

3. Fix
------

Not made yet. The dither unit's driver in varactor_array is to be balanced at
its mid-supply crossing in the same way. The settling deck follows the dither
level itself, so its modulator offset does not show this skew. The sdm1 bench
prints the error at the driver output as drive_error_lsb and
drive_balance_lsb, without a row.
