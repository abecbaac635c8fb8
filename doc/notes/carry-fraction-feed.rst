===========================================================
Carry and fraction feed: jitter near a whole count
===========================================================

1. Failure
==========

The final-gear figures missed at lock fraction 0 at every corner (4.51 to
4.84 ps pp and 2.04 to 3.85 dB in the sign-off run of 2026-12-21 at 15:17).
Two causes were found. The fine unit that the carry switches and the separate
dither unit differ by a few percent on every die, so the tank frequency jumps
or folds back at each whole count. The logic also added a pseudo-random word
below the modulator's LSB before truncating the fraction to eight bits, so near
a whole count the modulator's input wandered at random between 0, 1 and 255 of
the count below, and its residue with it.

2. Design
=========

The carry is made exact by structure. The modulator's bit drives the
thermometer unit just above the count, so at a fraction of 255/256 the tank
lies 1/256 of that unit below the next count, whatever the unit's own step.
The array forms the select beside each unit from the thermometer word itself
(unit k follows the dither while fine[k-1] is high and fine[k] is low), so the
logic sends no select. The separate dither unit is gone, and the fine range is
still 64 units.

The fraction feed passes the top byte of the integral word's fraction and adds
nothing below it. The loop's own integral word moves the modulator's input
across its LSB, and the truncation's error of less than 1/256 of a unit is a
frequency offset of about 33 kHz that the integral path takes up.

3. Attempts
===========

Every attempt was run offline on the model of the model tests' final-gear fit
(tt), with a patched copy of the edge loop, on 2026-12-21. The deterministic
jitter is the worst over 65 lock fractions (every 1/256 of a unit within a
sixteenth of the count, every 1/32 elsewhere, and 1/2048 and 1/1024 either
side of 0 and 1/2). The peaking is the worst over 0, +-1/2048, +-1/1024,
+-1/512, 1/256, 1/64, 1/4, 1/2 - 1/1024 and 1/2, with four seeds each. Each
run of the table below uses the final gear of the specification's tuning plan
(kp 3, ki 2^-14) unless it says otherwise.

========================================================  ==========  ===========
Carry and feed                                            DJ (ps pp)  Peaking (dB)
========================================================  ==========  ===========
Separate dither unit, sub-LSB dither, clamp (as shipped)  4.53        5.08
Exact carry, sub-LSB dither                               4.61        3.47
Exact carry, plain top byte (the design)                  2.74        3.14
Exact carry, first-order shaped dither of 3 bits          4.73        3.30
Exact carry, first-order shaped dither of 5 bits          4.76        3.91
Exact carry, plain top byte, ki 2^-15                     2.72        3.27
========================================================  ==========  ===========

Six mismatch draws of the units with a sigma of 1.66 %, taken at lock
fractions set on the drawn tank, gave at most 5.79 ps pp with the separate
dither unit and the shipped feed, 3.04 ps pp with the separate dither unit and
the plain feed, and 2.76 ps pp with the exact carry and the plain feed.

A larger proportional step lowers the peaking near a count but lifts the
bandwidth elsewhere (three seeds, fractions 0 to 1/2): kp 4 gave 2.39 dB with
1.20 to 3.50 MHz, kp 5 gave 2.21 dB with 1.23 to 4.40 MHz, and kp 6 with
ki 2^-15 gave 1.68 dB with 1.31 to 5.28 MHz.

4. Cause of the remaining peaking
=================================

The modulator runs at exactly twice the reference rate, so the detector sees
its residue once every two modulator cycles, and the residue seen advances by
twice the input per reference cycle. Within about 1/512 of a unit of a whole
count, or of one half, it moves only when the loop's integral word crosses the
modulator's LSB, and the fraction then reaches the detector as rare 2.1 ps
steps (one unit for one 2 ns modulator cycle) after a delay of up to a hundred
reference cycles. The bang-bang loop answers with peaking of 2 to 3 dB at
0.5 to 1 MHz, and its bandwidth splits between about 1.2 and 2.8 MHz with the
seed. A random word below the LSB spreads those steps but turns the residue
into a random walk at the count itself, which the loop chases, and a shaped
dither large enough to break the alias adds its own phase excursion.

5. Fix
======

The exact carry and the plain feed are kept. They meet the deterministic
jitter with margin at every lock fraction and under unit mismatch, and they
lower the worst peaking near a count. The peaking within about 1/512 of a unit
of a whole count or of one half stays listed with its best figure, since the
attempts above leave it above 2 dB. Linearising the detector by a dither that
does not pass through the modulator, as the specification's later reference
dithering will, or a final gear of larger proportional step with a bandwidth
row still met, are the remaining directions.

6. Figures on the transistor fits
=================================

The final-gear bench ran once at each corner with the exact carry in the array and the plain
feed in the logic (``signoff sim signoff/jasil.toml final_gear --corner C``, development runs of
2026-12-21 on the commit that takes the modulator's step by .ac, schematic). Each figure is the
worst of 40 cases, ten lock points over four mismatch draws paired with four seeds.

======  ===================  =============  ==================
Corner  Bandwidth (MHz)      Peaking (dB)   DJ (ps pp)
======  ===================  =============  ==================
tt      1.13 to 3.03         3.07           2.83
slow    0.96 to 2.28         3.57           3.22
fast    1.09 to 3.47         2.92           2.96
======  ===================  =============  ==================

Every peaking above 2 dB and every bandwidth under 1.2 MHz lies at a lock point on or within
1/512 of a unit of a whole count. Elsewhere on the grid the peaking is at most 0.91 dB.
