Cost of the plant link in the logic bench
=========================================

1. Failure
----------

The first plant link, which reads the logic's outputs every nanosecond and
drives the plant's fb and dec events into Icarus, cost 1.09 CPU seconds for
each microsecond of simulated time. The bench's cases need about 250 us in
all, so the bench would have taken over four minutes against its three.

2. Cause
--------

A profile of 5 us showed 2.8 s of 4.3 s in cocotb building a LogicArray for
every read of coarse, kp, frac, load, bias_en and the 64-bit fine word.

3. Fix
------

The link reads each port through the simulator handle as a bit string and
converts it with ``int(text, 2)``, which treats x and z as unknown. The same
5 us then cost 0.195 s, and the whole bench took 64 s of CPU in its
sign-off run at tt.
