Slow re-acquisition after a centre step in the drift case
=========================================================

1. Failure
----------

The drift_flag case locks the plan's nominal plant, then moves the DCO
centre by 24 MHz (about three fine units) at a time and reads STATUS up to
8 us after each move. The drift monitor is enabled only in the middle and
final gears, so a flag is raised only if the fine word passes its threshold
while the loop is out of acquisition. In the sign-off runs of the logic
bench at tt the sequencer was found in acquisition 8 us after most moves,
and the fine word walked to the rail in acquisition. Of four runs, the case
passed in one, missed the downward direction in two and missed both
directions in one. Three of them differed only in the cases run before this
one, and so in the rounding of event times.

2. Cause
--------

Not found yet. Each move is within the acquisition gear's pull-in of one
count (31 MHz), which the plan expects to settle in about 3 us, and a cold
start leaves acquisition in about 3 us. The slow exit after a loss of lock
points at what re-entry carries into acquisition (the count difference) or
at the exit on a settled window.

3. Fix
------

Not fixed. The case keeps its 8 us wait, which is more than twice the
plan's acquisition time, and counts its misses in the bench's failures when
they occur.
