=============================
sdm1: settling missed at slow
=============================

1. Failure
==========

The first hand-drawn modulator settled 1.15 ns after the clk pin at tt but 1.59 ns at the
slow corner (ss, 1.14 V, 125 C), against 1.5 ns, in the sdm1 testbench. Once the testbench
drove clk with the divider's edge and made the carry ripple from bit 0, a resized version
that had reached 1.36 ns settled in 1.62 ns at the slow corner.

2. Cause
========

The longest path is the clock buffer, the bit 0 flop, the bit 0 carry gate, six mirror
carry stages and the bit 7 sum. At the slow corner ck rose 236 ps after the clk pin, a0
181 ps later, and each carry stage added 135 to 150 ps. The first inverter of the buffer saw
the divider's 150 ps edge and drove all 18 flops' clock through the second inverter, and each
carry node also drove four gates of the next bit's sum stage.

3. Fix
======

The clock buffer has two output branches, one for the accumulator and dither flops and one
for the register and the strobe flop, and both stages favour the edge that clocks the flops.
The carry stage was widened to 1.2u and 2.0u with the sum stage kept at 0.3u and 0.45u, the
bit 0 carry gate and the s2 discharge pair of the even-bit flops were widened, and bit 7 has
a sum stage of twice the width. ck now rises 166 ps after the clk pin and the carry from
bit 0 settles in 1.36 ns. The latest node at the slow corner is now the falling carry at the
edge that loads 1 after 63 (1.41 ns). The device count is 442, so no carry-select half was
needed.
