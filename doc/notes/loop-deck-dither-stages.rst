=====================================================
Settling deck: the dither through the array's stages
=====================================================

1. Failure
==========

Once the array delayed the dither by two long-channel stages, the settling deck was changed to
feed its phase-domain model from the output of the same two stages on transistors, so that the
dither would reach the model with the array's delay. The loop bench at fast
(``signoff sim signoff/jasil.toml loop --corner fast``, 2026-12-21, with the sdm1 before its
balance) then read a modulator offset of 32.1 kHz, against 16.2 kHz with the dither taken at
sdm1's pin.

2. Cause
========

The phase-domain model moves the frequency in proportion to the level of its dither input. The
long-channel stages give edges of more than 100 ps whose rise and fall differ in shape, so the
level's average over a pulse differs from the duty that the crossings give. The unit in the
array follows its driver's sharp output instead, so the deck no longer stood for the chip.

3. Fix
======

The deck takes the dither at sdm1's pin again and carries the two stages only as sdm1's load.
The model therefore still follows the level of sdm1's output, whose rise into the first stage is
slower than its fall, and the offset read at slow (-15.1 kHz in the sign-off run of 2026-12-21
at 07:06) misses its row. A deck whose model follows the unit's control node, and an array path
that passes both edges alike, were then listed as open; section 4 gives both.

4. The model on the unit's control node
=======================================

The array's path now passes both edges at one delay (doc/notes/dither-driver-skew.rst), so the
deck carries the whole of it: the two stages, the dither driver and the unit's varactor pair
with its gates at the supply, as in the sdm1 bench. The model takes the supply less the unit's
control node, which is low while the unit adds its step, so it follows the unit's sharp edges
and the array's delay, as the tank does. The 2.8 fF that stood for a driver's input on sdm1's
pin is gone from the model. With sdm1's balanced edges the loop bench read a modulator offset
of +3.6 kHz at slow, against -15.1 kHz in the sign-off run of 2026-12-21 at 07:06, and
-0.13 kHz at fast (``signoff sim signoff/jasil.toml loop``, one corner a run, 2026-12-21,
settling deck).

5. Integration slips met on the way
===================================

The first loop bench run after the arrival bench joined the fit stopped after its settled record:
the fit's logic group holds six arrivals, and the bench handed all of them to the model's
parameters, which take only the two means. The bench now passes the two means alone.

The hold testbench's check that acquisition restarts from the held codes allowed four fine units
of movement within 200 ns. Acquisition adds the two-unit term of both decisions at once (four
units), and the integral word can carry once in that time (50 decisions at ki 2^-6 move it 0.78
of a unit), so the held word of 28 became 33 with the four-window search and the new launch edge
together. The bound is now five units.
