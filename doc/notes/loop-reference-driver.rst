Settling deck: detector balance away from the detector bench
=============================================================

1. Failure
----------

The detector sweep of the settling deck balanced at -9.6 ps at tt and
-15.5 ps at slow in the sign-off run, where the detector bench gives -19.6 and
-29.5 ps. The loop settles about the balance that its own deck sees, so the
settling record did not show the offset that the chip's detector has.

2. Cause
--------

Two inputs of the detector differed from the detector bench. The reference
came from an ideal pulse with 31.7 ps ramps straight into one kit inverter,
with no source impedance, while the detector bench feeds ref through the
shared reference input driver. The phase-domain DCO also drew fb_b as the
exact complement of fb. The sampler compares the buffered fb with the buffered
fb_b, and in the transistor divider chain fb_b falls 6.9 ps after fb rises,
with a 92 ps fall against a 119 ps rise (the chain run of the fit at tt).

3. Fix
------

Both loop decks now drive ref through the reference input driver from a pulse
with 87.3 ps ramps, the 70 ps (10 to 90 %) of the detector bench's shaped
source. The ref pin's edge then lags the source by 141 ps at tt, so the
decision window of breakpoints is centred on the lag that the alignment run
measures, in the sweeps and in the settling deck alike. The fit measures the
fb_b skew and fall time in its chain run, and the phase-domain DCO draws fb_b
with its own delay and edge, matched at the detector's pins to within 0.3 ps
and 5 %.

The table gives the balance of the sweep at tt (development runs with the tt
fit, three other simulations beside them).

==========================================  ============
Settling deck inputs                        Balance (ps)
==========================================  ============
pulse into one inverter, fb_b complement    -9.6
reference driver, fb_b complement           -12.8
reference driver, fb_b skew 3.1 ps          -15.5
reference driver, fb_b matched              -16.1
same, shaped source as the detector bench   -16.5
detector bench                              -19.6
==========================================  ============

A gap of about 3.5 ps to the detector bench remains. The source shape does
not explain it. The fb edge of the phase-domain DCO matches the chain's rise
time but not its shape, and the detector bench loads q and qb with the DCO
core at kp 31, so either may account for it. The loop settles about the
balance of its own deck, and the record is taken about that balance.
