Settling deck: CPU time with the transistor modulator
=====================================================

1. Failure
----------

With sdm1 on transistors the settling deck ran at about 11 s of CPU for each
reference cycle with a 9.7 ps maximum step at the default tolerances, so 255
cycles would have taken about 47 minutes against a budget of 25 minutes for the
whole bench.

2. Cause
--------

sdm1 expands to 912 kit transistors (18 flops with reset, a clock gate and an
8-bit ripple adder), and every time point evaluates all of them. At a 9.7 ps
maximum step the run took about 430 time points a cycle and 3.3 Newton
iterations a point, at 8.3 ms an iteration. A longer maximum step alone did
not help much, because the iterations per accepted point rose to 4.8 and a
fifth of the points were rejected.

3. Fix
------

The detector runs and the deck take a maximum step of 29.7 ps and a relative
tolerance of 3e-3, which brought the cost to about 5.3 s a cycle. The loop
reaches its balance point within about 100 cycles of a 5 ps start, so the
record was cut from 240 to 180 cycles and the manual phase from 12 to 4
cycles. The start run that placed the phase was replaced by holding the
model's excess phase until the release, and the fit points were shortened to
4 ns (7 ns at kp 31).

The settings were checked against a 9.7 ps step at the default tolerance on
the detector sweep alone, at 0.2 ps a cycle, with a 115 ps rise time on fb.
The table gives the balance point, the crossing noise of the phase record and
the CPU time of the sweep for each setting.

==========================  =============  ==================  =========
Setting                     Balance (ps)   Noise, rms (ps)     CPU (s)
==========================  =============  ==================  =========
9.7 ps                      -15.77         0.10                37
19.7 ps, reltol 3e-3        -15.49         0.14                17
29.7 ps, reltol 3e-3        -14.29         0.18                13
49.7 ps, trtol 1            -15.34         0.21                17
99.7 ps, trtol 1            -15.34         0.29                13
==========================  =============  ==================  =========

The balance point moves by up to 1.5 ps with the setting. The bench measures
it with the same setting as the settling run, so the 5 ps start is taken from
the balance point that the run itself sees.
