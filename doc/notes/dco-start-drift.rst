========================================
dco_core: frequency drift after start-up
========================================

1. Failure
==========

After the start kick the frequency kept rising for tens of nanoseconds. With the
gate bias resistors at 5.6 kohm it rose 13 MHz over the first 20 ns at tt
(band 8, fine word 32), about 1 MHz/ns at the start. The DCO bench reads the
first nanosecond, and runs that start in lock would see the drift as a phase
ramp.

2. Cause
========

When the swing builds up, the nonlinear gate capacitance of the AC-coupled NMOS
pair moves the mean voltage of each gate about 40 mV above vb. The bias
resistors then return that charge to vb, and vb, a 10 uA weak-inversion diode
with about 1.2 pF on it, relaxes over several nanoseconds. The tail's 2f
kickback through its gate-drain capacitance also moved the shared ibias node by
4 mV.

3. Fix
======

The gate bias resistors were cut to 1.4 kohm, which settles the gates in about
1 ns for less than 2 % of loop gain, and a 2.1 kohm, 940 fF filter now sits
between ibias and the tail and vb mirrors. ibias no longer moves. The rest of the
drift comes from vb and was not removed: a faster vb (a shorter diode at
20 uA) lowered vb by 45 mV and the slow-corner loop gain from 1.66 to 1.60 and
still settled over several nanoseconds. At tt the frequency now rises 13 MHz
over the first 9 ns, most of it in the first 5 ns. The DCO bench therefore
reads frequencies 10 to 15 MHz below the settled values, the same at every
point, and a run that starts in lock should allow about 10 ns for vb to settle.
