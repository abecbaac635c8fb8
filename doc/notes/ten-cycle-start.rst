Ten-cycle run: starting in lock
===============================

1. Failure
----------

The first runs of the ten-cycle deck never produced a decision of both signs. The divided
clock stayed high because both CML dividers sat in their balanced state, a reference edge
appeared a quarter period early because the gate that enables the reference opened where its
shape was high, and the divided edge arrived about 5 ps before the reference, where the
detector still reads late.

2. Cause
--------

A CML divider is exactly symmetric in simulation, so it never leaves its balanced operating
point. The detector balances with the divided edge about 8.5 ps ahead of the reference in the
closed loop (the settling run's detector sweep at tt), not at zero as in its own bench, because
the divided clock's edge is slower there. The DCO's frequency also moves over the first 10 ns
while the core's gate bias settles.

3. Fix
------

The deck starts each CML divider from one side and gives the TSPC stages a start state. The
reference gate opens a quarter period before the first edge, the first edge is placed 8.5 ps
after the predicted divided edge, the free DCO period is read from 7.5 to 11.5 ns, and the
reference starts after 12 ns. A three-cycle development run at tt (modulator replaced by a
resistor) then counted 32 DCO cycles in every reference cycle, but its three decisions were
still all late, so the start-up set-up is not finished.
