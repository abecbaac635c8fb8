* ==============================================================================
* arrival_paths.sp  Logic inputs of sdm1 against its loading edge
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vddd     vdd    0  {vdd}
vaux     vaux   0  {vdd}

* ------------------------------------------------------------------------------
* Divided clocks, as in the arrival bench
* ------------------------------------------------------------------------------
vclk     clk_src 0  PULSE({vdd} 0 {clock_delay} {edge} {edge} {clock_low} {clock_period})
xclk     clk2g  clk_src vaux 0  sg13g2_inv_4
xdiv1g   clk2g  clk1g  clk1g_b  vdd 0  div_tspc
xdiv500  clk1g  clk500 clk500_b vdd 0  div_tspc
xbuf250  clk500 clk500_d vdd 0  clk_buf
xdiv250  clk500_d fb     fb_b     vdd 0  div_tspc
.ic v(xdiv1g.s3)=0 v(xdiv500.s3)=0 v(xdiv250.s3)=0

* ------------------------------------------------------------------------------
* Loads of the divided clocks, as in the top
* ------------------------------------------------------------------------------
xdetect  ref_idle fb fb_b pd_q_idle pd_qb_idle dec vdd 0  bbpd
r_ref    ref_idle 0  1k
cfb_logic    fb      0  3f   $ flop input and 20 um of wire in the logic
cw_clk2g     clk2g   0  3f   $ wire estimate, 20 um
cw_clk1g     clk1g   0  1f   $ wire estimate, abutted stages
cw_fb        fb      0  8f   $ wire estimate, 50 um to detector and logic
cw_fb_b      fb_b    0  8f   $ wire estimate, 50 um to detector
cw_clk500    clk500  0  5f   $ wire estimate, 30 um to modulator
cw_dither    dither  0  5f   $ wire estimate, 30 um to array
cl_dither    dither  0  4f   $ gate of the array's first dither stage, about 1 um by 0.47 um

* Array's retiming taps
* fb and fb_b each drive one small inverter of the array behind a 20 um stub,
* as in varactor_array and jasil_analog. The first clock stage is kept as the
* taps' load so that their gates swing as in the array. The 64 gates on the
* spine lie a stage further on and are left out.
xtap_n   array_fbbt  fb          0    0    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as in varactor_array
xtap_p   array_fbbt  fb          vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ as in varactor_array
xtapb_n  array_fbt   fb_b        0    0    sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as in varactor_array
xtapb_p  array_fbt   fb_b        vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u ng=1 as=0.153p ad=0.153p ps=1.58u pd=1.58u $ as in varactor_array
xckn_n   array_ckn   array_fbt   0    0    sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as in varactor_array
xckn_p   array_ckn   array_fbt   vdd  vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ as in varactor_array
xckp_n   array_ckp   array_fbbt  0    0    sg13_lv_nmos w=1.5u  l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u $ as in varactor_array
xckp_p   array_ckp   array_fbbt  vdd  vdd  sg13_lv_pmos w=2.25u l=0.13u ng=1 as=0.765p ad=0.765p ps=5.18u pd=5.18u $ as in varactor_array
cw_fb_fine    fb          0  3f   $ wire estimate, 20 um stub to the fine array's retiming clock
cw_fb_b_fine  fb_b        0  3f   $ wire estimate, 20 um stub to the fine array's retiming clock
cw_array_fbt  array_fbt   0  1f   $ wire estimate, as in varactor_array
cw_array_fbbt array_fbbt  0  1f   $ wire estimate, as in varactor_array
cw_array_ckn  array_ckn   0  25f  $ spine wire estimate, as in varactor_array
cw_array_ckp  array_ckp   0  25f  $ spine wire estimate, as in varactor_array

* ------------------------------------------------------------------------------
* Logic outputs
* ------------------------------------------------------------------------------
* Each input is a level source through a kit buffer, for a flop output, and
* the wire estimate of jasil_analog.
{logic_drivers}

* ------------------------------------------------------------------------------
* Modulator
* ------------------------------------------------------------------------------
xmod     clk500 load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 sdm_rst_b dither vdd 0  sdm1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {wave} {vectors}
rusage time
.endc
