==========================================
dco_core: start-up gain at the slow corner
==========================================

1. Failure
==========

The first core had both pairs DC cross-coupled (NMOS 10u, PMOS 24u, both
l=0.13u) over a 2.5 mA tail. At rest the stack passed only 0.24 mA on each side
at tt and 0.15 mA at the slow corner. The small-signal loop gain in band 8 was
1.24 at tt and 0.61 at the slow corner (0.49 in band 0), so the oscillator would
not have started there. Widening the NMOS pair to 30u and the PMOS pair to 60u
raised the slow figure only to 1.15 and lowered the tank frequency by 1.1 GHz.

2. Cause
========

With both pairs DC coupled, the PMOS source-gate voltage and the NMOS gate-source
voltage at rest must add up to vdda less the tail's drain voltage. Both
thresholds are near 0.45 V, so at 1.14 V the pair idles near threshold at a
current set by its width, not by the tail. Widening the devices adds
capacitance and output conductance about as fast as it adds gm.

3. Fix
======

The NMOS gates are AC coupled from the opposite tank node through 300 fF
cap_cmim and biased through 1.4 kohm rsil from vb, which sits 0.3 V below vdda
on a wide PMOS diode in weak inversion. The PMOS pair stays DC coupled and sets
the tank common mode. The NMOS pair then works as a follower into the tail, and
the tail mirror was raised to m=40 (4 mA ceiling). The loop gain at rest is now
2.6 at tt and 1.66 at the slow corner (band 8), and the core draws about 2.7 mA
at tt. The slow-corner figure is still below 2, as listed in the design note.
