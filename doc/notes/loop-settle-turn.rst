Settling test: a turn of the integral word read as settled
==========================================================

1. Failure
----------

The first chunked settling run at tt (``signoff sim`` of the loop bench with
the 1012-device modulator) stopped at 160 cycles as settled, with an early
share of 42.2 % and a trend figure of 0.63, and reported 1.35 ps peak-to-peak.
The first early decision came at cycle 133, so the last 64 decisions were 34
late ones followed by 30 early ones, and the integral word had risen by 544
LSB and was falling again at one pair step a loop cycle.

2. Cause
--------

The first trend figure set the change of a least-squares line through the
last 64 words against the peak-to-peak of the words about that line. A word
that rises and then falls within the window fits a nearly flat line and
leaves a large spread about it, so the turn read as no trend, and the early
share of a window across the first crossing is near 50 % by construction.

3. Fix
------

The trend figure now treats the two halves of the window on their own. In
each half the net change of the word is set against the root-sum-square of
its cycle-to-cycle steps, which is how far the word would wander with the
same steps in random order, and the larger ratio is the figure. A word that
moves one pair step every loop cycle reads 4 in either half, and the window
that stopped the first run reads 4.0. The record must read at most 2.
