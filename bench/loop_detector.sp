* ==============================================================================
* loop_detector.sp  Detector balance point under a slow phase ramp
* ==============================================================================
.include {root}/spice/behavioural/dco_phase.spice
{stdcells}
.include {root}/bench/ref_driver.sp

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
vdd      vdd   0  {vdd}
vbench   high  0  {vdd}
vref     ref_source  0  pulse(0 {vdd} {ref_delay} 87.3p 87.3p 1.9127n 4n)
xref     ref_source  ref  high  0  ref_driver

* Decision window
* Two idle pulses put breakpoints every 20 ps from 40 ps before each reference
* edge at the pin to 100 ps after it, so the sampler gets short steps where it decides
* however quiet the rest of the deck is. Without them the balance point moved
* by 2.2 ps between the detector sweep and the settling run.
vwin_a   win_a  0  pulse(0 1 {window_a} 20.3p 20.3p 20.3p 4n)
vwin_b   win_b  0  pulse(0 1 {window_b} 20.3p 20.3p 20.3p 4n)
rwin_a   win_a  0  1k
rwin_b   win_b  0  1k

* ------------------------------------------------------------------------------
* Phase-domain DCO at fixed codes
* ------------------------------------------------------------------------------
* f_base is raised by the sweep frequency, so fb gains on ref every cycle and
* the phase error sweeps through the detector's balance point.
xdco
+ {fine_nets}
+ dither pd_q pd_qb fb fb_b clk500 vdd 0  dco_phase
+ {dco_params}
{controls}

* ------------------------------------------------------------------------------
* Detector and the loads of the settling deck
* ------------------------------------------------------------------------------
xdetect  ref fb fb_b pd_q pd_qb dec vdd 0  bbpd

cw_pd_q     pd_q    0  8f  $ wire estimate, 50 um detector to core
cw_pd_qb    pd_qb   0  8f  $ wire estimate, 50 um detector to core
cw_fb       fb      0  8f  $ wire estimate, 50 um to detector and logic
cw_fb_b     fb_b    0  8f  $ wire estimate, 50 um to detector
cw_clk500   clk500  0  5f  $ wire estimate, 30 um to modulator
cw_ref      ref     0  8f  $ wire estimate, 50 um from the reference input
cfb_logic   fb      0  3f  $ flop input and 20 um of wire
cdec_logic  dec     0  3f  $ flop input and 20 um of wire
cclk_mod    clk500  0  4f  $ modulator clock input, estimate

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
* Run
* ------------------------------------------------------------------------------
.options method=trap reltol={reltol}
.save v(ref) v(fb) v(fb_b) v(pd_q) v(xdco.x)
.tran 1p {stop} 0 {maxstep}

.control
set wr_singlescale
set wr_vecnames
run
rusage totcputime
wrdata {wave} v(ref) v(fb) v(fb_b) v(pd_q) v(xdco.x)
.endc

.end
