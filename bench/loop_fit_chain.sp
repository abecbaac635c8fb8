* ==============================================================================
* loop_fit_chain.sp  Divider chain and its loads for the delay fit
* ==============================================================================
* ------------------------------------------------------------------------------
* Rest of the divider chain and its loads
* ------------------------------------------------------------------------------
* Each CML stage gets an 8 fC differential kick at the start. Without it the
* second stage stayed in its balanced state for 14 ns in a noiseless run, with
* 10 mV of feedthrough at its output.
ikick4   div4_n div4_p  pulse(0 200u 1p 10p 10p 30p 1)
ikick2   div2_n div2_p  pulse(0 200u 1p 10p 10p 30p 1)

xconvert div2_p div2_n clk2g vdd 0  cml2cmos
xdiv1g   clk2g clk1g clk1g_b vdd 0  div_tspc
xdiv500  clk1g clk500 clk500_b vdd 0  div_tspc
xbuf250  clk500 clk500_d vdd 0  clk_buf
xdiv250  clk500_d fb fb_b vdd 0  div_tspc

* The detector is held still, so only its inputs load fb and fb_b. clk500 sees
* the modulator's clock buffer, the only cell on its clock pin.
xdetect  ref_idle fb fb_b pd_q_idle pd_qb_idle dec vdd 0  bbpd
xmodclk  ck_idle clk500 vdd 0  sg13g2_buf_4
r_ref_idle  ref_idle  0  1k

cw_fb       fb      0  8f  $ wire estimate, 50 um to detector and logic
cw_fb_b     fb_b    0  8f  $ wire estimate, 50 um to detector
cw_clk500   clk500  0  5f  $ wire estimate, 30 um to modulator
cfb_logic   fb      0  3f  $ flop input and 20 um of wire
cdec_logic  dec     0  3f  $ flop input and 20 um of wire
