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
