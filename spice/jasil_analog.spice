* ==============================================================================
* jasil_analog.spice  JASIL analog top, every block wired
* ==============================================================================

.subckt jasil_analog vdda vdd vss ref_clk out_p out_n bias_en coarse3 coarse2 coarse1 coarse0
+ kp4 kp3 kp2 kp1 kp0 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54
+ fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41
+ fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28
+ fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 load sdm_rst_b dec fb

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias    bias_en ibias_dco ibias_div ibias_buf vdda vss  bias_cgm

* ------------------------------------------------------------------------------
* Oscillator: coil, core, fine array
* ------------------------------------------------------------------------------
xcoil    tank_p tank_n vss  coil
xcore    tank_p tank_n coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0 pd_q pd_qb
+        ibias_dco vdda vss  dco_core
xfine    tank_p tank_n fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54
+ fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41
+ fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28
+ fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15
+ fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither fb fb_b vdd vss varactor_array

* ------------------------------------------------------------------------------
* Output buffer
* ------------------------------------------------------------------------------
xbuffer  tank_p tank_n out_p out_n ibias_buf vdda vss  cml_buffer

* ------------------------------------------------------------------------------
* Divider chain
* ------------------------------------------------------------------------------
xdiv4g   tank_p tank_n div4_p div4_n ibias_div vdda vss  div_cml
xdiv2g   div4_p div4_n div2_p div2_n ibias_div vdda vss  div_cml
xconvert div2_p div2_n clk2g vdd vss  cml2cmos
xdiv1g   clk2g clk1g clk1g_b vdd vss  div_tspc
xdiv500  clk1g clk500 clk500_b vdd vss  div_tspc
xbuf250  clk500 clk500_d vdd vss  clk_buf
xdiv250  clk500_d fb fb_b vdd vss  div_tspc

* ------------------------------------------------------------------------------
* Detector and modulator
* ------------------------------------------------------------------------------
xdetect  ref_clk fb fb_b pd_q pd_qb dec vdd vss  bbpd
xmod     clk500 load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 sdm_rst_b dither vdd vss  sdm1

* ------------------------------------------------------------------------------
* Wire estimates between blocks
* ------------------------------------------------------------------------------
* The tank wires are part of the tank budget; the DCO bench carries the same values.
cw_tank_p   tank_p  vss  3f     $ wire estimate, 20 um to buffer and divider
cw_tank_n   tank_n  vss  3f     $ wire estimate, 20 um to buffer and divider
cw_pd_q     pd_q    vss  8f     $ wire estimate, 50 um detector to core
cw_pd_qb    pd_qb   vss  8f     $ wire estimate, 50 um detector to core
cw_div4_p   div4_p  vss  3f     $ wire estimate, 20 um
cw_div4_n   div4_n  vss  3f     $ wire estimate, 20 um
cw_div2_p   div2_p  vss  3f     $ wire estimate, 20 um
cw_div2_n   div2_n  vss  3f     $ wire estimate, 20 um
cw_fb       fb      vss  8f     $ wire estimate, 50 um to detector and logic
cw_fb_b     fb_b    vss  8f     $ wire estimate, 50 um to detector
cw_fb_fine  fb      vss  3f     $ wire estimate, 20 um stub to the fine array's retiming clock
cw_fb_b_fine fb_b   vss  3f     $ wire estimate, 20 um stub to the fine array's retiming clock
cw_clk500   clk500  vss  5f     $ wire estimate, 30 um to modulator
cw_dither   dither  vss  5f     $ wire estimate, 30 um to array
cw_ref      ref_clk vss  8f     $ wire estimate, 50 um from the reference input

.ends jasil_analog
