* ==============================================================================
* sdm1.sp  Modulator testbench body, two fractions with worst-case frac timing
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
* Clock, load, reset and fraction drivers
* ------------------------------------------------------------------------------
Vclk  clk_src  0 PULSE({vdd} 0 {clock_delay} {edge} {edge} {clock_low} {clock_period})
Xclk  clk   clk_src  vaux 0 sg13g2_inv_2
Vld   load_src 0 PWL({load_pwl})
Xld   load  load_src vaux 0 sg13g2_buf_1
Vrst  rst_src  0 PWL({reset_pwl})
Xrst  rst_b rst_src  vaux 0 sg13g2_buf_1
{frac_drivers}

* ------------------------------------------------------------------------------
* Modulator and its load
* ------------------------------------------------------------------------------
Xdut  clk load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 rst_b dither vdut 0 sdm1
Xvd   vdrive dither vaux 0 sg13g2_inv_1
Cwd   dither 0 2f   $ wire estimate, route to the varactor array

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {data} v(clk) v(load) v(rst_b) v(dither) {probes} i(vdut)
rusage time
.endc
