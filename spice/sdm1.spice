* ==============================================================================
* sdm1.spice  First-order dither modulator, 8-bit accumulator in stdcells
* ==============================================================================

.subckt sdm1 clk load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 rst_b dither vdd vss

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------
Xck     ck    clk   vdd vss sg13g2_buf_4          $ one light pin for the divider, 18 clock pins behind it

* ------------------------------------------------------------------------------
* Load strobe
* ------------------------------------------------------------------------------
* The input register takes frac on the edge that first sees load high, so the
* enable is load itself gated by the previous sample. A clock gate was tried
* here and dropped, because its late edge broke hold on frac.
Xld     ld    ck    load  rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xen     en    ld    load  vdd vss sg13g2_nor2b_1    $ drive 1, a whole cycle to reach the selects

* ------------------------------------------------------------------------------
* Input register
* ------------------------------------------------------------------------------
Xmx7    d7    b7    frac7 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin7    b7    ck    d7    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xmx6    d6    b6    frac6 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin6    b6    ck    d6    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xmx5    d5    b5    frac5 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin5    b5    ck    d5    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xmx4    d4    b4    frac4 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin4    b4    ck    d4    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xmx3    d3    b3    frac3 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin3    b3    ck    d3    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xmx2    d2    b2    frac2 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin2    b2    ck    d2    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xmx1    d1    b1    frac1 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin1    b1    ck    d1    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xmx0    d0    b0    frac0 en    vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xin0    b0    ck    d0    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset

* ------------------------------------------------------------------------------
* Accumulator and dither register
* ------------------------------------------------------------------------------
Xacc7   a7    ck    s7    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xacc6   a6    ck    s6    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xacc5   a5    ck    s5    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xacc4   a4    ck    s4    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xacc3   a3    ck    s3    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xacc2   a2    ck    s2    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xacc1   a1    ck    s1    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xacc0   a0    ck    s0    rst_b vdd vss sg13g2_dfrbpq_1   $ smallest kit flop with reset
Xdit    dither ck   c8    rst_b vdd vss sg13g2_dfrbpq_1   $ drives one varactor inverter

* ------------------------------------------------------------------------------
* Adder, lower nibble
* ------------------------------------------------------------------------------
* Ripple carry of alternating polarity, one inverting gate a bit. Odd bits take
* the inverted carry, so they use xnor and nand for propagate and generate.
Xs0     s0    a0    b0    vdd vss sg13g2_xor2_1    $ drive 1, one flop input
Xc1     c1n   a0    b0    vdd vss sg13g2_nand2_1   $ drive 1, two gate inputs

Xp1     p1n   a1    b1    vdd vss sg13g2_xnor2_1   $ drive 1, up to three gate inputs
Xg1     g1n   a1    b1    vdd vss sg13g2_nand2_1   $ drive 1, up to two gate inputs
Xs1     s1    p1n   c1n   vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc2     c2    p1n   c1n   g1n   vdd vss sg13g2_o21ai_1   $ drive 1, carry into the next bit

Xp2     p2    a2    b2    vdd vss sg13g2_xor2_1    $ drive 1, up to three gate inputs
Xg2     g2    a2    b2    vdd vss sg13g2_and2_1    $ drive 1, up to two gate inputs
Xs2     s2    p2    c2    vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc3     c3n   p2    c2    g2    vdd vss sg13g2_a21oi_1   $ drive 1, carry into the next bit

Xp3     p3n   a3    b3    vdd vss sg13g2_xnor2_1   $ drive 1, up to three gate inputs
Xg3     g3n   a3    b3    vdd vss sg13g2_nand2_1   $ drive 1, up to two gate inputs
Xs3     s3    p3n   c3n   vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc4     c4    p3n   c3n   g3n   vdd vss sg13g2_o21ai_1   $ drive 1, carry into the next bit

* ------------------------------------------------------------------------------
* Adder, upper nibble, carry select
* ------------------------------------------------------------------------------
* The upper nibble is summed for both values of c4 and c4 picks the result, so
* the worst carry path is four bits long. Slow-corner settling missed 1.5 ns
* with a full ripple.
Xp4     p4    a4    b4    vdd vss sg13g2_xor2_1    $ drive 1, sum and its inverse
Xs4o    s4o   p4    vdd vss sg13g2_inv_1     $ drive 1, one mux input
Xc5z    c5zn  a4    b4    vdd vss sg13g2_nand2_1   $ drive 1, carry out with c4 low
Xc5o    c5on  a4    b4    vdd vss sg13g2_nor2_1    $ drive 1, carry out with c4 high

Xp5     p5n   a5    b5    vdd vss sg13g2_xnor2_1   $ drive 1, up to three gate inputs
Xg5     g5n   a5    b5    vdd vss sg13g2_nand2_1   $ drive 1, up to two gate inputs

Xp6     p6    a6    b6    vdd vss sg13g2_xor2_1    $ drive 1, up to three gate inputs
Xg6     g6    a6    b6    vdd vss sg13g2_and2_1    $ drive 1, up to two gate inputs

Xp7     p7n   a7    b7    vdd vss sg13g2_xnor2_1   $ drive 1, up to three gate inputs
Xg7     g7n   a7    b7    vdd vss sg13g2_nand2_1   $ drive 1, up to two gate inputs

Xs5z    s5z   p5n   c5zn  vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc6z    c6z   p5n   c5zn  g5n   vdd vss sg13g2_o21ai_1   $ drive 1, carry into the next bit
Xs6z    s6z   p6    c6z   vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc7z    c7zn  p6    c6z   g6    vdd vss sg13g2_a21oi_1   $ drive 1, carry into the next bit
Xs7z    s7z   p7n   c7zn  vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc8z    c8z   p7n   c7zn  g7n   vdd vss sg13g2_o21ai_1   $ drive 1, carry into the next bit

Xs5o    s5o   p5n   c5on  vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc6o    c6o   p5n   c5on  g5n   vdd vss sg13g2_o21ai_1   $ drive 1, carry into the next bit
Xs6o    s6o   p6    c6o   vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc7o    c7on  p6    c6o   g6    vdd vss sg13g2_a21oi_1   $ drive 1, carry into the next bit
Xs7o    s7o   p7n   c7on  vdd vss sg13g2_xor2_1    $ drive 1, one flop or mux input
Xc8o    c8o   p7n   c7on  g7n   vdd vss sg13g2_o21ai_1   $ drive 1, carry into the next bit

Xc4b    c4s   c4    vdd vss sg13g2_buf_2     $ five mux selects
Xm4     s4    p4    s4o   c4s   vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xm5     s5    s5z   s5o   c4s   vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xm6     s6    s6z   s6o   c4s   vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xm7     s7    s7z   s7o   c4s   vdd vss sg13g2_mux2_1   $ drive 1, one flop input
Xm8     c8    c8z   c8o   c4s   vdd vss sg13g2_mux2_1   $ drive 1, dither flop input

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw1    ck     vss 15f   $ wire estimate, clock spine over 18 flops
Cw2    en     vss 2f    $ wire estimate, enable to eight multiplexers
Cw3    ld     vss 0.5f  $ wire estimate
Cw4    dither vss 2f    $ wire estimate, route to the varactor driver
Cw5    a0     vss 1f    $ wire estimate
Cw6    b0     vss 1f    $ wire estimate
Cw7    s0     vss 0.5f  $ wire estimate
Cw8    d0     vss 0.5f  $ wire estimate
Cw9    a1     vss 1f    $ wire estimate
Cw10   b1     vss 1f    $ wire estimate
Cw11   s1     vss 0.5f  $ wire estimate
Cw12   d1     vss 0.5f  $ wire estimate
Cw13   a2     vss 1f    $ wire estimate
Cw14   b2     vss 1f    $ wire estimate
Cw15   s2     vss 0.5f  $ wire estimate
Cw16   d2     vss 0.5f  $ wire estimate
Cw17   a3     vss 1f    $ wire estimate
Cw18   b3     vss 1f    $ wire estimate
Cw19   s3     vss 0.5f  $ wire estimate
Cw20   d3     vss 0.5f  $ wire estimate
Cw21   a4     vss 1f    $ wire estimate
Cw22   b4     vss 1f    $ wire estimate
Cw23   s4     vss 0.5f  $ wire estimate
Cw24   d4     vss 0.5f  $ wire estimate
Cw25   a5     vss 1f    $ wire estimate
Cw26   b5     vss 1f    $ wire estimate
Cw27   s5     vss 0.5f  $ wire estimate
Cw28   d5     vss 0.5f  $ wire estimate
Cw29   a6     vss 1f    $ wire estimate
Cw30   b6     vss 1f    $ wire estimate
Cw31   s6     vss 0.5f  $ wire estimate
Cw32   d6     vss 0.5f  $ wire estimate
Cw33   a7     vss 1f    $ wire estimate
Cw34   b7     vss 1f    $ wire estimate
Cw35   s7     vss 0.5f  $ wire estimate
Cw36   d7     vss 0.5f  $ wire estimate
Cw37   c1n    vss 0.5f  $ wire estimate
Cw38   c2     vss 0.5f  $ wire estimate
Cw39   c3n    vss 0.5f  $ wire estimate
Cw40   c4     vss 0.5f  $ wire estimate
Cw41   c5zn   vss 0.5f  $ wire estimate
Cw42   c5on   vss 0.5f  $ wire estimate
Cw43   c6z    vss 0.5f  $ wire estimate
Cw44   c6o    vss 0.5f  $ wire estimate
Cw45   c7zn   vss 0.5f  $ wire estimate
Cw46   c7on   vss 0.5f  $ wire estimate
Cw47   c8z    vss 0.5f  $ wire estimate
Cw48   c8o    vss 0.5f  $ wire estimate
Cw49   c8     vss 0.5f  $ wire estimate
Cw50   c4s    vss 2f    $ wire estimate, select to five multiplexers

.ends sdm1
