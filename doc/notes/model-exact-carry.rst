===================================================
Loop model: exact carry, lock grid and loss of lock
===================================================

1. Design
=========

The modulator's bit drives the thermometer unit just above the count. With
count n, units 0 to n - 1 are on and unit n is toggled, so the tank runs at
f(n) + y rho (f(n + 1) - f(n)), where y is the bit and f holds each unit's own
step. The ratio rho is the fit's dither step over the local unit of the fitted
fine curve at the fit's word. frac[7:0] is the top byte of the fraction at each
loop edge, with no dither and no clamp at 255. Each unit's step is scaled by
1 + sigma z from a seeded normal draw, with sigma the step sigma of the units'
mismatch deck (1.66 % at tt, design review, row R39). The phase-domain DCO of
the settling deck takes the same ratio from the loop bench's own fit and the
unit at the count that its fine bits show.

2. Failure
==========

Before this change the frequency was not continuous across a count. The fraction
feed clamped frac at 255, and the dither step was a constant in Hz, so a dither
step below the unit left a gap under every count. The table below gives the
deterministic jitter on the final-gear fit of the model tests
(``tests/cases/gear_fit.json``) against the ratio, with the reference in the
middle of the gap below count 32 and forced 1/512 of a unit below the count on
the tank's own map. Both are noiseless runs of the present model with the ratio
set by hand (2026-12-21).

.. list-table::
   :header-rows: 1

   * - Ratio rho
     - In the gap (ps pp)
     - At -1/512 (ps pp)
   * - 0.95
     - 6.44
     - 4.99
   * - 0.96
     - 5.29
     - 4.64
   * - 0.97
     - 4.09
     - 4.14
   * - 0.98
     - 2.96
     - 3.64
   * - 0.99
     - 2.69
     - 2.77
   * - 1.00
     - 0.31
     - 2.56

A gap of about 3 % is the smallest that breaks the 4 ps limit, and the plain
feed hides smaller ones. The exact carry with the fitted ratio (0.9998 on this
fit) leaves no gap beyond the ratio's own departure from 1, and the model test
of the carry holds that bound for every count and draw.

3. Lock grid
============

The final-gear figures are the worst over lock points 0, 1/8, 1/4, 1/2 and
-1/16, -1/64, -1/512, +1/512, +1/64, +1/16 of a unit about count 32, each set
on the drawn tank, over mismatch draws 1 to 4 with jitter-transfer seeds 1 to 4.
On the same fit with ``JASIL_JOBS=2`` (2026-12-21) the 40 cases took 51.2 s of
CPU and 27.2 s of wall time. Their ranges are given below.

.. list-table::
   :header-rows: 1

   * - Lock points
     - Peaking (dB)
     - Deterministic jitter (ps pp)
   * - 0
     - 1.99 to 2.41
     - 0.27 to 0.31
   * - -1/512 and +1/512
     - 2.04 to 2.84
     - 2.39 to 2.58
   * - All others
     - 0.18 to 0.68
     - 2.33 to 2.79

The bandwidth lay between 1.12 and 2.97 MHz. Deterministic jitter meets its
4 ps at every point, and peaking misses its 2 dB at a whole count and within
1/512 of a unit of it on every draw.

The final-gear bench at tt (``signoff sim`` on the schematic, 2026-12-21,
``JASIL_JOBS=2``) fitted the same values and gave 1.11 to 2.97 MHz, 3.34 dB of
peaking (at -1/512 on draw 1) and 2.77 ps pp (at +1/4 on draw 2). The same case
gave 2.19 dB on the test copy of the fit, whose values are rounded (its DCO
base frequency lies 4 Hz off), so the peaking near a count moves by about 1 dB
with a change far below any fit's accuracy. The
bench took 847 s of CPU and 444 s of wall time, of which the model's 40 cases
took 43.4 s of CPU summed over its two workers and 23.3 s of wall time. There frac is 0 or 255, so the
modulator's bit barely moves. Its time error no longer adds to the jitter at
the detector, and the detector gain and the peaking rise.

4. Drift and loss of lock
=========================

The drift runs now carry the random sources and one mismatch draw each, and
count loss-of-lock events by the logic's rule (three one-sided 64-cycle windows
in a row, or a count slip). On the hand-made fit of the model tests every one of
the 16 ramps at 10 C per ms kept lock, the largest phase error was 3.16 ps and
the smallest margin 33.75 %. The corner figures come from the model bench,
which was not run for this note.

5. Fix
======

The gap is removed by the exact carry in the model, the twin and the settling
deck's DCO. The peaking near a whole count is not fixed. It belongs to the
modulator or the logic, and any change there must be carried into the twin.

6. The phase record across a count
==================================

The model's phase record was read across count 32 on the final-gear bench's fit at slow from the
clean-clone sign-off run of 2026-12-22 at 20:22 (the fit file of that run folder, not committed),
with mismatch draw 4, which gave that corner's worst peaking (3.44 dB at +1/512 of a unit). Each
case ran 20,000 cycles to settle and was read over the 4,096 cycles after them (offline model
runs of 2026-12-22). The record holds the divided edge's time error, the integral word, the
detector's decisions and the phase that the modulator's bit leaves against its input.

.. list-table::
   :header-rows: 1

   * - Lock point, sources
     - Word read
     - Time error (ps pp)
     - Steps over 1 ps
     - Longest run of one decision
   * - -1/512, noiseless
     - 31.99829 to 32.00159
     - 2.43
     - 15, each 2.2 ps
     - 50
   * - 0, noiseless
     - 32.00330 to 32.00366
     - 0.23
     - none
     - 7
   * - 0, random sources on
     - 31.99976 to 32.00513
     - 4.37
     - 5, each 2.2 ps
     - 47
   * - +1/512, noiseless
     - 32.00232 to 32.00549
     - 2.40
     - 16, each 2.2 ps
     - 50
   * - +1/4, noiseless
     - 32.25024
     - 1.17
     - none
     - 1

At -1/512 and with the random sources on at 0 the word crosses the count both ways, and the
time error shows no step where the count changes. Every step over 1 ps falls on the cycle in
which the modulator's phase wraps, by 2.2 ps, one 8.8 MHz unit for one 2 ns clock at 8 GHz. The
exact carry therefore holds under this draw, and what is left near a count is the modulator's
own sawtooth: with the byte at 0 or 1 the bit fires at most once in 256 clocks (128 reference
cycles), here about once in 256 reference cycles, so the phase ramps by 2.2 ps and then wraps,
and the loop follows the ramp with runs of up to 50 equal decisions. At +1/4 the bit fires every
fourth clock, the modulator's phase alternates between two values 1.1 ps apart, the time error
moves by 0.7 ps every cycle and the decisions alternate. The slow sawtooth leaves the detector without
the dither that linearises it at other fractions, which is the peaking near a count in
signoff/pending (jtf_peaking, final_gear_peaking).
