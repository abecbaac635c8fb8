Settling deck: run time against the time step
=============================================

1. Failure
----------

The loop bench took 2926 s of wall time at tt and 3349 s at fast in the last
sign-off run, against the 30 minutes planned for it. About 80 % of it is the
settled record.

2. Cause
--------

The record takes about 180 time points and 650 Newton iterations a reference
cycle, at about 8 ms an iteration with the 442-device modulator, and it runs
until the loop has settled. Six in ten time steps are at the 29.7 ps maximum
step. The rest are set by the edges of the modulator, the bridges and the
reference.

The settings below were tried in development runs of the settling deck at tt
with one fit, 64 recorded cycles and 7 start cycles each, with three to five
other simulations beside them. The CPU figure includes one alignment run of
about 10 s, and load noise of some percent.

=============================================  ======  ==========  =======  =============
Setting                                        Points  Iterations  CPU (s)  First error
                                                                            (ps)
=============================================  ======  ==========  =======  =============
29.7 ps                                        12822   45297       378      -18.09
49.7 ps                                        10620   41551       369      -18.05
99.7 ps, windows at ref and at clk500 edges    16097   56507       476      -14.82
29.7 ps, window at ref                         14705   50871       395      (a)
29.7 ps, window at ref, vntol 1e-4             14708   48349       394      (a)
=============================================  ======  ==========  =======  =============

(a) Run with another start. The vntol run's record matched the one above it
within 0.006 ps.

The first three runs aimed at an error of -14.6 ps. Without breakpoints about
the ref pin's edge, the driver's 70 ps edge was stepped at 20 to 30 ps and the
first error came out 3.3 ps early, whatever the maximum step. A 49.7 ps step
saved 8 % of the iterations and 2 % of the CPU, within the load noise, and
moved the mean of the last 16 cycles by 0.3 ps. A looser vntol saved 5 % of
the iterations and no CPU. Breakpoints at every clk500 edge added points.

3. Fix
------

The deck keeps a 29.7 ps maximum step and a relative tolerance of 3e-3, and
takes the breakpoint window about the ref pin's edge, which costs about 12 % a
cycle and is needed for a right phase error. No setting that was tried saves
more than the load noise, so the run time is set by the length of the settled
record and the size of the modulator.

The runs of the loop bench with these settings (``signoff sim``, all three
corners at once, with four to six simulations of other benches beside them on
eight cores) cost as below. The records were longer than before, because the
modulator now leaves reset at the step, and its first two cycles, while its
register is still empty, add 3.9 ps (tt) to 7.0 ps (fast) to the 5 ps step.

======  =======  ==========  ==========  ============  =========  =========  ========
Corner  Cycles   Points a    Iterations  Record CPU    Fit CPU    Detector   Wall
        settled  cycle       a cycle     (s)           (s)        CPU (s)    (s)
======  =======  ==========  ==========  ============  =========  =========  ========
tt      416      206         718         2396          342        125        2953
slow    448      190         668         2350          325        118        2885
fast    464      215         754         2686          370        111        3266
======  =======  ==========  ==========  ============  =========  =========  ========

The bench's time limit is three times the slowest of these runs, 165 minutes.
