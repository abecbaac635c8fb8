* ==============================================================================
* sdm1.sp  Modulator testbench body, four words with worst-case frac timing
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
Xclk  clk   clk_src  vaux 0 sg13g2_inv_1
Vld   load_src 0 PWL({load_pwl})
Xld   load  load_src vaux 0 sg13g2_buf_1
Vrst  rst_src  0 PWL({reset_pwl})
Xrst  rst_b rst_src  vaux 0 sg13g2_buf_1
{frac_drivers}

* ------------------------------------------------------------------------------
* Modulator and its load
* ------------------------------------------------------------------------------
Xdut  clk load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 rst_b dither vdut 0 sdm1
Cwk   clk 0 5f      $ wire estimate, 30 um from the divider

* The 250 MHz divider shares clk with the modulator in the top.
Xbuf  clk clkd vaux 0 clk_buf
Xdiv  clkd fb fb_b vaux 0 div_tspc
Cwf   fb 0 5f       $ wire estimate
Cwfb  fb_b 0 5f     $ wire estimate
.nodeset v(xdiv.s3)=0

* Dither path of the varactor array, its two delay stages, driver and unit,
* with the tank at the supply.
Xd1n  dly1   dither 0 0 sg13_lv_nmos w=0.3u l=0.47u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xd1p  dly1   dither vaux vaux sg13_lv_pmos w=0.7u l=0.47u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xd2n  dly2   dly1 0 0 sg13_lv_nmos w=0.2u l=0.47u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u
Xd2p  dly2   dly1 vaux vaux sg13_lv_pmos w=0.5u l=0.47u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
Cw1   dly1   0 0.3f  $ wire estimate, as in the array
Cw2   dly2   0 0.3f  $ wire estimate, as in the array
Xdn   vdrive dly2 0 0 sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
Xdp   vdrive dly2 vaux vaux sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u
Xvp   vdrive vaux vdrive vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Xvn   vdrive vaux vdrive vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
Cwd   dither 0 5f   $ wire estimate, route to the varactor array
Cwv   vdrive 0 0.75f $ wire estimate, driver to varactors

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {data} v(clk) v(load) v(rst_b) v(dither) v(vdrive) {probes} i(vdut)
rusage time
.endc
