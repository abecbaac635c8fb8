===========================================
varactor_array: capacitance and step sizing
===========================================

1. Design
=========

Each fine unit is a pair of inversion-mode PMOS varactors (sg13_lv_pmos, w=1.6u l=0.2u), one
gate on tank_p and one on tank_n. Both wells sit on vdd. The shared source/drain node of the
pair is driven by the unit's own inverter. A high fine bit pulls that node to vss, the channels
cannot form and the unit drops to its low-capacitance state, so the frequency rises. The dither
unit is identical to a fine unit. Because the pair shares one control node, the fundamental
currents of the two varactors cancel there, and the inverter only carries the second harmonic
(55 mV peak to peak on a high control node at tt).

The units and their drivers are 260 transistors (65 pairs and 65 inverters). Before the fine
word was retimed in the array, a transient of the array alone cost about 7.3 ms of CPU per time
point at tt, so 64000 points took about 8 minutes. The retiming adds 140 transistors and two
ports (doc/notes/varactor-retiming.rst). The varactors
use the plain model (rfmode=0), because the RF variant costs 2.7 times as much. That model has no channel resistance, so the
loss given in section 4 is not seen by a transient with this netlist.

The ports are listed below.

=================  =========  ==============================================
Port               Direction  Function
=================  =========  ==============================================
tank_p, tank_n     analog     tank nodes, one varactor of every unit on each
fine63 .. fine0    input      thermometer word, high moves a unit to low C
dither             input      one more unit, high moves it to low C
fb, fb_b           input      divided clock, the word is taken while fb is low
vdd, vss           supply     driver supply and varactor wells, ground
=================  =========  ==============================================

2. Capacitance at tt
====================

The figures below are differential capacitances between tank_p and tank_n at 8 GHz, with the tank
at a common mode of vdd/2 (tt, 27 C). The large-signal value is the fundamental of the current
with 0.98 V peak differential across the array. They include the 18 fF wire estimate on each tank
rail, and the dither input is low (unit in its high-capacitance state).

========  =====================  =====================
Fine N    Small signal (fF)      Large signal (fF)
========  =====================  =====================
0         136.2
32        102.1                  94.9
64        68.0
========  =====================  =====================

The step per unit is 0.84 fF large-signal (1.07 fF small-signal). In a 396 fF tank at 8 GHz one
unit moves the frequency by 8.5 MHz, and the 64 units span about 545 MHz. The dither unit adds
the same step. The mean capacitance to use in the tank budget is 94.5 fF (fine word 32, dither
toggling).

3. Corners and temperature
==========================

The large-signal step of one unit was measured as the difference between fine words 32 and 33,
each array driven by its own 8 GHz source. The table gives the differential step in fF, with
the frequency step at 8 GHz in a 396 fF tank in parentheses.

=====================  ==============  ==============  ==============  =================
Corner                 -40 C           27 C            125 C           Mean at 32 (fF)
=====================  ==============  ==============  ==============  =================
tt, 1.20 V             0.82 (8.3)      0.84 (8.5)      0.89 (8.9)      94.9 at 27 C
slow, 1.14 V           0.69 (6.9)      0.71 (7.2)      0.76 (7.7)      91.2 at 125 C
fast, 1.26 V           0.97 (9.8)      0.98 (9.9)      1.01 (10.2)     100.1 at -40 C
=====================  ==============  ==============  ==============  =================

At the slow corner (125 C) the 64 units span 490 MHz. The slow process at -40 C, a crossing
outside the corners, spans 444 MHz. Between -40 and 125 C the mean capacitance at tt rises from
94.5 fF to 96.2 fF, which lowers the frequency by about 17 MHz.

The step falls about 7 % when the tank common mode rises by 50 mV above vdd/2, and about 4 % when
the swing grows from 1.0 V to 1.2 V peak differential.

4. Loss
=======

The RF variant of the same device (rfmode=1, with its non-quasi-static channel) gives a
differential parallel conductance of about 0.32 mS at fine word 32 (tt, small signal, w=1.5u).
That is a 3.1 kohm differential load beside the coil and should be kept in the start-up margin of
the core. The RF variant also reports about 45 % more capacitance for the same drawn size,
because its charge width includes the RF layout's gate extension.
