==============================================
div_cml: dead balanced state with a weak clock
==============================================

1. Failure
==========

With the latch pairs at 4u, the first divider stopped at 7 GHz at the fast corner when the tank
swing was lowered to 0.35 V peak on each side. After the first nanosecond its differential
output decayed to 7 mV and stayed there, and the second divider followed the residue.

2. Cause
========

At the fast corner the replica sets vb near 0.75 V, so with 0.29 V of clock at the tail gates
neither tail turns off. The data and latch pairs then conduct together in both phases, and the
latch cannot restore in its hold phase what the data pair loses in the track phase. The
balanced state is stable under these conditions.

3. Fix
======

The latch pairs were widened to 5u, which raised the hold gain without slowing the track phase
much, and the divider then ran at 7 GHz at the fast corner down to 0.25 V peak on each tank
side. The later changes in divider-cml-crossings.rst took the latch pairs to 7u. In the
div_cml testbench deck at 0.25 V peak, the final cell still divides at 7 GHz at the fast corner.
