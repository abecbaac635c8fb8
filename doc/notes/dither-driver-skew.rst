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

Not made yet. The dither unit's driver in varactor_array is to be balanced at
its mid-supply crossing in the same way. On the reduced deck of
doc/notes/sdm1-dither-balance-deck.rst at tt the driver's own skew was 24 ps
with its 0.5 um NMOS, 12 ps with 0.8 um and 7 ps with 1.0 um (development runs,
2026-12-21, schematic), so about 1.3 um is needed, to be set at every corner. The settling deck follows the dither
level itself, so its modulator offset does not show this skew. The sdm1 bench
prints the error at the driver output as drive_error_lsb and
drive_balance_lsb, without a row.
