* ==============================================================================
* loop.sp  Settling run, phase-domain DCO with transistor detector
* ==============================================================================
.include {root}/spice/behavioural/dco_phase.spice
{stdcells}
.include {root}/bench/ref_driver.sp

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd      vdd   0  {vdd}
vbench   high  0  {vdd}

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* The reference input driver takes a pulse whose 87.3 ps ramps give the same
* 70 ps (10 to 90 %) as the shaped source of the detector bench. The ramps are
* kept off round values, because with round edges a run of maximum steps could
* land a rounding error short of a breakpoint, and the d_cosim step control
* then failed with a time step too small.
vref     ref_source  0  pulse(0 {vdd} {ref_delay} 87.3p 87.3p 1.9127n 4n)
xref     ref_source  ref  high  0  ref_driver

* Decision window
* Two idle pulses put breakpoints every 20 ps from 40 ps before each edge at
* the ref pin to 100 ps after it, as in the detector sweep. Without them the
* driver's 70 ps edge was stepped at 20 to 30 ps and the first recorded phase
* error came out 3.3 ps early of the one with the window.
vwin_a   win_a  0  pulse(0 1 {window_a} 20.3p 20.3p 20.3p 4n)
vwin_b   win_b  0  pulse(0 1 {window_b} 20.3p 20.3p 20.3p 4n)
rwin_a   win_a  0  1k
rwin_b   win_b  0  1k

* ------------------------------------------------------------------------------
* Phase-domain DCO and dividers
* ------------------------------------------------------------------------------
xdco
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51
+ fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38
+ fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither_unit pd_q pd_qb fb fb_b clk500 vdd 0  dco_phase
+ {dco_params}

* Array retiming
* The array takes the fine word on the falling edge of fb and shows it one fine
* delay later, as its own flops and drivers do. The flops' clock delay is that
* delay less the bridge into them and the edge out of them.
.model array_clock d_inverter rise_delay=1.3p fall_delay=1.3p
.model array_flop d_dff clk_delay={array_clock_delay} set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p
aarray_clock d_fb d_array_clock array_clock
{array_flops}

* ------------------------------------------------------------------------------
* Detector and modulator on transistors
* ------------------------------------------------------------------------------
xdetect  ref fb fb_b pd_q pd_qb dec vdd 0  bbpd
xmod     clk500 load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 sdm_rst_b dither vdd 0  sdm1

* Wire estimates between blocks, as in jasil_analog
cw_pd_q     pd_q    0  8f  $ wire estimate, 50 um detector to core
cw_pd_qb    pd_qb   0  8f  $ wire estimate, 50 um detector to core
cw_fb       fb      0  8f  $ wire estimate, 50 um to detector and logic
cw_fb_b     fb_b    0  8f  $ wire estimate, 50 um to detector
cw_clk500   clk500  0  5f  $ wire estimate, 30 um to modulator
cw_dither   dither  0  5f  $ wire estimate, 30 um to array

* The array's dither path, as in varactor_array, at a count of 32: its four
* stages into d, the AOI of unit 32, which follows the dither with held31 high
* and held32 low, and its varactor pair, whose gates sit at the supply here. The
* other 63 AOIs load d as two groups in their static states. The unit adds its
* step while its control node is low, so the model above takes the supply less
* that node, as the tank sees the unit.
xdly1_n       dly1       dither 0         0    sg13_lv_nmos w=0.3u l=0.47u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as in varactor_array
xdly1_p       dly1       dither vdd       vdd  sg13_lv_pmos w=0.7u l=0.47u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as in varactor_array
xdly2_n       dly2       dly1   0         0    sg13_lv_nmos w=0.27u l=0.25u ng=1 as=0.092p ad=0.092p ps=1.22u pd=1.22u $ as in varactor_array
xdly2_p       dly2       dly1   vdd       vdd  sg13_lv_pmos w=0.56u l=0.25u ng=1 as=0.190p ad=0.190p ps=1.80u pd=1.80u $ as in varactor_array
xdbuf_n       dbuf       dly2   0         0    sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u $ as in varactor_array
xdbuf_p       dbuf       dly2   vdd       vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xddrv_n       d          dbuf   0         0    sg13_lv_nmos w=4.0u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u $ as in varactor_array
xddrv_p       d          dbuf   vdd       vdd  sg13_lv_pmos w=11.9u l=0.13u ng=1 as=4.046p ad=4.046p ps=24.48u pd=24.48u $ as in varactor_array
xdrvn_32      ctl32      0      0         0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ as in varactor_array, held32 low
xcarn_32      ctl32      vdd    xn32      0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ as in varactor_array, held31 high
xditn_32      xn32       d      0         0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ as in varactor_array
xdrvp_32      ctl32      0      xp32      vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xcarp_32      xp32       vdd    vdd       vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xditp_32      xp32       d      vdd       vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xvarp_32      ctl32      vdd    ctl32     vdd  sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as in varactor_array, gate at the supply
xvarn_32      ctl32      vdd    ctl32     vdd  sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as xvarp_32
xdrvn_below   ctl_below  vdd    0         0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u m=32 $ units 0 to 31, held high, unit 0's NOR2 counted as an AOI
xcarn_below   ctl_below  vdd    xn_below  0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=32 $ as xdrvn_below
xditn_below   xn_below   d      0         0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=32 $ as xdrvn_below
xdrvp_below   ctl_below  vdd    xp_below  vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=32 $ as xdrvn_below
xcarp_below   xp_below   vdd    vdd       vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=32 $ as xdrvn_below
xditp_below   xp_below   d      vdd       vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=32 $ as xdrvn_below
xvarp_below   ctl_below  vdd    ctl_below vdd  sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=32 $ as xdrvn_below
xvarn_below   ctl_below  vdd    ctl_below vdd  sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=32 $ as xdrvn_below
xdrvn_above   ctl_above  0      0         0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u m=31 $ units 33 to 63, held low
xcarn_above   ctl_above  0      xn_above  0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=31 $ as xdrvn_above
xditn_above   xn_above   d      0         0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=31 $ as xdrvn_above
xdrvp_above   ctl_above  0      xp_above  vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=31 $ as xdrvn_above
xcarp_above   xp_above   0      vdd       vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=31 $ as xdrvn_above
xditp_above   xp_above   d      vdd       vdd  sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=31 $ as xdrvn_above
xvarp_above   ctl_above  vdd    ctl_above vdd  sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=31 $ as xdrvn_above
xvarn_above   ctl_above  vdd    ctl_above vdd  sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=31 $ as xdrvn_above
cw_dly1       dly1       0  0.3f   $ wire estimate, as in varactor_array
cw_dly2       dly2       0  0.3f   $ wire estimate, as in varactor_array
cw_dbuf       dbuf       0  0.3f   $ wire estimate, as in varactor_array
cw_d          d          0  25f    $ wire estimate, as in varactor_array
cw_ctl32      ctl32      0  0.75f  $ wire estimate, as in varactor_array
cw_ctl_below  ctl_below  0  24f    $ 32 of the array's 0.75 fF
cw_ctl_above  ctl_above  0  23.25f $ 31 of the array's 0.75 fF
bdither_unit  dither_unit  0  V = v(vdd) - v(ctl32)
cw_ref      ref     0  8f  $ wire estimate, 50 um from the reference input

* Logic inputs on fb and dec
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

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------
* The image is built with the preset codes as its reset values, so the fine
* word and fraction are right from the operating point on.
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10.3p fall_delay=10.3p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20.3p t_fall=20.3p
.model jasil_logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=250.3p

* Bench controls
vrst     rst_source     0  pwl(0 0 {reset_release} 0 {reset_release_end} {vdd})
vmanual  manual_source  0  pwl(0 {vdd} {manual_release} {vdd} {manual_release_end} 0)
rrst     rst_source     rst_n   1k
rmanual  manual_source  manual  1k
crst     rst_n          0  2f  $ wire estimate
cmanual  manual         0  2f  $ wire estimate

abridge_in [
+ rst_n fb dec manual {override_nets}
+ ] [
+ d_rst_n d_fb d_dec d_manual {override_digital}
+ ] logic_in

alogic [
+ d_rst_n d_fb d_dec d_manual {override_digital}
+ ] [
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_kp4 d_kp3 d_kp2 d_kp1 d_kp0
+ d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1 d_frac0 d_load d_sdm_rst_b
+ {fine_digital}
+ {integral_digital}
+ ] jasil_logic

abridge_out [
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_kp4 d_kp3 d_kp2 d_kp1 d_kp0
+ d_frac7 d_frac6 d_frac5 d_frac4 d_frac3 d_frac2 d_frac1 d_frac0 d_load d_sdm_rst_b
+ {array_digital}
+ ] [
+ coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1 kp0
+ frac7_out frac6_out frac5_out frac4_out frac3_out frac2_out frac1_out frac0_out load_out sdm_rst_b_out
+ {fine_outputs}
+ ] logic_out

* Integral word, read by the bench only
abridge_word [
+ {integral_digital}
+ ] [
+ {integral_outputs}
+ ] logic_out

* Flop outputs into their loads
* The modulator's inputs go through kit buffers, so sdm1 sees real edges and a
* real source impedance. The retimed fine bits feed the phase-domain model
* only, and 1 kohm stands for the array's drivers there.
{output_drivers}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* The modulator's 442 devices set the cost of every time point, so the run
* takes a loose relative tolerance and a long maximum step.
.options method=trap reltol={reltol}
.save v(ref) v(fb) v(pd_q) v(dec) v(dither) v(dither_unit) v(clk500) v(sdm_rst_b) v(manual) v(xdco.x) v(xdco.drive)
+ v(frac7) v(frac6) v(frac5) v(frac4) v(frac3) v(frac2) v(frac1) v(frac0)
+ v(xmod.b7) v(xmod.b6) v(xmod.b5) v(xmod.b4) v(xmod.b3) v(xmod.b2) v(xmod.b1) v(xmod.b0)
+ v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(kp4) v(kp3) v(kp2) v(kp1) v(kp0)
+ {integral_saves}
.tran {step} {stop} 0 {maxstep}

* The bench runs this deck through a pipe and stops it at chunk boundaries
* until the loop has settled, so the deck has no control section.

.end
