===============================
div_tspc: short high phase on q
===============================

1. Failure
==========

With equal devices in the third TSPC stage (xp7 2u, xn8 and xn9 2u), the first stage's q had
a duty cycle of 43.6 % at tt and 39.4 % at the slow corner at 2.25 GHz. The fb output of the
third stage stayed near 48 %, because its own clock was already slow.

2. Cause
========

s3 falls as soon as clk rises, through xn8 and xn9. It rises only after s2 has been
discharged through xn5 and xn6 and xp7 has then pulled it up, so the rising edge of q lags the
falling edge by two gate delays.

3. Fix
======

xp7 was raised to 4u and xn8 and xn9 lowered to 1.5u, and the s2 discharge pair was widened to
3u. The q duty cycle of every stage is now 49 to 50 % at all three corners, and the first stage
still toggles at 3.5 GHz at the slow corner.
