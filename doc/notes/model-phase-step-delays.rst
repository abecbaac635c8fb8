Phase-step test with the logic's delays
=======================================

1. Failure
----------

Once the test fit carried delays of 0.3 ns for the fine word and the dither,
``test_phase_step_slews_back_to_the_balance`` failed. It asked for 40 early
decisions after a 5 ps step at lock fraction 1/4, and the first late one came
at cycle 37. With both delays at zero the first late decision had come after
cycle 45.

2. Cause
--------

The delays move the dither's steps against the fb edges, so the phase error
at the step's edge, which includes the dither's contribution, started 1.3 ps
nearer the balance (-4.15 ps against -5.43 ps about the balance point). The
loop then slews back through the dither's spread a few cycles sooner. Delays
of 0.5 ns, and skews of 0.5 ns either way, also gave the first late decision
at cycle 37 or 38.

3. Fix
------

The test asks for 32 early decisions. The starting error, the settled balance
and the late step's 40 late decisions are checked as before.
