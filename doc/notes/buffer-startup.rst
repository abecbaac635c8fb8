==============================================
cml_buffer bench: duty cycle drift after start
==============================================

1. Failure
==========

With the DCO started by an initial condition of 0.2 V across the tank, the
output duty cycle crept from 47 % towards 50 % with a time constant of about
1 ns at tt and 1.6 ns at the slow corner. At 3.5 ns it was still 0.12 % low at
the slow corner, while the tank itself was within 0.01 %. An 8 GHz sine that
starts abruptly at zero phase gave the same drift in the sine-driven bench.

2. Cause
========

The coupling capacitors integrate the unbalanced first cycles of the start-up
and hold the result as a differential charge. That charge drains only through
the 7 kohm bias resistors into the gate and coupling capacitance, so it shifts
the first stage's crossing for several nanoseconds. An initial condition also
charges the coupling capacitors to the forced tank voltages during the
operating-point solution. The longer time constant at the slow corner follows
from rsil at wcs and 125 C.

3. Fix
======

The bench now solves the operating point in a separate run and starts the
transient with a kick of 0.5 mV on each side about that point. The DCO still
reaches full swing within 1 to 1.5 ns, and the duty error 1 ns after the start
fell from about 3 % to below 0.1 % at tt. Biasing the gates from the outputs (see the mismatch note) also makes
the charge drain about twice as fast. The duty cycle is now within 0.01 % of
its final value 1 ns after the swing settles at every corner.

The bench measures over the last 2.5 ns of a 5.5 ns run (about 20 cycles), and
it fails when the two halves of that window differ by more than 0.1 point of
duty cycle, so a start-up that has not died away cannot pass as a result. The
sine-driven hand runs use a raised-cosine envelope over the first 0.5 ns for the
same reason.
