==================================================
Model: the modulator's step against the unit
==================================================

1. Failure
==========

The final-gear bench at fast (development run of 2026-12-21, schematic) read a bandwidth of
0.44 MHz and 21.3 dB of peaking. Its small fit had taken the modulator's step from two transient
points, the preset word with the bit set and without it, and set it against the fitted quadratic's
unit at that word. The ratio came to 1.063. The units bench puts that unit near 9.0 MHz at fast,
where the transient step read 9.80 MHz, so a single unit's transient step was 6 to 9 % off. In
the model a fold of 6 % at every count makes the loop slip. The model bench's full fit had the
same fault in another form: its table is piecewise linear over words 0, 16, 32, 48 and 63, and
its step at word 32 is a segment's mean, about 2 % above the local unit at tt.

2. Fix
======

Both fits now take the ratio from .ac susceptance at the fit's word, with the bit set and at the
next count (the count below at the top word), through the same map. With the exact carry the two
static states are one, so the ratio reads 1.000. The rerun at fast gave 1.09 to 3.47 MHz, 2.92
dB and 2.96 ps pp. The large-signal excess of the bit's step that the units bench measures
(0.8 to 4.5 % over the corners) is not in this ratio, and is listed in signoff/pending.
