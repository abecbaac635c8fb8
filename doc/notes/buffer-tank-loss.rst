======================================
cml_buffer: loss added to the DCO tank
======================================

1. Failure
==========

In the first sizing the first-stage gates were biased through 1.4 kohm of rsil
(0.5u by 100u). Driven by an 8 GHz sine at tank levels, each input then loaded
the tank with 3.2 kohm in parallel. The Q = 10 coil alone corresponds to about
250 ohm per side, so the buffer added about 8 % to the tank loss.

2. Cause
========

The bias resistor returns to a node that is an AC ground for the differential
signal, so it appears across the tank in series with the coupling capacitor.

3. Fix
======

The bias resistor is 7 kohm (0.5u by 500u), and the loss is now 6.2 kohm per
side at tt, about 4 % of the tank loss. A longer resistor was not used, because
its own capacitance (about 11 fF at each end for 500 um) adds to the gate
capacitance and lowers the swing at the gate, and because the time that the
coupling network takes to settle after start-up grows with it.
