=================================================
model fit: cost of the DCO operating points at -40 C
=================================================

1. Failure
==========

The first whole fit at the slow corner took 377 s of CPU against its budget of 360 s. The
deck at -40 C and 1.14 V alone took 44 s for 21 small-signal states and two transients, where
the same deck at 125 C took 9 s without its transients.

2. Cause
========

Every .ac state needs its own operating point. At -40 C the direct Newton iteration of the DCO
deck fails and ngspice falls back to dynamic gmin stepping for each state, about 1.5 s each.
The supply decks repeated all sixteen coarse codes although the supply moves the bands almost
uniformly.

3. Fix
======

Away from the corner only coarse codes 0, 1, 2, 4, 8 and 15 are simulated, and the other codes
add the capacitance of their bits to that of code 0. Code 15 is simulated as well and checks
the sum. The supply decks hold five states (bands 0, 8 and 15 at word 32, band 8 at words 0
and 63), and their change is spread over the grid piecewise linearly. The fit at the slow
corner then took 340 s.
