Slow re-acquisition after a centre step in the drift case
=========================================================

1. Failure
----------

The drift_flag case locked the plan's nominal plant, then moved the DCO
centre by 24 MHz (about three fine units) at a time and read STATUS up to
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

Three things added up. A centre move of 1.4 to 3 fine units turns the
phase through half a reference period in fewer than three 64-cycle windows,
so no three windows in a row fall on one side, and loss of lock is found
only on the count slip, 2.7 to 8.4 us after the move. Acquisition then fell
back from the middle gear in some starts, because the middle gear took the
acquisition gear's integral word as it stood at the shift (see the note on
the integral word handed to the middle gear). Finally the relock through
three gears with 1 us of blanking each takes about 7 us even when it runs
cleanly, so an 8 us wait after the move was too short to see the flag.

3. Fix
------

The handover was fixed in the logic. The case now waits for the loss of lock
and then for the relock after every move, and it places the locked fine word
on purpose. Each move is computed from the word read in CODES and is at most
three units. For each rail it approaches to 52 (12), checks that no flag is
set, moves past the threshold to 59 (4), checks the flag in the final gear
and alert after lol is cleared, moves back into the middle of the hysteresis
band to 56 (8), where the flag must stay, and then to 52 (11), where it must
clear. The drift monitor is now blanked with the lock tests after each gear
shift, because at the first loop edge of the middle gear it saw the word the
acquisition gear left, up to half a unit from the preset. The case passed
with all 84 checks in the logic bench's sign-off run at tt.
