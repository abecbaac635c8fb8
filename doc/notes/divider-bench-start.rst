=============================================
divider benches: start-up of the CML dividers
=============================================

1. Failure
==========

The first div_cml runs showed both outputs of each divider equal for the whole transient, at
every frequency. Later, the chain testbench that started the dividers with an .ic on their
outputs failed its operating point at the slow and cold crossing (ss, 1.14 V, -40 C), with the
trouble reported at xbias.n1.

2. Cause
========

The divider is symmetric and the run is noiseless, so its balanced operating point is a
solution that the clock alone never leaves. The .ic that broke the symmetry held four nodes of
the dividers during the operating point, and the bias loop then found no solution at that
crossing.

3. Fix
======

Each transient deck now pulls 0.3 mA from one output of each divider for 100 ps after 20 ps.
The operating point is found as in the loop, and both dividers run within the first
nanosecond. The chain testbench converges at every corner and crossing.
