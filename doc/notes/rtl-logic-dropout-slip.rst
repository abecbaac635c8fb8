Count slip during a reference dropout
=====================================

1. Failure
----------

With the reference stopped in lock, the loss-of-lock detector set its flag
about 16 ns into the dropout, before the watchdog had asserted hold.

2. Cause
--------

The count difference rises by one for every loop-clock edge without a
reference tick. It reached the slip limit of 2 counts after two loop cycles,
while hold needs eight quiet loop cycles, and a slip drops lock at once.

3. Fix
------

A slip is not judged in a loop cycle that follows another with no reference
tick, nor during hold. The difference gathered during the dropout is cleared
when hold is released. ``tb_watchdog`` and ``tb_logic_hold`` check that no
slip and no loss of lock are seen during a 1 us dropout.
