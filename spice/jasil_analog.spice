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

* Logic outputs, at 0.16 fF per um as above. The logic sits beside the core,
* and the lengths are assumed, to be replaced by the routed ones.
cw_fine63     fine63     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine62     fine62     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine61     fine61     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine60     fine60     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine59     fine59     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine58     fine58     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine57     fine57     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine56     fine56     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine55     fine55     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine54     fine54     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine53     fine53     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine52     fine52     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine51     fine51     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine50     fine50     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine49     fine49     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine48     fine48     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine47     fine47     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine46     fine46     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine45     fine45     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine44     fine44     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine43     fine43     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine42     fine42     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine41     fine41     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine40     fine40     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine39     fine39     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine38     fine38     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine37     fine37     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine36     fine36     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine35     fine35     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine34     fine34     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine33     fine33     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine32     fine32     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine31     fine31     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine30     fine30     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine29     fine29     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine28     fine28     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine27     fine27     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine26     fine26     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine25     fine25     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine24     fine24     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine23     fine23     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine22     fine22     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine21     fine21     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine20     fine20     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine19     fine19     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine18     fine18     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine17     fine17     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine16     fine16     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine15     fine15     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine14     fine14     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine13     fine13     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine12     fine12     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine11     fine11     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine10     fine10     vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine9      fine9      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine8      fine8      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine7      fine7      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine6      fine6      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine5      fine5      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine4      fine4      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine3      fine3      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine2      fine2      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine1      fine1      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_fine0      fine0      vss  5f     $ wire estimate, 30 um from the logic to the array
cw_frac7      frac7      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_frac6      frac6      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_frac5      frac5      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_frac4      frac4      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_frac3      frac3      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_frac2      frac2      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_frac1      frac1      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_frac0      frac0      vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_load       load       vss  8f     $ wire estimate, 50 um from the logic to the modulator
cw_sdm_rst_b  sdm_rst_b  vss  8f     $ wire estimate, 50 um from the logic to the modulator

.ends jasil_analog
