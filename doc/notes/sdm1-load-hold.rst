====================================
sdm1: input register missed its load
====================================

1. Failure
==========

The first input register was clocked through the kit clock gate (sg13g2_lgcp_1), enabled by
load and the previous load sample. In the sdm1 testbench at tt the accumulator never moved. The
gated clock reached the eight register flops 280 ps after the clk pin, while the testbench
changes frac again 250 ps after the loading edge, so every load took the changed word.

2. Cause
========

The clock buffer (sg13g2_buf_4, 18 clock pins) adds 110 ps and the clock gate driving eight
flops adds another 170 ps with a slow edge. The register data come straight from the pins, so
the hold margin was that whole delay less the time frac stays valid after the edge.

3. Fix
======

The clock gate was removed. Every input flop now runs on the buffered clock with a
sg13g2_mux2_1 ahead of it that selects frac while the enable is high and its own output
otherwise. The multiplexer adds delay on the data side, which moves hold margin the right way.
The enable has a whole clock cycle to settle, since load rises 2 ns after a loop-clock edge and
the loading edge follows 2 ns later. At tt the testbench now shows one load per pulse and a mean
dither error of 0 LSB for both fractions.
