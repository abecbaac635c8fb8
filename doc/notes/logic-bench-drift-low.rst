Re-acquisition after a downward correction in the drift case
============================================================

1. Failure
----------

The drift_flag case locks the plan's nominal plant, then moves the DCO
centre by 24 MHz (about three fine units) at a time and waits up to 8 us
after each move for the drift flag. When the centre moves down, so that the
fine word must rise, the loop reached the middle or final gear after each
move and drift_high was raised after eight moves, at a fine count of 57.
When the centre moves up, so that the word must fall, the sequencer was
still in acquisition 8 us after 11 of 12 moves, the word fell to 0 in
acquisition, and drift_low was never raised, because the drift monitor is
enabled only in the middle and final gears.

2. Cause
--------

Not found yet. The plant is symmetric about its lock point apart from the
detector offset, so the difference between the two directions points at
the acquisition gear's exit (a settled window) or its count aid.

3. Fix
------

Not fixed. The case keeps both directions, and the low direction's misses
are counted in the bench's failures.
