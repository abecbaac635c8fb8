Settling deck: the array's retiming of the fine word
====================================================

1. Failure
----------

The settling deck stands in for varactor_array with the phase-domain DCO, so
it has to retime the fine word itself. Its first retiming, XSPICE ``d_dff``
flops clocked by ``fb`` through a ``d_inverter``, was tried in a small check
deck (a pulse into an ``adc_bridge``, the inverter and a flop with
``clk_delay`` = 300.7 ps, a ``dac_bridge`` and 1 kohm into 2.8 fF) on
2026-12-21. The output crossed mid-supply 1.33 ns after the clock's falling
edge instead of about 0.33 ns.

2. Cause
--------

``d_dff`` adds its ``rise_delay`` or ``fall_delay`` to ``clk_delay``, and both
default to 1 ns, as the other XSPICE gates do.

3. Fix
------

The flops have 1 ps rise and fall delays, and the bench sets ``clk_delay`` to
the fine delay less the path around the flop (10.3 ps bridge, 1.3 ps
inverter, 1 ps flop, half of the 20.3 ps output ramp and 2.8 ps for 1 kohm
into the model's input). The check deck then gave 331.25 ps for 300.7 ps of
clock delay. A short settling run at tt with a fine delay of 0.5 ns given by
hand showed the fine word at the model 510.7 and 515.2 ps after the falling
edge of ``fb``. The input bridge sees the crossing up to one time step late,
so the deck's fine word lands 11 to 15 ps later than asked, which is small
against the 0.25 ns allowed between the fine word and the dither.
