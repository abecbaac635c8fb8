======================================
bias_cgm: start-up left on when cold
======================================

1. Failure
==========

The first start-up circuit sensed n1 with an NMOS (2u/0.13u) that pulled the start-up node low
once the core ran, against a 1 uA PMOS pull-up. At the slow process and -40 C (1.14 V), n1 settles
at 0.46 V, below that device's threshold. The start-up node stayed at 0.65 V and the start-up
transistor kept 11 uA flowing out of the PMOS gate node, which raised every output current.

2. Cause
========

n1 is the gate voltage of a wide, long device at 50 uA, so it sits close to threshold at every
corner. A detector driven from n1 has no margin where the threshold is highest.

3. Fix
======

The core current is now sensed by a small PMOS leg (xmsense) against an NMOS sink of 1 to 2 uA.
The sense node swings close to vdda once the core runs and to vss when it does not, and a NOR
with en_b drives the start-up transistor. At the slow and cold crossing the start-up transistor now carries
4 fA after start, and the core starts at every corner and crossing in the bias testbench.
