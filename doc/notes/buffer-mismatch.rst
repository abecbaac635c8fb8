==============================================
cml_buffer: duty cycle spread from pair offsets
==============================================

1. Failure
==========

In the first design the first-stage gates were biased from a fixed rsil divider
at 0.78 vdda. Six mismatch samples through the buffer bench gave a duty cycle
sigma of 0.41 % (mean plus and minus 3 sigma from 48.77 to 51.23 %), and 30
hand-run samples with an ideal sine drive gave 0.51 %. That passes the 48 to 52 %
row but leaves too little margin for a 20-sample estimate and for later changes
to the DCO.

2. Cause
========

Almost all of the spread comes from the threshold mismatch of the two pairs,
measured against the slope of the signal that each pair sees at its crossing.
The sensitivities were found by adding 2 mV in series with one gate of each
stage in turn.

The table below lists the sensitivity of the output duty cycle to an offset at
each stage.

==========================  ====================  =====================
Stage                       Fixed divider bias    Bias from the outputs
==========================  ====================  =====================
Stage 1 (4 x 5u/0.13u)      0.092 % per mV        0.048 % per mV
Stage 2 (4 x 7.5u/0.13u)    0.086 % per mV        0.044 % per mV
==========================  ====================  =====================

The first stage sees only about half of the tank swing behind the coupling
capacitors, and its gate capacitance peaks at the crossing, where both devices
conduct. Widening the pair or the coupling capacitor bought little, because
every gain in offset was paid for in swing at the gate and in load on the tank.
Mismatch of the rsil loads alone gave a sigma of about 0.04 %.

3. Fix
======

Each first-stage gate is now biased through its 7 kohm rsil from the opposite
output (g1_p from out_n, g1_n from out_p). The resistor carries no DC current,
so the gates sit at the output common mode, and the average of out_p minus out_n
is fed back to the input. For a switched output that average is I R (2 D - 1),
so the DC loop gain is close to 1 and every offset inside the buffer is halved.
The fixed divider and its decoupling capacitor were removed, which saves
0.15 mW.

With the change, 30 hand-run samples with the sine drive gave a sigma of 0.21 %,
and the buffer bench gives the figures listed in the design note.
