====================================
sdm1: input register missed its load
====================================

1. Failure
==========

The first input register, in kit cells, was clocked through the kit clock gate
(sg13g2_lgcp_1), enabled by load and the previous load sample. In the sdm1 testbench at tt the
accumulator never moved. The gated clock reached the eight register flops 280 ps after the clk
pin, while the testbench then changed frac again 250 ps after the loading edge, so every load
took the changed word.

2. Cause
========

The clock buffer added 110 ps and the clock gate driving eight flops another 170 ps with a
slow edge. The register data came straight from the pins, so the hold margin was that whole
delay less the time frac stays valid after the edge.

3. Fix
======

No register flop has a gated clock. Every input flop runs on the register's clock branch
behind a transmission-gate multiplexer that passes frac while en is high and the flop's own
output otherwise. en has the whole cycle between the rise of load and the loading edge to
settle, and it falls 143 ps after the register's clock edge at the fast corner (ff, 1.26 V,
-40 C), after the register's output has already taken the new word. The testbench now holds
frac as the logic does, from 2.0 ns after one loop-clock edge to 1.35 ns after the next, so
the flops' clock insertion (up to 0.24 ns at the slow corner) no longer meets a changing
word. Under the old 0.25 ns window an earlier hand-drawn version loaded the inverted word at
the slow corner for that reason (mean dither error 152 LSB, load_once 0).
