==================================
bbpd: bench over its limit at slow
==================================

1. Failure
==========

On a fresh machine with the other benches beside it, the detector bench ran past its 5-minute
limit at the slow corner, and the run counted as an error.

2. Cause
========

The bench ran a calibration deck, a stepped deck of 18 reference cycles and up to two
refinement decks, each a separate ngspice run with a 2 ps maximum step. At tt on a busy machine
that took 209 s of CPU, and the slow corner and a loaded machine stretch the wall time further.

3. Fix
======

The balance point, the graded offsets and the latency now come from one run of 34 reference
cycles. The bisection chooses each offset inside ngspice from the state of q, so no deck waits
for another. The maximum step is 10 ps. The balance point moved by 0.02 ps between 5 ps and
10 ps at tt. The run took 124 to 165 s of CPU at each corner on a machine fully loaded by other
simulations (163 s at tt, 165 s at slow and 163 s at fast in the last runs), and the bench's
limit is 10 minutes. The balance run alone, without the graded cycles, took 105 s at slow.
