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
