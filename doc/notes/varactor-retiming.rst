=========================================
varactor_array: retiming of the fine word
=========================================

1. Design
=========

The fine word is retimed beside the array, so that the fine units and the dither unit change one
matched delay after the same rising clk500 edge. Each fine bit passes a transmission gate ahead
of its driver inverter. The gate is open while fb is low and shut while fb is high, so the array
takes the word at the falling fb edge (the edge at which sdm1 first adds a newly loaded fraction)
and holds it on the driver's gate through the high half cycle, while the logic moves fine[]. The
logic launches fine[] at the rising fb edge midway between loop edges, 2 ns ahead of the retiming
edge.

The gate's two phases come from fb and fb_b, each through a small inverter at the array's clock
input and one large inverter that drives a 64-gate spine. Both devices of every gate therefore
open together, and the rising and falling data edges pass alike. The dither passes two
long-channel inverters ahead of its driver, which make up for the divider's output stage, the two
clock stages and the gate that the fine word passes.

The ports are listed below. fb and fb_b are new, and the static block testbenches (dco, pstep,
buffer, the DCO's noise deck and the loop's DCO fit deck) tie fb low and fb_b high, which leaves
every gate open.

=================  =========  =========================================================
Port               Direction  Function
=================  =========  =========================================================
tank_p, tank_n     analog     tank nodes, one varactor of every unit on each
fine63 .. fine0    input      thermometer word, taken while fb is low
dither             input      dither unit, high moves it to low C
fb, fb_b           input      divided clock and its complement, 4.5 fF on each
vdd, vss           supply     driver supply and varactor wells, ground
=================  =========  =========================================================

Each of fb and fb_b carries 1.5 fF of inverter gate (the charge of one full swing at tt) and a
3 fF estimate for a 20 um stub, the same on both, so the detector's two inputs stay matched.

2. Arrival at the units
=======================

The arrival testbench (bench/arrival.sp) drives the three TSPC stages from a 2 GHz clock through
a kit inverter, loads fb and fb_b with the idle detector, the logic's flop and the wire estimates
of the top, and runs sdm1 at a fraction of one half, so its dither toggles at every clock edge.
The array sits on an 8 GHz tank source of 0.49 V per side. The fine bits come from level sources
behind 2 kohm and 5 fF. The table gives the delay from the rising clk500 edge to the mid-supply
crossing of the control node, named by the control node's direction, from
`signoff sim signoff/jasil.toml arrival --corner C` (schematic, 2026-12-21).

========  ===========  ===========  ============  ============  =============
Corner    Fine rise    Fine fall    Dither rise   Dither fall   Worst skew
========  ===========  ===========  ============  ============  =============
tt        552 ps       561 ps       562 ps        526 ps        +34 ps
slow      780 ps       791 ps       798 ps        762 ps        +29 ps
fast      395 ps       407 ps       407 ps        379 ps        +27 ps
========  ===========  ===========  ============  ============  =============

The skew is the fine arrival less the dither arrival in the same direction. The array's share of
the dither path is within 7 ps between its two directions, and what is left between the dither's
rise and fall comes from sdm1, whose output falls 29 ps (tt), 40 ps (slow) and 21 ps (fast) later
after the clock edge than it rises. The means of both directions differ by 12 ps (tt), 6 ps (slow)
and 7 ps (fast). A change of sdm1's mean output delay moves the skew by the same amount.

The fit's logic group takes the same arrivals from the fb edge at the detector's pin that the
clk500 edge makes, which is the model's divided edge. Those are 356, 505 and 254 ps for the fine
word and 339, 494 and 245 ps for the dither at tt, slow and fast.

3. Timing window
================

A fine bit is taken at the falling fb edge when it settles before that edge, and it must not
change while the gate is open. The arrival testbench moves 24 bits on a 40 ps grid around each
edge, both directions, and the table gives the limits, measured from the rising fb edge at the
detector's pin. A change is taken at the falling edge while it moves the unit no more than 10 ps
later than the edge alone does, and a change after the rising edge is held when the unit does not
move before the next falling edge and the held node stays within 0.1 vdd of its level.

========  ========================  =========================  =====================
Corner    Latest change taken       Earliest change held       Held node excursion
========  ========================  =========================  =====================
tt        2.187 ns                  0.217 ns                   47 mV
slow      2.277 ns                  0.307 ns                   43 mV
fast      2.139 ns                  0.169 ns                   23 mV
========  ========================  =========================  =====================

The logic's output delay for fine[] after its rising fb edge must therefore lie between 0.31 ns
and 2.14 ns over the corners, to the grid's 40 ps. The logic's own estimate of 1.35 ns (tt) to
2.0 ns (slow) lies inside, with 0.28 ns to spare at slow. A change that lands as the gate shuts
can leave the held node between the rails for the whole high half cycle (0.5 V at tt for a change
0.14 ns after the rising edge), so the lower limit binds as firmly as the upper one. The held
node stays within 47 mV over the 2 ns of hold with the tank's coupling and the input's own step,
so no keeper is fitted.

4. Cost
=======

The retiming adds 140 devices to the array (128 gate devices, 8 clock inverters and the 4 of the
dither delay), and the analog top grows from 1147 to 1287 devices. A pulse generator feeding
64 gates with keepers would have needed about 270, and 64 TSPC flops about 576.

A 2 ns transient of the analog top at tt with a 0.625 ps maximum step, static codes and the
tank started by a kick, took 3217 time points either way. It ran in 102.1 s of analysis with the
earlier array and 117.2 s with the retiming (31.7 and 36.4 ms a point, 15 % more), both decks
run at once on 2026-12-21 beside other simulations (hand-run decks, schematic). The arrival
testbench itself takes 80 to 86 s of CPU at each corner.

5. Other testbenches
====================

The block testbenches hold fb low, so their fine words pass the open gates. In development runs
with the retiming in place, before group 0 of the proportional path was rebuilt and before sdm1's
dither flop changed, the dco testbench
gave the same band ends, overlap and fine range as before at tt (7.389 to 8.683 GHz, 442 MHz,
541 MHz, 257 s of CPU) and at slow (7.289 to 8.698 GHz, 452 MHz, 553 MHz, 253 s), the pstep
testbench 1572.9 kHz at kp 31 and 143.9 kHz at kp 3 at tt, and the buffer testbench a duty cycle
of 50.00 % at tt (`signoff sim signoff/jasil.toml BENCH --corner C`, schematic, 2026-12-21).

The ten-cycle run with the whole top on transistors counted 32 DCO cycles in every reference
cycle at tt and slow. It gave 5 early and 5 late decisions, a correction of 0.363 ps and 19.76 mW
at tt (1015 s of CPU), and 6 early and 4 late decisions, 0.357 ps and 13.82 mW at slow (1169 s),
each beside one other simulation of this change (`signoff sim signoff/jasil.toml ten_cycle
--corner tt` and `--corner slow`, schematic, 2026-12-21).
