* ==============================================================================
* divider.sp  Whole divider chain from a tank-level source to fb
* ==============================================================================
{includes}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* The CML dividers and the CMOS stages have their own supply sources, so that
* the chain's power is read without the bias and the loads.

vdda     vdda   0  {vdd}
vdiv     vdiv   0  {vdd}
vchain   vchain 0  {vdd}
vddd     vdd    0  {vdd}
xbias    vdda ibias_dco ibias_div ibias_buf vdda 0  bias_cgm

* ------------------------------------------------------------------------------
* Tank-level source
* ------------------------------------------------------------------------------
* 0.5 V peak on each side about vdda/2, behind 250 ohm on each side, which is
* the coil's parallel loss resistance at 8 GHz seen from one side.

vtank_p  src_p  0  sin({vdd/2} 0.5 {frequency} 0 0 0)
vtank_n  src_n  0  sin({vdd/2} 0.5 {frequency} 0 0 180)
rtank_p  src_p  tank_p  250
rtank_n  src_n  tank_n  250

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------

xdiv4g   tank_p tank_n div4_p div4_n ibias_div vdiv 0  div_cml
xdiv2g   div4_p div4_n div2_p div2_n ibias_div vdiv 0  div_cml
xconvert div2_p div2_n clk2g vchain 0  cml2cmos
xdiv1g   clk2g  clk1g  clk1g_b vchain 0  div_tspc
xdiv500  clk1g  clk500 clk500_b vchain 0  div_tspc
xbuf250  clk500 clk500_d vchain 0  clk_buf
xdiv250  clk500_d fb     fb_b  vchain 0  div_tspc

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The detector is held still, so only its inputs load fb and fb_b. clk500
* drives the modulator's clock buffer, the only cell on its clock pin.

xdetect  ref_idle fb fb_b pd_q_idle pd_qb_idle dec vdd 0  bbpd
r_ref    ref_idle 0  1k
xmodclk  ck_idle clk500 vdd 0  sg13g2_buf_4
cfb_logic   fb      0  3f  $ flop input and 20 um of wire in the logic

cw_tank_p   tank_p  0  3f  $ wire estimate, 20 um to buffer and divider
cw_tank_n   tank_n  0  3f  $ wire estimate, 20 um to buffer and divider
cw_div4_p   div4_p  0  3f  $ wire estimate, 20 um
cw_div4_n   div4_n  0  3f  $ wire estimate, 20 um
cw_div2_p   div2_p  0  3f  $ wire estimate, 20 um
cw_div2_n   div2_n  0  3f  $ wire estimate, 20 um
cw_clk2g    clk2g   0  3f  $ wire estimate, 20 um
cw_clk1g    clk1g   0  1f  $ wire estimate, abutted stages
cw_fb       fb      0  8f  $ wire estimate, 50 um to detector and logic
cw_fb_b     fb_b    0  8f  $ wire estimate, 50 um to detector
cw_clk500   clk500  0  5f  $ wire estimate, 30 um to modulator

* A balanced latch stays balanced in a noiseless run, so a 100 ps pull on one
* output of each divider starts them. An .ic here stopped the operating point
* from converging at the slow and cold crossing. The TSPC output node floats
* while its clock is low and needs a starting value.
ikick4   div4_n 0  pulse(0 0.3m 20p 20p 20p 100p 1)
ikick2   div2_n 0  pulse(0 0.3m 20p 20p 20p 100p 1)
.nodeset v(xdiv1g.s3)=0 v(xdiv500.s3)=0 v(xdiv250.s3)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
linearize {nets}
wrdata {wave} {nets}
.endc
