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

The logic now moves the thermometer one 500 MHz edge later. It still takes the
count at the midway edge, into a six-bit register, and the array flops
follow that register at the next falling edge of fb, which is the edge where
sdm1 first adds the new frac. The count and the dither of its fraction now
reach the tank together, for a carry up and for a carry down. The twin, the
numba core and the logic that closes the loop around the plant carry the same
edge, and the fit file's optional logic delays still apply on top of it.

The deterministic jitter of the final gear before and after the change is
given below. Both runs are the model on the hand-made fit of the model tests,
made by ``python -m jasil.model.figures tests/cases/model_fit.json --figure
final_gear`` with seed 1.

.. list-table::
   :header-rows: 1

   * - Lock fraction
     - Before (ps pp)
     - After (ps pp)
   * - 0
     - 6.74
     - 4.86
   * - 1/8
     - 2.66
     - 2.66
   * - 1/4
     - 2.83
     - 2.83
   * - 1/2
     - 2.97
     - 2.97

Only fraction 0 moves, because only there does the word cross a whole count.
Its 4.86 ps is still above the specification's 4 ps, for the reason given in
the note on the idle dither at lock fraction zero. The same runs gave fraction
0 a jitter-transfer bandwidth of 2.52 MHz with 2.81 dB of peaking, against
4.23 MHz with 1.60 dB before. The final-gear figures at fraction 0 alone,
with seeds 2 to 4, gave 2.57 to 3.24 dB of peaking after the change and 1.84
to 2.19 dB before, so the peaking at fraction 0 now exceeds the
specification's 2 dB.
