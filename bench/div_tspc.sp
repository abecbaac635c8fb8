* ==============================================================================
* div_tspc.sp  Three TSPC stages with the detector and modulator loads
* ==============================================================================
{includes}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vtspc    vtspc  0  {vdd}
vddd     vdd    0  {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* A 30 ps pulse behind 200 ohm and a kit inverter stands for the converter's
* output stage.

vclk     clk_src 0  pulse(0 {vdd} 0 30p 30p {high} {period})
rclk     clk_src clk_in  200
xclkdrv  clk2g clk_in vdd 0  sg13g2_inv_2

* ------------------------------------------------------------------------------
* Dividers and their loads
* ------------------------------------------------------------------------------

xdiv1g   clk2g  clk1g  clk1g_b vtspc 0  div_tspc
xdiv500  clk1g  clk500 clk500_b vtspc 0  div_tspc
xbuf250  clk500 clk500_d vtspc 0  clk_buf
xdiv250  clk500_d fb     fb_b  vtspc 0  div_tspc

* The detector is held still, so only its inputs load fb and fb_b. clk500
* drives the modulator's clock buffer, the only cell on its clock pin.
xdetect  ref_idle fb fb_b pd_q_idle pd_qb_idle dec vdd 0  bbpd
r_ref    ref_idle 0  1k
xmodclk  ck_idle clk500 vdd 0  sg13g2_buf_4

cw_clk2g    clk2g   0  3f  $ wire estimate, 20 um
cw_clk1g    clk1g   0  1f  $ wire estimate, abutted stages
cw_fb       fb      0  8f  $ wire estimate, 50 um to detector and logic
cw_fb_b     fb_b    0  8f  $ wire estimate, 50 um to detector
cw_clk500   clk500  0  5f  $ wire estimate, 30 um to modulator
cfb_logic   fb      0  3f  $ flop input and 20 um of wire in the logic

* The TSPC output node floats while its clock is low.
.nodeset v(xdiv1g.s3)=0 v(xdiv500.s3)=0 v(xdiv250.s3)=0

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
linearize v(clk2g) v(clk1g) v(clk500) v(fb) v(fb_b) i(vtspc)
wrdata {wave} v(clk2g) v(clk1g) v(clk500) v(fb) v(fb_b) i(vtspc)
.endc
