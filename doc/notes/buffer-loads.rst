===========================================
cml_buffer: load presented to the DCO tank
===========================================

1. Input load
=============

Each buffer input is a cap_cmim coupling capacitor (84 fF) into the gate of the
first pair. The gate is biased through 7 kohm of rsil from the opposite output,
which is a low impedance at 8 GHz. The tank therefore sees the coupling capacitor
in series with the gate capacitance, the bias resistor's own capacitance and the
wire estimates, together with a small loss from the bias resistor.

The load on each tank node, taken to ground at 8 GHz, is given in the table below.

==========================================  ==============  ================
Condition                                   Capacitance     Parallel loss
==========================================  ==============  ================
Small signal at the operating point, tt      39.1 fF        5.4 kohm
Driven at 1 V peak differential, tt          38.6 fF        6.2 kohm
Driven at 1 V peak differential, slow        38.9 fF        6.3 kohm
Driven at 1 V peak differential, fast        37.8 fF        5.7 kohm
==========================================  ==============  ================

In differential terms this is about 19.5 fF across the tank and 12 kohm of
parallel loss. The figure includes the 1 fF wire estimate on each input pin inside
the block but not the tank wires in the parent. The small-signal capacitance
changes by less than 2 % between 4 and 12 GHz.

2. Method
=========

The driven figures come from a transient in which an 8 GHz differential sine
(0.6 V common mode, 0.5 V peak on each side) is applied through 250 ohm per side,
with 150 fF on each output. The fundamental of the current into in_p is divided
by the fundamental of v(in_p) over 15 whole cycles after 1 ns. The small-signal
figure is an .ac sweep with in_p and in_n driven in antiphase at 0.6 V. Both runs
bias the mirrors with an rsil resistor from vdda into a diode-connected w=10u
l=0.5u device.
