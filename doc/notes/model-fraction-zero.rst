=============================================
Loop model: idle dither at lock fraction zero
=============================================

1. Failure
==========

On the hand-made fit of the model tests, the final gear at lock fraction 0
gave a jitter-transfer bandwidth of 4.23 MHz and 1.60 dB of peaking, against
1.58 to 2.19 MHz and at most 1.11 dB at fractions 1/8, 1/4 and 1/2. With the
integer and fraction aligned, its deterministic jitter was still 4.82 ps
peak-to-peak against the specification's 4 ps. The other fractions gave 2.66
to 2.97 ps.

2. Cause
========

The LFSR dither is added to the low 8 bits of the fraction only, so a word
within 1/256 of a whole count gives frac 0 or 1 above it and 255 below it.
The dither unit then barely moves. Its time error no longer adds to the jitter
at the detector, so the detector gain rises and the bandwidth with it. The
modulator's accumulator also sits still for long stretches and jumps through
its whole 2.1 ps span when the word crosses the count, which the loop answers
with a slow relaxation cycle.

3. Fix
======

Not made. The model reports fraction 0 as the worst case of both rows. A
dither that reaches at least one frac step on either side of a whole count, or
a modulator of higher order, would keep the unit moving there. Either change
belongs to the logic or the modulator and must then be carried into the twin.
