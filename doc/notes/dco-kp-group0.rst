===================================================
dco_core: gate current of the first kp group
===================================================

1. Failure
==========

The kp 1 group of the proportional path moved the frequency 18 % less per unit pair than the
other groups at tt. The pstep bench, with a figure for each group added, gave 41.79 kHz for the
kp 1 group against 51.04 kHz for each of the kp 2 to 16 groups, a spread of 15.0 % about their
mean, and a centre shift of -2.75 kHz at kp 31 (``signoff sim -j 1 --samples 0
signoff/jasil.toml pstep --corner tt``, 2026-12-21, schematic). The model bench's fit had shown
the same deficit at all three corners, 26 % at slow and 9.5 % at fast.

2. Cause
========

Group 0 held one unit in each half, the unit of half a on tank_p and that of half b on tank_n.
Every other half holds equal numbers of units on the two tank nodes on one gate node, so their
displacement currents are equal and opposite and the gate node carries no 8 GHz current. In
group 0 each gate node carried one unit's whole current through a small transmission gate
(0.3 um and 0.45 um wide). The gate node then moved with the varactor's channel node, and the
capacitance step that reached the tank shrank. The slow corner, with the most resistive gate,
lost the most.

3. Fix
======

Group 0 now holds four units, one on each tank node in each half, each with half the step of a
full unit, so each gate node carries two equal and opposite currents. The series cap is already
the smallest cap_cmim (1.14 um on a side), so it cannot be halved. Each unit keeps the full
varactor and series cap, and a larger shunt cap (4.225 um on a side, about 27 fF against 18 fF)
makes the total at the unit's internal node sqrt(2) times that of a full unit. The step goes with
the square of the coupling ratio, so it halves. The transmission gates of group 0 now match those
of group 1, because each half carries two varactor gates. The core has eight more devices (four
cap_cmim and four sg13_lv_nmos) and two more wire estimates.

The table gives the step per unit pair after the change (``signoff sim -j 1 --samples 0
signoff/jasil.toml pstep --corner tt|slow|fast``, 2026-12-21, schematic).

========  ==============  ===================  ===========  ===========  ===========
Corner    kp 1 group      kp 2 to 16 groups    Spread       kp 3 step    kp 31 step
========  ==============  ===================  ===========  ===========  ===========
tt        50.83 kHz       50.84 kHz            0.02 %       152.5 kHz    1576 kHz
slow      48.18 kHz       48.66 kHz            0.80 %       145.5 kHz    1508 kHz
fast      53.20 kHz       52.46 kHz            1.13 %       158.1 kHz    1627 kHz
========  ==============  ===================  ===========  ===========  ===========

What remains of the spread follows the cap_cmim corner. The half step rests on the ratio of the
shunt cap to the whole node, and the varactor and junctions in that node do not follow the
cap_cmim's area capacitance, which is 10 % high at the slow corner and 10 % low at fast. The
centre shift at kp 31 fell from -2.75 kHz to below 0.001 kHz at every corner. A first shunt
of 4.2 um put the kp 1 group 2.0 % high at tt, and 4.225 um brought it to 0.02 %.
