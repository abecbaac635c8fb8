===================================================
model fit: unequal step of the first kp group
===================================================

1. Failure
==========

The loop model takes the proportional step as kp times one unit-pair step. The fit's .ac steps
showed that the kp 1 group moved the frequency less per unit pair than the other groups. The
table gives the step per unit pair of each group, from the model bench's own fit at each corner.

========  ==============  ===================
Corner    kp 1 group      kp 2 to 16 groups
========  ==============  ===================
tt        41.8 kHz        51.1 kHz
slow      35.8 kHz        48.7 kHz
fast      47.7 kHz        52.7 kHz
========  ==============  ===================

Taking the kp 1 group as the unit would have put the final gear's step (kp 3) 13 % low at tt and
19 % low at the slow corner.

2. Cause
========

The cause lay in dco_core. Group 0 held one unit in each half, on opposite tank nodes, so each
half's gate node carried its unit's whole 8 GHz displacement current through the group's
transmission gate. The gate node then followed the varactor's channel node in part, and the
varactor moved less of its capacitance onto the tank. In groups 1 to 4 every half holds as many
units on tank_p as on tank_n on its gate node, so the two currents cancel and the node stays
quiet whatever the gate's resistance. The deficit grew with the resistance of the gate (26 % at
the slow corner, 9.5 % at fast). The note "DCO core: gate current of the first kp group" gives
the circuit change and its runs.

3. Fix
======

Group 0 is now built like the other groups, with four units at half the step, one on each tank
node in each half. The pstep bench prints the step per unit pair of every group, and the project
row pstep_group_step holds every group within 5 % of the groups' mean at every corner. The
table gives the bench's figures on the schematic (``signoff sim -j 1 --samples 0
signoff/jasil.toml pstep --corner tt|slow|fast``, 2026-12-21).

========  ==============  ===================  ===========
Corner    kp 1 group      kp 2 to 16 groups    Spread
========  ==============  ===================  ===========
tt        50.83 kHz       50.84 kHz            0.02 %
slow      48.18 kHz       48.66 kHz            0.80 %
fast      53.20 kHz       52.46 kHz            1.13 %
========  ==============  ===================  ===========

The fit takes one unit pair's step as the .ac step at kp 31 divided by 31 again, and fails if
any group lies more than 5 % from the groups' mean per unit pair. It still writes the step of
every group beside it (pstep_group_hz). In the model bench at tt (``signoff sim -j 1
signoff/jasil.toml model --corner tt``, 2026-12-21, fit of the schematic) the fit took
50.96 kHz per unit pair, with every group within 0.02 % of the groups' mean, and the final
gear's jitter-transfer bandwidth read 1.63 to 2.32 MHz. The loop bench's fit is unchanged. It takes the kp 3
step as measured, the kp 31 transient scaled by the ratio of the kp 3 and kp 31 .ac steps, and
its model divides that by 3.
