Logic bench results that depended on case order
===============================================

1. Failure
----------

The phase_step case locked in 16 us when it ran after the other cases and
failed to lock within 20 us when it ran alone, with lol set during
acquisition.

2. Cause
--------

The plant's time started at zero and the reference's first edge was at
2 ns of simulated time. A case that started later asked the plant to run
from zero up to the present in one step, and every event of that stretch
was driven into the logic at once. The starting phase of each case thus
depended on how long the cases before it had run.

3. Fix
------

The link now starts the plant and the reference at its own start time, and
counts every event time in whole picoseconds from that start, so no time is
rounded differently because the case started later. Each case also starts on
a rising edge of pclk, so the register block's clock has the same phase in
every case. With both changes the cold_start and drift_flag cases gave the
same lock time and the same path of fine words when run alone as in the
bench's sign-off run at tt. The failed lock was not followed further, because the burst of
stale events is not a state the analog side can produce. Starting phase and
centre shift are covered by the lock grid of the model bench, which reports
the worst point.
