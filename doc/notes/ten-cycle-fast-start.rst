Ten-cycle run: operating point fails at the fast corner
=======================================================

1. Failure
----------

The settle run at the fast corner stopped at its initial time point with
"Timestep too small" at node xchip.xbias.n1, and every node voltage read as
not a number. The same deck ran at tt and at the slow corner.

2. Cause
--------

The cold start held the tank at 0.75 and 0.25 of the supply. In the operating
point the coil is a short, so the hold drove the 0.6 V difference through the
coil's 3.9 ohm (at -40 C), about 150 mA from the ideal supplies through the
core and the bias, and Newton's method did not converge.

3. Fix
------

The cold start now holds the tank 0.1 V apart about 0.48 of the supply, near
its own state at a peak of the coil current (0.11 V apart about 0.58 V at tt),
so the operating point carries about the oscillation's own coil current.

The lock run at the fast corner then failed in the same way at the same node,
with the tank held 0.096 V apart, both with every start node held and with
only the tank, dividers and detector held. The bias core has a second, zero-current state, and with the tank
held away from rest Newton's method could not find its operating state at
-40 C. The start state now includes the bias core's own nodes (n1 and pgate),
taken from the settle run like the others, and the lock run's operating point
then converged at fast and at tt.

4. The second settle run at fast
--------------------------------

After the 250 MHz stage gained its clock buffer and the array's dither path its
new sizes, the second settle run at fast, which starts from the first one's
values, stopped at its operating point with "Timestep too small" at
xchip.xbias.n1 after Newton's method, the default dynamic gmin stepping and
source stepping had failed (sign-off run of 2026-12-21 at 10:31). The same deck
with the 250 MHz stage wired as before failed in the same way, so the buffer
is not what tipped it. With gminsteps=50, ngspice runs spice3 gmin stepping in
place of its dynamic and true gmin stepping; that failed as well, but the
source stepping after it then completed, the operating point kept the held
values and the tank started oscillating (hand runs of the failing deck,
2026-12-21). Carrying the held values as .nodeset in place of .ic
also converged, but the start is then the circuit's own operating point rather
than the held state, so it was not kept.

Setting gminsteps=50 in every ten-cycle deck broke the cold start at fast,
whose source stepping completes after the default gmin stepping but not after
the spice3 one (sign-off run of 2026-12-21 at 11:09, stopped). A settle or lock
run whose operating point fails is now run once more with gminsteps=50, and the
bench prints NAME_op_gmin_steps = 50 when it does; every other run is
unchanged. In the sign-off run of 2026-12-21 at 11:43 the second settle run and
the lock run at fast took the retry, and both logs show the source stepping
after the spice3 gmin stepping completing; the cold start's log shows its
source stepping completing after the default gmin stepping.

With the array's carry gates
============================

In the sign-off run started on 2026-12-21 at 22:06 on the array with the exact carry, the cold
start at fast (settle0) found no operating point with the default search nor with gminsteps=50:
dynamic and true gmin stepping and source stepping all failed, at the bias core's node n1. The
stacks of the carry gates off the count leave internal nodes that float in DC (for a unit above
the count the NMOS stack between its two off devices, for a unit below it the PMOS stack). Hand
runs of that deck to its first time points found the operating point with
``.options rshunt=1e10`` and the default search, and with rshunt=1e9 and gminsteps=50, while
gminsteps of 5 to 200, source stepping alone and the default all failed. The bench now takes a
third try with a 10 Gohm shunt from every node to ground (0.12 nA at the supply) only where both
earlier tries fail, and prints that it did.
