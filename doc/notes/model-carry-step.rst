======================================
Loop model: each carry steps the phase
======================================

1. Failure
==========

On the hand-made fit of the model tests, the final gear at lock fraction 0
gave 6.74 ps peak-to-peak of deterministic jitter against the specification's
4 ps. The phase record jumped by about 2.1 ps each time the integral word
crossed a whole fine count, which at fraction 0 happens every few reference
cycles.

2. Cause
========

The thermometer takes the new count at the midway edge, which is the 500 MHz
edge where sdm1 loads the new frac. sdm1 adds its register to its accumulator
at that same edge with the register as it stood before, so the dither bit of
the new fraction first appears one 500 MHz clock later. For those 2 ns a carry
up leaves the tank one unit high (count already raised, dither still set by
frac 255) and a carry down one unit low. One unit for 2 ns is 2.1 ps at
8 GHz.

3. Fix
======

Not made in the logic. The model stays bit-true to the RTL and to sdm1, and a
plant test holds the one-clock step in both directions. Updating the
thermometer one 500 MHz edge later (on the falling fb edge after the midway
edge) would align the two parts. In the model, a fine delay of 1.79 ns
(``fine_delay_s``) stands in for that alignment and brings fraction 0 down to
4.82 ps, which is still above the limit for the reason given in the note on
the idle dither at lock fraction zero.
