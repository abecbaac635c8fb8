Slow re-acquisition after a centre step in the drift case
=========================================================

1. Failure
----------

The drift_flag case locks the plan's nominal plant, then moves the DCO
centre by 24 MHz (about three fine units) at a time and reads STATUS up to
8 us after each move. The drift monitor is enabled only in the middle and
final gears, so a flag is raised only if the fine word passes its threshold
while the loop is out of acquisition. In three sign-off runs of the logic
bench at tt the sequencer was found in acquisition 8 us after most moves.
The case passed in the last run and missed in the two before it, in one
direction or both, with the fine word walking to the rail in acquisition.
The runs differ only in rounding of event times, because the cases before
this one ended at other simulated times.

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
