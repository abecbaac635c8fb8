* ==============================================================================
* arrival_start.sp  Divided clocks alone, for the phase of fb
* ==============================================================================

vddd     vdd    0  {vdd}
vaux     vaux   0  {vdd}

* ------------------------------------------------------------------------------
* Divided clocks, started as in the arrival bench
* ------------------------------------------------------------------------------
vclk     clk_src 0  PULSE({vdd} 0 {clock_delay} {edge} {edge} {clock_low} {clock_period})
xclk     clk2g  clk_src vaux 0  sg13g2_inv_4
xdiv1g   clk2g  clk1g  clk1g_b  vdd 0  div_tspc
xdiv500  clk1g  clk500 clk500_b vdd 0  div_tspc
xbuf250  clk500 clk500_d vdd 0  clk_buf
xdiv250  clk500_d fb     fb_b     vdd 0  div_tspc
.ic v(xdiv1g.s3)=0 v(xdiv500.s3)=0 v(xdiv250.s3)=0

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The detector's inputs, the logic and the fine array's retiming clock come
* to about 20 fF on each divided clock, and the modulator's clock buffer to
* about 6 fF on clk500.
cw_clk2g     clk2g   0  3f
cw_clk1g     clk1g   0  1f
cl_fb        fb      0  20f
cl_fb_b      fb_b    0  17f
cl_clk500    clk500  0  11f

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {wave} v(clk500) v(fb)
rusage time
.endc
