Ten-cycle run: DCO frequency drifts after a cold start
=====================================================

1. Failure
----------

A 20 ns cold-started run of the whole analog top at tt (band 8, fine 32, fixed
2.5 ps step, no reference) read a DCO frequency that fell by 2.5 MHz from the
first to the last nanosecond, and it was still falling by about 50 kHz a
nanosecond at the end. The kp 31 step is 1.57 MHz and the reference must sit
0.3 MHz above the early frequency, so a period read in the first 12 ns cannot
place the reference between the early and late frequencies for ten cycles.

2. Cause
--------

The operating point is not the oscillating state. The tail's 2f kickback
moves the mean of the core's tail gate (bias_f, 940 fF behind 2.1 kohm plus
the tail's own gate capacitance) and of its feed ibias_dco, which settle with
a time constant near 9 ns. The buffer's gates and the second divider's bias
follow the swing more slowly than the tank.

3. Fix
------

The bench first runs 10 ns of the top at a 2.5 ps step from a cold start. It
samples every start node (tank, the bias core and its outputs, the core's vb, bias_f, gates and
tail, the divider and buffer bias and coupling nodes) at each peak of the coil
current and extrapolates the means of three 2 ns windows to their final value.
The lock run starts from those values by .ic. At a peak of the coil current
the voltage across its inductance is zero, so the operating point with the
tank held there carries the oscillation's own coil current and the tank starts
at its full swing. When the code search moves the fine word by more than two
units, a second settle run starts from the first one's values. The slow
corner's bias settles more slowly than three 2 ns windows can follow. A lock
run there started from one cold settle run still lost 0.8 MHz over its first
8 ns. With the second settle run the early decisions moved the phase by
0.145 ps a cycle at slow, against 0.152 ps for 0.2 of the step, and at tt,
where one settle run serves, by 0.151 ps against 0.157 ps.
