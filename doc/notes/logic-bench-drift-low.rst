Acquisition near the bottom rail in the drift case
==================================================

1. Failure
----------

The drift_flag case runs a plant with a 1 MHz fine unit whose band 8 lies
26 MHz below, then 26.5 MHz above, the target, so the loop must settle near
word 58 and near word 5.5. The high run raised drift_high in the middle
gear. The low run stayed in acquisition for the whole 60 us, with the shown
fine word moving by the acquisition term's four units about word 4, and
drift_low was never raised.

2. Cause
--------

Not found yet. The drift monitor is enabled only in the middle and final
gears, so the flag waits on acquisition ending with a balanced window. Near
the bottom rail the acquisition term of four units is clipped at 0 on one
side, and with a 1 MHz unit the count aid overshoots to the rail before the
walk of about 27 units from the preset ends.

3. Fix
------

Not fixed. The case keeps both runs and counts the low run's misses. A plant
with the plan's 7.5 MHz unit cannot reach either threshold from a band
search, because the kept band leaves the word within about eight units of
mid-scale.
