Settling deck: time step too small at reference edges
=====================================================

1. Failure
----------

With a maximum step of 5 ps or 2 ps the settling deck stopped after about
240 ns with ``Timestep too small`` on the supply branch of the reference
inverter. It stopped at a corner of the reference pulse every time, and ran
to the end with a maximum step of 10 ps. The same deck without the d_cosim
logic, or with a resistor in place of the kit inverter, also ran to the end.

2. Cause
--------

The pulse had 30 ps edges and a 1.97 ns high time, both whole multiples of
the maximum step. After each corner ngspice steps forward by whole maximum
steps, and the accumulated rounding landed one step a few 1e-22 s short of the
next corner. The breakpoint then asked for a step of that size. The d_cosim
step control did not merge the two points, and the PSP devices of the
inverter could not converge on a step that short.

The same failure came back at 502.8 ns, away from any corner of the pulse,
once the bridges had round delays (10 ps into d_cosim, 250 ps through it and
20 ps edges out of it). Those events also fell a whole number of maximum
steps after a breakpoint.

3. Fix
------

The reference pulse now has 31.7 ps edges and a 1.9683 ns high time, and the
bench control ramps last 23.7 ps, so no corner is a whole number of
picoseconds from the one before it. The period stays exactly 4 ns. The bridge
delays are 10.3 ps, 250.3 ps and 20.3 ps, the maximum step is 29.7 ps, and the
reference is placed 0.37 ps off the picosecond grid. With these values the
deck has run its full length at maximum steps of 9.7 ps and 29.7 ps.
