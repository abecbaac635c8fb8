===========================================
noise: a kick that lands on a zero crossing
===========================================

1. Failure
==========

In the first impulse-sensitivity run at tt the kick that landed at the phase of
a rising zero crossing gave 0.48 where its neighbours gave 1.27 and 0.87, and
the Fourier fit of the function missed its samples by up to 0.3.

2. Cause
========

The crossing at the kick was fitted as part of the phase before the kick,
because it fell a fraction of a picosecond before the kick's centre. The kick's
leading edge had already moved it.

3. Fix
======

Crossings within two edge times before a kick's centre are left out of the fit,
as are those within half a period after it. The fit now meets every sample
within 0.04 of the largest value except the second kick, which falls in the
last of the start-up drift and misses by 0.08.
