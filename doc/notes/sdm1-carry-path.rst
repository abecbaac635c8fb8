=======================================
sdm1: ripple carry too slow at slow
=======================================

1. Failure
==========

With an 8-bit ripple adder the sdm1 testbench at the slow corner (ss, 1.14 V, 125 C) gave a
settling time of 1.54 ns from the clk pin, against 1.5 ns. The fraction 100 was the case that
set it, because it drives a carry from bit 2 through bit 7.

2. Cause
========

The path is the clock buffer (sg13g2_buf_4 over 18 clock pins), the flop's clock-to-q, the
propagate gate, one inverting carry gate for each bit and the last sum gate. Each carry node also
carries a sum gate input, which slows every stage. A carry from bit 0 would have been longer
still.

3. Fix
======

The upper nibble is now a carry-select block. Bits 4 to 7 are summed for both values of c4, and
c4, buffered by a sg13g2_buf_2, drives five sg13g2_mux2_1 that pick the sums and the carry out.
The longest carry path is four bits. Settling at the slow corner fell to 1.20 ns, with the mean
dither error still 0 LSB. The block grew by about 100 transistors.
