Settling run at slow: detector hysteresis
=========================================

1. Failure
----------

The first settling run at slow with the 442-device modulator (``signoff
sim`` of the loop bench) started 4.2 ps late of the balance point of the
detector sweep (-17.98 ps) and stopped as settled at 144 cycles with a
residual of 2.25 ps. Its first early decision came at cycle 28, the decisions
then ran in blocks of 64, 34 and 18 cycles of one sign, and 51 of its 144
decisions disagreed with the best single balance point of the record. The
loop settled about -15.6 ps, 2.3 ps from the balance point of the sweep.

2. Cause
--------

The detector keeps its state near balance at slow. A development sweep at
slow with the same fit and settings but the phase error rising from early to
late changed its decision at -14.84 ps, against -17.98 ps for the bench's
sweep from late to early, so the detector has about 3.1 ps of hysteresis with
the 164 ps edge of ``fb`` at slow. The same pair of development sweeps with
the fits of the final tt and fast runs gave 2.05 ps at tt (-11.06 and
-9.01 ps) and 1.45 ps at fast (-6.55 and -5.10 ps). A sweep in one direction
finds only one switch, so the 5 ps start was measured from one edge of the
hysteresis rather than from the point about which the loop settles. The
detector bench drives ``fb`` with sharp edges and reads a window of 0.94 ps,
so it does not see this.

3. Fix
------

The bench now sweeps the detector both ways. The balance point is the
midpoint of the two switches and the hysteresis (rising switch less falling
switch) is printed as detector_hysteresis_ps, so the start is 5 ps late of the
point between the switches about which the loop settles. The detector itself
is unchanged. With the start placed from the midpoint, the slow run (commit
965073a) no longer stopped early but did not settle within 512 cycles: its
sweeps switched at -17.98 and -15.30 ps, and the loop ran a relaxation cycle
of about 110 cycles, with blocks of 43 to 109 decisions of one sign, because
the phase must cross 2.7 ps of hysteresis at about 0.035 ps a cycle before the
decision turns. The settling rows therefore fail at slow until the detector
resolves a small phase error with the divider's real edge, which is a finding
for the detector block and for the model's detector offset.
