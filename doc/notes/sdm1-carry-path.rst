==================================
sdm1: settling missed at slow
==================================

1. Failure
==========

The first hand-drawn modulator (438 devices) settled 1.15 ns after the clk pin at tt but
1.59 ns at the slow corner (ss, 1.14 V, 125 C), against 1.5 ns, in the sdm1 testbench. The
worst edge was a carry from bit 2 into bit 7 with the fraction 200.

2. Cause
========

The accumulator flops switched 410 to 435 ps after the clk pin at the slow corner, and each
mirror-adder bit then added about 175 ps to the carry. The clock buffer's second inverter (4u
and 8u) drove 72 clock gates, and the flops' third stage had three 0.45u devices in series
against eight adder gates. Every carry node also drove the next bit's sum stage, whose carry
devices were as large as those of the carry stage itself.

3. Fix
======

The carry stage was widened to 0.8u and 1.3u and the sum stage cut to 0.3u and 0.45u (0.45u
and 0.6u in the three-device stacks), so each carry node sees mostly carry gates. The flops'
second and third stages were widened and the clock buffer raised to 1.2u and 2.4u, then 6u and
12u. The slow corner then settled in 1.36 ns with the mean dither error still 0 LSB, and the
device count did not change, so no carry-select half was needed.
