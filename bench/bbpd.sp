* ==============================================================================
* bbpd.sp  Detector testbench body, offsets stepped cycle by cycle
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The small series resistors keep the supply current from stalling the time
* step at the stimulus breakpoints.
Vdut  vdut_src 0 {vdd}
Rdut  vdut_src vdut 0.2
Vaux  vaux_src 0 {vdd}
Raux  vaux_src vaux 0.2

* ------------------------------------------------------------------------------
* Reference buffer and divider outputs
* ------------------------------------------------------------------------------
Vref  ref_src  0 PWL({ref_pwl})
Vfb   fb_src   0 PWL({fb_pwl})
Vfbb  fbb_src  0 PWL({fbb_pwl})
Xr1   ref_mid  ref_src vaux 0 sg13g2_inv_1
Xr2   ref      ref_mid vaux 0 sg13g2_inv_2
Xf1   fb_mid   fb_src  vaux 0 sg13g2_inv_1
Xf2   fb       fb_mid  vaux 0 sg13g2_inv_2
Xb1   fbb_mid  fbb_src vaux 0 sg13g2_inv_1
Xb2   fb_b     fbb_mid vaux 0 sg13g2_inv_2

* ------------------------------------------------------------------------------
* Detector
* ------------------------------------------------------------------------------
Xdut  ref fb fb_b q qb dec vdut 0 bbpd

* ------------------------------------------------------------------------------
* Proportional-path load on q and qb
* ------------------------------------------------------------------------------
* Ten gate inputs stand in for the proportional pairs' drivers.
Xla1  la1 q  vaux vaux 0 sg13g2_and2_1
Xla2  la2 q  vaux vaux 0 sg13g2_and2_1
Xla3  la3 q  vaux vaux 0 sg13g2_and2_1
Xla4  la4 q  vaux vaux 0 sg13g2_and2_1
Xla5  la5 q  vaux vaux 0 sg13g2_and2_1
Xlo1  lo1 qb 0    vaux 0 sg13g2_or2_1
Xlo2  lo2 qb 0    vaux 0 sg13g2_or2_1
Xlo3  lo3 qb 0    vaux 0 sg13g2_or2_1
Xlo4  lo4 qb 0    vaux 0 sg13g2_or2_1
Xlo5  lo5 qb 0    vaux 0 sg13g2_or2_1
Cwq   q   0 5f   $ wire estimate, route into the DCO core
Cwqb  qb  0 5f   $ wire estimate, route into the DCO core
Cwd   dec 0 3f   $ wire estimate, route to the logic

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop}
wrdata {data} v(ref) v(fb) v(fb_b) v(q) v(qb) v(dec) v(xdut.op) v(xdut.on) v(xdut.fbd) v(xdut.fbbd) v(xdut.tail) i(vdut)
rusage time
.endc
