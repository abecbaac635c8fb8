Settling run: detector balance moved with the time step
=======================================================

1. Failure
----------

The first settling run through signoff started 5.9 ps later than the balance
point found by the detector sweep (-8.55 ps) but settled at -10.7 ps. The
decisions stayed late for 150 cycles and the record ended in the slow unwind
of the integral path, 2 ps past the balance point that the sweep had given.

2. Cause
--------

The sweep drives only the detector and the reference inverter, so at a 29.7 ps
maximum step and a relative tolerance of 3e-3 the sampler was stepped
coarsely while it decided. The settling deck is busy with the modulator, whose
edges force short steps near every reference edge. The same sweep at a 9.7 ps
step and the default tolerance gave -10.76 ps, which matched the settling
run.

3. Fix
------

The detector deck now carries two idle pulse sources whose corners put a
breakpoint every 20 ps from 40 ps before each reference edge to 100 ps after
it. The sweep at 29.7 ps and 3e-3 with these breakpoints gave -10.36 ps,
within 0.4 ps of the fine sweep, for 24 s of CPU against 44 s. The settling
deck keeps its plain settings, since it already settled at the fine sweep's
balance point.
