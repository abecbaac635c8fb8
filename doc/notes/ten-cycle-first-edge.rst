Ten-cycle run: first divided edge comes late
============================================

1. Failure
----------

A two-cycle development run at tt (2.5 ps step) placed its first reference
edge from the divided edge seen before the stop at 4.6 ns. The reference
reached the detector within 0.2 ps of its planned time, but the divided edge
came 1.5 ps earlier than predicted, so the run started 1.7 ps away from its
planned pin offset.

2. Cause
--------

The delay from the tank's rising crossing to the fb edge was 65.8 ps at the
first divided edge after the start, 64.2 ps at the second and 64.1 and 64.0 ps
at the next two. The dividers start from one side by .ic, and the chain's
coupling and dynamic nodes take one divided period to reach their running
state, so the first edge alone is late.

3. Fix
------

The lock run stops at 8.9 ns, after the second divided edge, reads the free
period over the 32 DCO cycles before the stop and places the reference from
the second edge. The bench fails when fewer than two divided edges come before
the stop. The delay still creeps by about 0.1 ps a cycle after the second edge,
which reads as about 0.2 MHz of extra DCO frequency in the first cycles.
