loop_dco: phase-domain DCO and dividers with fixed inputs
* ==============================================================================
* loop_dco.sp  Phase-domain DCO frequency and step check
* ==============================================================================

.include ../spice/behavioural/dco_phase.spice
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.param vdd=1.2

* ------------------------------------------------------------------------------
* Fixed inputs
* ------------------------------------------------------------------------------
* Fine word 40 with pd_q low, pd_q high from 400 ns, fine word 41 from 800 ns,
* the modulator's bit high from 1200 ns.
Vdd     vdd   0   {vdd}
Vlow    low   0   0
Vstep   step  0   pwl(0 0  800n 0  800.05n {vdd})
Vpd     pd    0   pwl(0 0  400n 0  400.05n {vdd})
Vdith   dith  0   pwl(0 0  1200n 0  1200.05n {vdd})
Bpdb    pdb   0   V = {vdd} - v(pd)
Rstep   step  fine40  1k
Rpd     pd    pd_q    1k
Rpdb    pdb   pd_qb   1k
Rdith   dith  dither  1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xdco
+ low low low low low low low low low low low low low low low low
+ low low low low low low low fine40 vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ dither pd_q pd_qb fb fb_b clk500 vdd 0 dco_phase
+ f_base=7.76e9  unit_hz=7.5e6  unit_curve_hz=50e3  dither_ratio=0.9  pstep_hz=150e3
+ f_nominal=8e9  delay_fb=2n    delay_500=1.9n   edge=25p         phase0=0.04
+ skew_fb_b=7p   edge_fb_b=20p

* Detector and modulator inputs
Cfb     fb     0  3f
Cfb_b   fb_b   0  3f
C500    clk500 0  3f

.control
set wr_singlescale
set wr_vecnames
tran 10p 1600n 0 10p
wrdata loop_dco.txt v(fb) v(fb_b) v(clk500) v(xdco.x)
.endc

.end
