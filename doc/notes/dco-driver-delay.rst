===========================================
dco_core: delay of the proportional drivers
===========================================

1. Failure
==========

The first drivers were one stdcell gate per half (nand2 for half a, nor2b for
half b, the _2 cells for group 4), with pd_q on the input nearest the output.
With pd_q driven by a sg13g2_inv_1 through the 8 fF detector-to-core wire, the
gates of group 4 crossed mid-supply 160 ps (half a) and 118 ps (half b) after
pd_q at tt, and 220 ps at the slow corner. A second try with a small gate and an
inverter for each half was slower (205 ps), and a third with an input inverter
in front of them slower still (273 ps).

2. Cause
========

Each half of group 4 carries 16 varactor gates and 12 fF of wire, about 36 fF,
and the largest two-input gates of the kit (_2) are weak against that load.
Gating every half separately also put ten gate inputs, about 40 fF, on the
detector's latch output, which is itself a sg13g2_nand2_1.

3. Fix
======

pd_qb now drives one sg13g2_inv_4, which drives one sg13g2_inv_16. Its output,
the complement of pd_q, reaches each selected half through a transmission gate
sized to that half, and each deselected half is cut off and parked by a small
device. pd_q carries a matching sg13g2_inv_4. Every half now crosses mid-supply
142 to 149 ps after pd_q at tt, 203 to 213 ps at the slow corner and 105 to
109 ps at the fast corner, within a few picoseconds of each other. With the detector's own latency the correction
starts later than the 150 ps after the reference edge that the architecture
takes. At 4 ns a reference cycle the extra 100 ps costs about 2.5 % of the
correction in each cycle.
