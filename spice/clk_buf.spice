* ==============================================================================
* clk_buf.spice  Clock buffer ahead of the 250 MHz TSPC stage
* ==============================================================================
* A TSPC stage loads its clock more on one edge than on the next, because its
* internal nodes discharge through the clocked devices on every other edge.
* Driven straight from clk500, which also clocks sdm1, the 250 MHz stage made
* the dither's duty depend on the divider's phase: half the difference of the
* two phases was 0.87 LSB at tt in the sdm1 bench's deck with a 5 ps step, and
* 0.0006 LSB with this buffer. The buffer's second inverter carries the
* alternating load, and clk500 sees only the first inverter's gate.

.subckt clk_buf clk ckd vdd vss
xnb1    ckb    clk    vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ about 2 fF on clk500 where the stage's clock gates put 13 fF
xpb1    ckb    clk    vdd    vdd    sg13_lv_pmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ as xnb1
xnb2    ckd    ckb    vss    vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u     $ drives the stage's four clocked gates at a fan-out of about 2.5
xpb2    ckd    ckb    vdd    vdd    sg13_lv_pmos w=2.25u l=0.13u ng=1 m=1 ad=0.765p as=0.765p pd=5.18u ps=5.18u  $ as xnb2
cwckb   ckb    vss    0.3f                                  $ wire estimate
cwckd   ckd    vss    1f                                    $ wire estimate, 6 um to the stage's clock pin
.ends clk_buf
