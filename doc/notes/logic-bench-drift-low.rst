Re-acquisition after a centre step in the drift case
====================================================

1. Failure
----------

The drift_flag case locks the plan's nominal plant, then moves the DCO
centre by 24 MHz (about three fine units) at a time and waits up to 8 us
after each move for the drift flag. In the logic bench's sign-off run at
tt, the sequencer was still in acquisition 8 us after every one of the 12
moves in both directions. The fine word walked to the rail in acquisition,
and neither drift flag was raised, because the drift monitor is enabled
only in the middle and final gears. In an earlier run of the case alone the
upward direction reached the middle or final gear after most moves and
raised drift_high at a fine count of 57, while the downward direction
stayed in acquisition after 11 of 12 moves.

2. Cause
--------

Not found yet. Each move is within the acquisition gear's pull-in of one
count (31 MHz), which the plan expects to settle in about 3 us. From a cold
start the same logic leaves acquisition in about 3 us, so the difference
lies in the re-entry to acquisition after a loss of lock, for example the
count difference carried into it or the exit on a settled window.

3. Fix
------

Not fixed. The case keeps both directions, and their misses are counted in
the bench's failures.
