* ==============================================================================
* noise_chain.sp  Divider chain, detector and reference input for edge noise
* ==============================================================================
{includes}
.include {root}/bench/ref_driver.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vdda     vdda   0  {vdd}
vdiv     vdiv   0  {vdd}
vchain   vchain 0  {vdd}
vddd     vdd    0  {vdd}
vbench   vbench 0  {vdd}
xbias    vdda ibias_dco ibias_div ibias_buf vdda 0  bias_cgm

* ------------------------------------------------------------------------------
* Tank-level source
* ------------------------------------------------------------------------------
* 0.5 V peak on each side behind the coil's parallel loss on each side.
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
* Reference input and detector
* ------------------------------------------------------------------------------
* The reference edges fall half a period away from the fb edges, so the
* detector input buffers and the sampler switch at separate instants.
bref     ref_shape 0  V = {vdd}*0.5*(1+tanh(20*sin(2*pi*(time-{ref_first})/{period})))
xrefdrv  ref_shape ref  vbench 0  ref_driver
xdet     ref fb fb_b pd_q pd_qb dec vdd 0  bbpd

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The proportional drivers of the core load q and qb, and clk500 drives the
* modulator's clock buffer.
xdrv_q      pd_y    pd_q    vdda 0  sg13g2_inv_4
xdrv_qb     pd_x    pd_qb   vdda 0  sg13g2_inv_4
xmodclk     ck_idle clk500  vdd  0  sg13g2_buf_4
cfb_logic   fb      0  3f  $ flop input and 20 um of wire in the logic
cdec_logic  dec     0  3f  $ flop input and 20 um of wire in the logic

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
cw_ref      ref     0  8f  $ wire estimate, 50 um from the reference input
cw_pd_q     pd_q    0  8f  $ wire estimate, 50 um detector to core
cw_pd_qb    pd_qb   0  8f  $ wire estimate, 50 um detector to core

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
{stimulus}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set filetype=ascii
{control}
rusage time
.endc
.end
