Settling deck: detector balance away from the detector bench
=============================================================

1. Failure
----------

The detector sweep of the settling deck balanced at -9.6 ps at tt and -15.5 ps
at slow in the sign-off run, where the detector bench gives -19.6 and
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

The table gives the balance of the sweep at tt. The first row is from the
earlier sign-off run, the second from a run of the loop bench at tt (``signoff
sim``) and the last from the detector bench's balance run on the same
netlists. The others are development sweeps with the fit of that run and three
other simulations beside them.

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

The runs of the loop bench after this change (``signoff sim``, all three
corners at once) balanced at -16.1 ps at tt, -26.9 ps at slow and -10.4 ps at
fast, so a gap of 2.6 to 3.5 ps to the detector bench remains at every corner.
The pin edges match between the two benches in their 10 to 90 % times (ref 67
against 68 ps, fb 119 against 118 ps, fb_b 90 against 92 ps) and in the fb_b
skew (6.9 against 6.8 ps), but not in their shape. The tanh source is steepest
at mid-supply, so between 40 and 50 % of the supply the model's fb rises in
9.9 ps against 12.0 ps from the divider, and its fb_b falls in 7.9 against
9.7 ps. The detector's data buffers switch near mid-supply, so matching the
edges there rather than from 10 to 90 % is the next step. The loop settles
about the balance of its own deck, and its record is taken about that balance.
