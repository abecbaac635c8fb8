==============================================
bbpd: bench balance far from the closed loop's
==============================================

1. Failure
==========

The detector bench gave a balance point of -0.5 ps and a window of 0.47 ps at tt, and the
settling run, with the same detector, balanced at -11 ps. A loop started from the bench's
figure began 10 ps away from its balance point and needed well over a hundred reference cycles
to show both decision signs.

2. Cause
========

The bench drove fb and fb_b from kit inverters with 40 ps edges that crossed together, and
loaded q and qb with ten kit gates that the chip does not have. The balance point follows the
edge rates at the data buffers and the sampler tail, so it is a property of the detector with
its neighbours, not of the detector alone. The divider's fb rises in 119 ps at tt and fb_b falls
about 7 ps after it.

3. Fix
======

The bench now takes fb and fb_b from the last two TSPC stages, fed from a 1 GHz clock behind
200 ohm and a kit inverter, and ref through the same 2 kohm and two-inverter driver as the
ten-cycle deck. Every pin carries the chip's wire estimate, fb also the logic's flop input,
and q and qb drive a DCO core whose tank is held at its common mode, so the proportional
drivers and units are the real load. The balance point is found by bisection inside one run
and the window and sign rows are graded about it. It lies at -19.6 ps at tt, -29.5 ps at slow
and -13.7 ps at fast (detector bench, schematic), with fb rising in 118, 163 and 84 ps and ref in
67 ps at tt. The settling run's reference is a 31.7 ps pulse into one kit inverter, not this
driver, so its balance point is not the bench's. Every loop deck must take its balance from a
run with its own reference driver.
