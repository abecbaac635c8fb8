==========================================
varactor_array: the exact carry (R39)
==========================================

1. Cause
========

The design review's finding R39: the tank frequency was not continuous across a whole count. A
separate dither unit carried the fraction while thermometer unit n+1 carried the count, so a
fraction near one reached count n plus one step of the dither unit, and the next count reached
count n plus one step of unit n+1. Mismatch makes the two steps differ by a few percent on every
die, so the frequency jumped at each carry of the integral word by that difference. The decided
remedy is the exact carry: the modulator's bit drives the thermometer unit just above the count,
so a fraction near one reaches exactly the capacitance of the next count, on the same unit, under
any mismatch.

2. Structure
============

The subcircuit keeps its ports (tank_p tank_n fine63..fine0 dither fb fb_b vdd vss), the 64 unit
varactor pairs and their sizes, the retiming transmission gates and the clock spine. The dither
unit (its varactor pair and driver) is gone, so the fine range is 64 units: units 0 to 62 static
and unit 63 dithered at the top count.

Each unit's inverter is replaced by an AOI21 of its held bit, the held bit of the unit below and d,
the buffered dither:

    ctl<k> = NOT(held<k> OR (held<k-1> AND d))

With the count n (fine[n-1:0] high; fine63 is never high, the count being six bits) the units
below n are in their low-capacitance state, unit n follows the dither and the units above n are
on. Unit 0 has no unit below, its held<-1> is a constant one, and its driver is NOR2(held0, d).

Within each AOI the held<k> devices sit at the control node and the carry (held<k-1>) and d
devices at the rails: the pull-down is ctl - held<k-1> - xn - d - vss beside the held<k> NMOS,
and the pull-up is vdd - (held<k-1> beside d) - xp - held<k> - ctl. A first version had the d
devices at the control node, where xp of a unit below the count floats between d's edges; each
fall of d joined it to the low control node, and the step reached the floating held nodes through
the gates of the held<k> and held<k-1> PMOS: held nodes at the supply fell by about 220 mV at a
fall of d while fb was high, and the arrival bench's hold read 0.41 ns and its held droop 107 mV
at tt, against 0.21 ns and 69 mV before the change. With the d
devices at the rails, xn of a unit above the count and xp of a unit below it sit at their rails
whatever d does, and the bench reads 0.21 ns and 66 mV again (table in section 5). On the reduced
deck of section 4 the d edges kick the control nodes of the other units by 8 to 12 mV pp, against
20 to 57 mV with the d devices at the control node.

3. Sizes
========

Each path from the control node to a rail keeps the strength of the inverter it replaces (0.5 um
NMOS, 1.0 um PMOS), so the units' ripple stays within the inverter's (6 mV of 2f ripple on an
off pair, 55 mV on an on pair).

==========  =================  ========  ==========================================================
Device      Gate               W (um)    Reason
==========  =================  ========  ==========================================================
xdrvn_k     held<k>            0.5       the inverter's pull-down: a unit below the count is held
                                         low as before
xcarn_k     held<k-1>          1.0       two in series at twice the width pull down as 0.5 um
xditn_k     d                  1.0       does, so the dithered unit's low state is the count's
xdrvp_k     held<k>            2.0       two in series at twice the inverter's 1.0 um
xcarp_k     held<k-1>          2.0       holds a unit above the count on while d is high
xditp_k     d                  2.0       as xcarp_k, so an on unit has the same pull-up whichever
                                         of the two holds it: unit n+1 at count n with d high and
                                         at count n+1 with d low sees one strength
xditn_0     d                  0.5       unit 0's NOR2: d pulls down alone at xdrvn_0's width
==========  =================  ========  ==========================================================

All are 0.13 um long. In the arrival bench at tt the on pairs above the count show 48 to 51 mV
of 2f ripple and the off pairs below it 4 to 5 mV, against 57 to 59 mV and 6 to 8 mV with the
inverters (peak to peak over windows of 1.4 to 1.5 ns between d's edges, before and after the
change).

The held node now carries the gates of its own unit's held<k> pair (2.5 um) and the next unit's
carry pair (3.0 um), 5.5 um against 1.5 um, which the retiming gate charges once per cycle.

4. The dither path
==================

d fans out to 64 AOIs: 63 x (1.0 + 2.0 um) and unit 0's 0.5 + 2.0 um, 191.5 um of gate, and
runs along the clock spine through the eight rows of units with a stub to each AOI, estimated as
the spine's 25 fF (about 165 um). The path from sdm1's pin is four inverting stages, so d has the
dither's sense:

==========  ===========================  ===================================================
Stage       W n / W p / L (um)           Reason
==========  ===========================  ===================================================
xdly1       0.3 / 0.7 / 0.47             kept as before, sdm1's load; sdm1's edge balance was
                                         set on this gate
xdly2       0.27 / 0.56 / 0.25           sets the delay; with xddrv_p it balances the edges,
                                         2.8 ps of skew per 10 nm of NMOS at tt
xdbuf       0.82 / 2.0 / 0.13            drives xddrv's 15.9 um of gate
xddrv       4.0 / 11.9 / 0.13            drives d; its PMOS width balances the edges
==========  ===========================  ===================================================

The widths of xdly2's two devices and xddrv's PMOS were solved together (Newton steps on the three
widths, three corners each) on a reduced deck: sdm1's recorded output at a fraction of one half
as a PWL source on the dither pin, the four stages, the AOI of a dithered unit with its pair, and
the other 63 AOIs as two groups in their static states (32 below, 31 above the count), with the
varactor gates at the supply as in the sdm1 bench. There the dither pin's rise reaches the control
node's fall 542.2, 774.7 and 392.0 ps later at tt, slow and fast, and the fall reaches the rise
within 0.1 ps of that at each corner (development runs, 2026-12-21, schematic). The sdm1 bench and
the settling deck carry exactly this mirror: the four stages, unit 32's AOI and pair with held31
high and held32 low, and the two groups of the other AOIs, with m=32 and m=31 (tests in
tests/test_deck_copies.py compare every size with the array and check the groups and their
held levels).

With the gates of the unit on an 8 GHz tank source of 0.49 V per side instead of the supply, the
same deck gives +6.6, +7.9 and +6.1 ps between the two directions (ctl's fall later), and with
the gates at vdd/2 +5.0, +6.7 and +4.5 ps. The arrival bench, whose array sits on such a tank,
shows the same: the array's share is 10.3, 13.2 and 8.8 ps slower to the fall of the control node
than to its rise at tt, slow and fast, against 8.3 ps at tt before the change. At the word 128
about 0.064 LSB of unit duty goes with each ps, so on the chip's tank the dithered unit runs about
0.4 to 0.5 LSB below its word, while the sdm1 bench, whose mirror has its gates at the supply,
does not see it. This was so before the exact carry and is left open (section 7).

5. Figures
==========

Arrival bench (``signoff sim signoff/jasil.toml arrival --corner C``, one corner a run,
2026-12-21, schematic). Before: the commit ahead of this change at tt (run of the same day), and
the released figures at slow and fast. The dithered unit is unit 53, above a static count whose
bit 52 is high (the bench's static bits were alternating before, which left fine63 high). The
fine arrival is read on units 1 to 3, since unit 0 follows d while its bit is low.

================================  ==========  =========  =========  =========
Figure                            tt before   tt         slow       fast
================================  ==========  =========  =========  =========
Fine rise / fall (ps)             641 / 651   728 / 747  1024/1046  525 / 543
Dithered unit rise / fall (ps)    522 / 532   768 / 780  1090/1107  556 / 567
Skew, arrival_skew (ps)           +120        -40        -67        -31
Fine after fb (ps)                357         448        626        323
Dither after fb (ps)              228         475        678        344
Setup after rise (ns)             2.18        2.22       2.31       2.14
Hold after rise (ns)              0.21        0.21       0.26       0.17
Held droop (mV)                   69          66         86         59
Static moves                      0           0          0          0
================================  ==========  =========  =========  =========

The setup and hold bits change 40 ps apart, so for those 40 ps a unit whose bit below has
already changed and whose own has not follows d. At tt d rises at the units 2.33 ns after the
rising fb edge of the setup cycle, after the first setup bit that is pushed out, so the setup
figure is the gate's; the hold bits rise while d is low and fall in the order that leaves no unit
following d. Slow and fast were not checked this way.

The fine word now arrives about 90 ps later at tt, through the heavier held node and the AOI; the
dither path was set about 40 ps longer still, so the skew changed sign and came to within 67 ps
at every corner (+87 to +154 ps before). A shorter xdly2 would bring it to zero, but the three
widths would have to be solved again for the balance; a first try at 0.17 um did not converge.

sdm1 bench (``signoff sim signoff/jasil.toml sdm1 --corner C``, one corner a run, 2026-12-21,
schematic), against the released figures before the change:

===========================================  ===========  =========  ===========  =========
Figure                                       tt before    tt         slow before  slow
===========================================  ===========  =========  ===========  =========
Dither duty less its word, sdm1_dither_duty  +0.04 LSB    +0.038     -0.06 LSB    -0.050
Unit's control node, sdm1_unit_duty          +0.04 LSB    +0.067     +0.06 LSB    +0.079
Unit's control node, mean of both phases     --           +0.057     --           +0.078
Settling (ns)                                0.96         0.96       1.33         1.33
===========================================  ===========  =========  ===========  =========

The unit is unit 32 of the mirror, above the deck's count of 32. Its largest error comes at the
word 192 at both corners (+0.067 and +0.079 LSB, where the dither itself is +0.038 and +0.025);
at the word 128 it is -0.040 and -0.058 LSB. The bench took 583 and 563 s.

dco bench at tt (``signoff sim signoff/jasil.toml dco --corner tt``, 2026-12-21, schematic,
749 s), against the released figures at tt. Its top points are now the count of 63 with the
dither high, all 64 units low, where they were all 64 bits and the dither high (65 units low);
its bottom points still have every unit on, 64 of them where there were 65.

================================  ==========  ==========  ===========
Figure                            before      after       change
================================  ==========  ==========  ===========
Lowest band frequency             7.381 GHz   7.3945 GHz  +13.5 MHz
Highest band frequency            8.670 GHz   8.6816 GHz  +11.6 MHz
Smallest band overlap             441 MHz     435.9 MHz   -5.1 MHz
Fine range, 64 units              539 MHz     543.5 MHz   +4.5 MHz
Dither step at band 8, count 32   --          8.84 MHz
Drift of band 8, -40 to 125 C     60 MHz      58.3 MHz
================================  ==========  ==========  ===========

The band ends move up by one unit's capacitance, in its on state at the bottom and its low state
at the top (the dither unit's), and the smallest overlap shrinks by 5.1 MHz. The rows band_bottom,
band_top and band_overlap hold.

pstep bench at tt (``signoff sim signoff/jasil.toml pstep --corner tt --samples 0``, 2026-12-21,
schematic), against the same run of the commit ahead of this change: the step at kp 31 is 1588
against 1576 kHz, at kp 3 153.7 against 152.5 kHz, the spread of the groups 0.021 against 0.020 %.
At band 8 and count 32 with the dither low the tank lost the dither unit's on-state 1.96 fF (393.05
against 395.01 fF) and its frequency rose from 7.9569 to 7.9772 GHz, about 2.3 of the 8.84 MHz
units.

Device counts (kit devices, flattened; the wire estimates not counted):

================  ========  =======
Cell              Before    After
================  ========  =======
varactor_array    400       654
jasil_analog      1299      1553
================  ========  =======

The array's 64 drivers went from two devices to six (four for unit 0), 254 more; the dither unit's
varactor pair and driver (four devices) gave way to the buffer's two stages (four devices). The
analog top's count includes 81 passive kit devices; its MOS count went from 1218 to 1472.

6. A count crossing on transistors
==================================

A development deck at slow held the array on the 8 GHz tank with fine[31:0] high and moved
fine32 high through its gate at a falling fb edge F, while the dither pin went from a pattern
with seven ones in eight to one with one in eight, its 1 to 0 step at the same 500 MHz edge, timed
against F as the arrival bench at slow gives (dither 52 ps after the fine word at the units).
held32 crossed mid-supply 420 ps after F and d 524 ps after F. ctl31 stayed low (within 6 mV);
ctl32 went from following d (low) to held low without a step (within +10 mV); ctl33, the new
dithered unit, stayed high with a dip to 1.004 V (136 mV below its level) for about 150 ps while
held32 was high and d not yet low; ctl34 stayed high within its ripple. The deck is not kept: it
is 90 lines of hand-set sources against the arrival bench's timing and its figures are above.

7. Open
=======

- The unit on the tank makes the path's fall slower than its rise by 6 to 8 ps (section 4), which
  the sdm1 bench with its gates at the supply does not see. Balancing on the tank would need the
  mirror's unit on a tank source in the sdm1 bench, at the cost of its time step.
- The settling deck's behavioural DCO (another task) must take the dithered unit's step as that of
  unit n, not of a unit of its own; the deck's mirror reads unit 32's control node.
- With the exact carry the dither's step is that of unit n, the fine step at the word. The loop
  fit's preset (bench/jasil_bench/fit.py) still scales the fraction by a separate dither step,
  and the settling deck's fit points (bench/jasil_bench/loop.py, another task) still accept a
  word of 64; both belong with the model's change.
- The README still describes the dither unit and gives the figures above from the runs before
  this change; they follow the next sign-off run.

8. The bit's pull-up
====================

Failure. The units bench read the bit's large-signal step over the step of the unit it drives at
count 37 as 1.018 / 1.008 / 1.045 at tt / slow / fast against the row's 0.97 to 1.03 (development
runs of 2026-12-21 on the first version). The model's ratio, taken by .ac at the operating point,
read 1.000 and did not see it.

Cause. The pull-up of a unit above the count is xdrvp_k in series with xcarp_k and xditp_k side
by side. With all three at 2.0 um it is as strong as a 1.33 um device while d is low and as a
1.0 um device while d is high, so each rise of d weakens the pull-up of every unit above the
count together. Their control nodes then carry more of the tank's 2f ripple and their on-state
capacitance moves, all in one direction, and the sum over the 26 units above count 37 adds about
2 to 5 % of a unit to the bit's step.

Attempt. xcarp_k grew to 6.0 um, so the pull-up of a unit above the count goes from 1.6 to 1.5 um
equivalent as d rises (7 % instead of 33 %). Its drain is xp_k, which the dithered unit's rise
charges through xditp_k while xcarp_k is off, so the wider drain slowed that rise and pushed the
sdm1 bench's unit duty from +0.067 / +0.079 / +0.077 to +0.149 / +0.187 / +0.113 LSB (one finger,
development runs of 2026-12-22). Two fingers, which share one drain on xp_k, and a new balance
of the dither path brought it back: xdly2_n from 0.27 to 0.275 um and xddrv_p from 11.9 to 11.92 um.
The trim was found on the sdm1 bench itself: at slow its error at the word 128 moves by about
0.03 LSB a nm of xdly2_n and 0.09 LSB per 0.1 um of xddrv_p, and at the word 192 by about half
as much, so the two words can only be centred about zero, not both brought to it.

Figures from ``signoff sim`` of one bench at one corner (schematic; the first version's rows from
development runs of 2026-12-21, the others from runs of 2026-12-22):

==========================================================  ===============  ===============  ===============
Figure                                                      tt               slow             fast
==========================================================  ===============  ===============  ===============
Bit over unit 37, units_dither, 2.0 um (first version)      1.018            1.008            1.045
Bit over unit 37, 6.0 um, one finger                        1.002            1.001            1.011
Bit over unit 37, 6.0 um, two fingers and the trim          1.002            1.001            1.010
Unit duty, sdm1_unit_duty, first version (LSB)              +0.067           +0.079           +0.077
Unit duty, 6.0 um, one finger, old trim (LSB)               +0.149           +0.187           +0.113
Unit duty, two fingers and the trim (LSB)                   +0.083           +0.085           +0.070
Words 128 and 192, two fingers and the trim (LSB)           -0.025, +0.083   -0.083, +0.085   +0.025, +0.066
==========================================================  ===============  ===============  ===============

The arrival bench at fast with 6.0 um in one finger and xdly2_n at 0.275 um read a setup of
2.137 ns (2.14 before), a skew of +27 ps and a held droop of 90 mV (59 before). The gate overlap
of the wider carry PMOS between the dithered unit's xp_k and the held node of the unit below
would explain the droop; that was not checked further. The final-gear bench on that array
(commit 8588943, development runs of 2026-12-22) read a jitter-transfer bandwidth of 1.15 to 2.92 /
1.08 to 2.21 / 1.16 to 3.52 MHz, peaking of 3.05 / 3.43 / 3.77 dB and deterministic jitter of
2.84 / 3.23 / 2.98 ps pp at tt / slow / fast, and the ten-cycle run at fast (commit 57b815e) 32
counts in every cycle, a correction of 0.387 ps and 29.1 mW.

Outcome. The attempt was taken back. In a sign-off run on a clean clone of commit 446e85f
(2026-12-22 at 03:08, stopped once the loop benches had ended) the loop bench's model comparison
read 11.0 / 33.2 / 35.0 % at tt / slow / fast against at most 20 %. The array's change moved the
loop fit's lock fraction at fast from 0.938 to 0.983 of a unit, near a whole count, and at slow
from 0.181 to 0.195. There the run crossed zero at cycle 103 and the model at 139 (fast), and
at slow 120 against 154. With the model's start as long ago as 4000 cycles the same records read
17.3 / 25.8 / 35.0 %, so the model's start is not the cause (offline runs of the model on those
records). The model's agreement with the settling run near a whole count is therefore open, and
the bit's pull-up with it: the array keeps the 2.0 um carry PMOS, and units_dither and
carry_bit_pullup stay listed.
