Phase-domain DCO: detector outputs loaded unequally
===================================================

1. Failure
----------

The phase-domain DCO of the settling run loaded ``pd_q`` with a 10 fF
capacitor and left ``pd_qb`` without load. In dco_core it is ``pd_qb`` that
drives the tank, through a kit inverter (inv_4) and the strong driver
(inv_16), while ``pd_q`` carries only a dummy inv_4. The detector's latch
therefore saw a load on the wrong side, and the model's step followed
``pd_q`` without the drivers' delay.

2. Cause
--------

The model was written before the proportional drivers of dco_core took their
final form, and its input load was taken from an earlier core in which
``pd_q`` fed a nand2 and a nor2b.

3. Fix
------

The model now carries the same kit inverters as dco_core on both pins, with
1 fF of wire on each and an estimate of 70 fF on the drive net (its wire, the
junctions of the ten transmission gates and the varactor gates at kp 3). Its
proportional term reads the drive net, so the step arrives with the drivers'
delay. The checks of the model in ``tests/test_fit.py`` pass unchanged. A
development sweep at tt, with the fitted parameters of the last settling run
before this change, gave a balance point of -11.06 ps against the -11.08 ps
that run had found with the old loads, and the final tt run with the new
loads found -11.06 ps again.
