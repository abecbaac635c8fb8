=======================================
noise: fit windows of the impulse kicks
=======================================

1. Failure
==========

The first DCO estimate at tt gave -82.6 dBc/Hz at 1 MHz with a flicker corner of
10.9 MHz. The first kick gave an impulse sensitivity of -11.4 where every other
sample lay within 1.3 of zero, and the kick that landed on a rising zero
crossing gave 0.48 where its neighbours gave 1.27 and 0.87.

2. Cause
========

The phase before the first kick was fitted over every crossing since the start,
so the start-up drift of the bias nodes entered the step. The crossing at the
zero-crossing kick fell a fraction of a picosecond before the kick's centre and
was fitted as part of the phase before it, although the kick's leading edge had
already moved it.

3. Fix
======

Each kick's fit now spans one kick spacing on either side, with a small
curvature term for the slow drift. Crossings within two edge times before a
kick's centre and half a period after it are left out. The fit meets every
sample within 0.04 of the largest value except the second kick, which misses by
0.08. The impulse sensitivity's rms is then 0.72 and its mean below 0.002.
