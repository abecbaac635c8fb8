===================================================
dco_core: operating point of the proportional units
===================================================

1. Failure
==========

Every deck that held the proportional units failed its operating point. Dynamic
gmin stepping, true gmin stepping and source stepping all failed, and ngspice
fell back to its transient operating point, about 2200 iterations (10 s) for
each point of the DCO bench. An .ic on the tank nodes was dropped by the same
fallback, so the oscillator did not start.

2. Cause
========

Node x of each unit (series cap_cmim, shunt cap_cmim, varactor drain and source)
had no DC path. Its voltage was set only by the balance between the varactor's
gate tunnelling current and its junction leakage, which Newton iteration cannot
find from a zero start.

3. Fix
======

Each unit has a long, narrow NMOS (0.15u by 1u, gate on vdda, about 30 kohm)
from x to vss. At 8 GHz its conductance is far below that of the 20 fF on x, so
it adds no tank loss that the benches can see. The operating point now converges
in about 40 iterations. The benches start the oscillator with a 15 mA, 20 ps
differential current kick on the tank rather than with .ic.
