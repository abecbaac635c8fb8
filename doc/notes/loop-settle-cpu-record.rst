Settling deck: CPU time of the settled record
=============================================

1. Failure
----------

With the record run until the loop has settled, the deck needs about 350 to
450 cycles instead of 180. The chunked run at tt with the 1012-device
modulator (``signoff sim`` of the loop bench) took 9.8 s of CPU a cycle, 1640 s
for its first 167 cycles, with 389 s for the fit and 65 s for the detector
runs. A settled record at that rate would take about an hour a corner against
the 30 minutes that the loop bench may take.

2. Cause
--------

The deck takes about 170 time points a cycle and 3.7 Newton iterations a
point, and every iteration evaluates every transistor of the modulator. The
points are set by the edges of the modulator, the bridges and the reference,
not by the maximum step, so a longer step or a looser time-step control saves
little. The settings tried are listed below. Each is a development run at tt
with the fit of the earlier run, the 1012-device modulator and the record
stopped at 64 cycles, with other simulations running beside it, so the CPU
figures carry some tens of percent of load noise. The iteration counts do not.

==========================  ========  =========  ==========  ==========  ===========  ========
Setting                     Balance   Start      Mean of     Iterations  Rejected     CPU (s)
                            (ps)      against    last 32                 points
                                      balance    against
                                      (ps)       balance
                                                 (ps)
==========================  ========  =========  ==========  ==========  ===========  ========
29.7 ps, trtol 1            -11.06    5.10       3.60        45633       346          719
49.7 ps, trtol 1            -11.04    5.18       3.64        42730       1272         627
99.7 ps, trtol 1            -10.25    5.19       3.72        42525       1824         640
29.7 ps, xtrtol 7           not read  not read   not read    not read    not read     11 a cycle
==========================  ========  =========  ==========  ==========  ===========  ========

ngspice lowers trtol to 1 for a deck with XSPICE devices. Raising it back to 7
(``set xtrtol=7``) left the cost at about 11 s a cycle over the first 39
cycles, so that run was stopped. A longer maximum step saved at most 7 % of the
iterations and moved the balance point by up to 0.8 ps.

3. Fix
------

The settings stay at a 29.7 ps maximum step and a relative tolerance of 3e-3.
The modulator was rebuilt in hand-drawn logic of 442 devices, and the record
stops at the first chunk boundary where it has settled. The final run at tt
(``signoff sim`` of the loop bench, three corners at once on a shared machine)
took 58141 time points and 207040 iterations for its 327 cycles, 8.0 ms an
iteration against 15.9 ms with the old modulator, so the record cost 5.1 s a
cycle. The time of the bench is split as below. The fit rows are wall times
of the slow run's transistor points, which ran one at a time, and the other
rows are CPU times of the tt run.

====================================  ==========
Part                                  Time (s)
====================================  ==========
fit, band search (2 points, 4 ns)     111
fit, fine words and dither (4, 4 ns)  153
fit, kp 31 step (2 points, 7 ns)      107
fit, four .ac points                  10
fit, divider chain (11 ns)            59
detector edge, alignment and sweep    58
record, 320 cycles and 7 of start     1659
====================================  ==========

The whole bench took 2105 s at tt, above the 30 minutes planned for it. The
record is 79 % of it and is set by the settling time itself. The fit's
transistor points are the next candidate, but no shorter fit was tried, since
each change needs a run at every corner to show that the preset codes and the
fitted steps hold.
