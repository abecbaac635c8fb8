Ten-cycle run: first divided edge comes late
============================================

1. Failure
----------

A two-cycle development run at tt (2.5 ps step) placed its first reference
edge from the divided edge seen before a stop at 4.6 ns. The reference reached
the detector within 0.2 ps of its planned time, but the divided edge came
1.5 ps earlier than predicted. A ten-cycle run at the slow corner with its stop
at 8.9 ns had seen only one divided edge by then. It started 5.3 ps early of
its planned pin offset, 3.8 ps early of the detector's balance, and all ten of
its decisions were early.

2. Cause
--------

The delay from the tank's rising crossing to the fb edge shrinks after the
start. At tt it was 65.8 ps at the first divided edge, 64.2 ps at the second
and 64.1 and 64.0 ps at the next two. At the slow corner it fell by 4.5 ps from
the first edge to the second and by another 2.3 ps over the following eight.
The dividers start from one side by .ic, and the chain's coupling and dynamic
nodes take a few divided periods to reach their running state. The first edge
came at 4.5 ns at tt and at 5.3 ns at the slow corner.

3. Fix
------

The lock run stops at 10 ns, after the second divided edge at every corner,
reads the free period over the 30 DCO cycles before the stop and places the
reference from the second edge. The bench fails when fewer than two divided
edges come before the stop. The remaining creep moves the divided edge early
by 0.2 ps (tt) to 0.9 ps (slow) in the first cycle and by less in each cycle
after, which the detector sees as extra DCO frequency in the first cycles. The
phase advance is read at the tank, so the correction figure does not see it.
