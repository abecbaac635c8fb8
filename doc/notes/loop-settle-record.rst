Settling run: residual taken before the loop had settled
========================================================

1. Failure
----------

The settling run of 180 cycles at tt reported 1.11 ps peak-to-peak over its
last 32 cycles, well within the 4 ps limit. The first early decision came at
cycle 133, every decision of the last 32 cycles was early, and the integral
word was still falling, so the figure described a loop on its way to lock
rather than a locked one.

2. Cause
--------

At kp 3 the proportional step moves the phase by about 0.04 ps a cycle, so a
5 ps start takes well over a hundred cycles to reach the balance point, and
the integral word winds up by about as much as the proportional step in that
time. The loop then spends a comparable time unwinding. A record of fixed
length chosen from the first crossing ends in that unwinding, where the phase
drifts slowly and the peak-to-peak looks small.

3. Fix
------

The record now runs in chunks of 16 cycles and stops at the first chunk
boundary where the loop has settled. The early share of the last 64 decisions
must lie within 40 to 60 %, and the integral word, read from the logic at every
cycle, must have stopped trending. The trend figure is described in
``loop-settle-turn``. A run that has not settled by 512 cycles fails and prints
no residual.
