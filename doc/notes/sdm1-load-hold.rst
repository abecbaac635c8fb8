====================================
sdm1: input register missed its load
====================================

1. Failure
==========

The first input register, in kit cells, was clocked through the kit clock gate
(sg13g2_lgcp_1), enabled by load and the previous load sample. In the sdm1 testbench at tt the
accumulator never moved. The gated clock reached the eight register flops 280 ps after the clk
pin, while the testbench changes frac again 250 ps after the loading edge, so every load took
the changed word.

2. Cause
========

The clock buffer added 110 ps and the clock gate driving eight flops another 170 ps with a
slow edge. The register data came straight from the pins, so the hold margin was that whole
delay less the time frac stays valid after the edge.

3. Fix
======

No register flop has a gated clock. Every input flop runs on the common clock behind a
transmission-gate multiplexer that passes frac while en is high and the flop's own output
otherwise. en is load less the sample of load taken at the previous edge, so it has the whole
cycle between the rise of load and the loading edge to settle. In the hand-drawn register the
output of a loaded flop moves 209 ps after the clk pin at the fast corner (ff, 1.26 V, -40 C)
and en falls 276 ps after it, so the multiplexer never returns an old word to a flop that is
still taking the new one.
