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

* Dither path of the varactor array at a count of 32: its four stages into d,
* the AOI of unit 32, which follows the dither with held31 high and held32 low,
* and its varactor pair, with the tank at the supply. The other 63 AOIs load d
* as two groups in their static states, 32 below the count and 31 above it.
xdly1_n       dly1       dither 0         0    sg13_lv_nmos w=0.3u l=0.47u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as in varactor_array
xdly1_p       dly1       dither vaux      vaux sg13_lv_pmos w=0.7u l=0.47u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ as in varactor_array
xdly2_n       dly2       dly1   0         0    sg13_lv_nmos w=0.27u l=0.25u ng=1 as=0.092p ad=0.092p ps=1.22u pd=1.22u $ as in varactor_array
xdly2_p       dly2       dly1   vaux      vaux sg13_lv_pmos w=0.56u l=0.25u ng=1 as=0.190p ad=0.190p ps=1.80u pd=1.80u $ as in varactor_array
xdbuf_n       dbuf       dly2   0         0    sg13_lv_nmos w=0.82u l=0.13u ng=1 as=0.279p ad=0.279p ps=2.32u pd=2.32u $ as in varactor_array
xdbuf_p       dbuf       dly2   vaux      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xddrv_n       d          dbuf   0         0    sg13_lv_nmos w=4.0u l=0.13u ng=1 as=1.360p ad=1.360p ps=8.68u pd=8.68u $ as in varactor_array
xddrv_p       d          dbuf   vaux      vaux sg13_lv_pmos w=11.9u l=0.13u ng=1 as=4.046p ad=4.046p ps=24.48u pd=24.48u $ as in varactor_array
xdrvn_32      ctl32      0      0         0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ as in varactor_array, held32 low
xcarn_32      ctl32      vaux   xn32      0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ as in varactor_array, held31 high
xditn_32      xn32       d      0         0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ as in varactor_array
xdrvp_32      ctl32      0      xp32      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xcarp_32      xp32       vaux   vaux      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xditp_32      xp32       d      vaux      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u $ as in varactor_array
xvarp_32      ctl32      vaux   ctl32     vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as in varactor_array, gate at the supply
xvarn_32      ctl32      vaux   ctl32     vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ as xvarp_32
xdrvn_below   ctl_below  vaux   0         0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u m=32 $ units 0 to 31, held high, unit 0's NOR2 counted as an AOI
xcarn_below   ctl_below  vaux   xn_below  0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=32 $ as xdrvn_below
xditn_below   xn_below   d      0         0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=32 $ as xdrvn_below
xdrvp_below   ctl_below  vaux   xp_below  vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=32 $ as xdrvn_below
xcarp_below   xp_below   vaux   vaux      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=32 $ as xdrvn_below
xditp_below   xp_below   d      vaux      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=32 $ as xdrvn_below
xvarp_below   ctl_below  vaux   ctl_below vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=32 $ as xdrvn_below
xvarn_below   ctl_below  vaux   ctl_below vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=32 $ as xdrvn_below
xdrvn_above   ctl_above  0      0         0    sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u m=31 $ units 33 to 63, held low
xcarn_above   ctl_above  0      xn_above  0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=31 $ as xdrvn_above
xditn_above   xn_above   d      0         0    sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u m=31 $ as xdrvn_above
xdrvp_above   ctl_above  0      xp_above  vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=31 $ as xdrvn_above
xcarp_above   xp_above   0      vaux      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=31 $ as xdrvn_above
xditp_above   xp_above   d      vaux      vaux sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.680p ad=0.680p ps=4.68u pd=4.68u m=31 $ as xdrvn_above
xvarp_above   ctl_above  vaux   ctl_above vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=31 $ as xdrvn_above
xvarn_above   ctl_above  vaux   ctl_above vaux sg13_lv_pmos w=1.6u l=0.2u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u m=31 $ as xdrvn_above
cw_dly1       dly1       0  0.3f   $ wire estimate, as in varactor_array
cw_dly2       dly2       0  0.3f   $ wire estimate, as in varactor_array
cw_dbuf       dbuf       0  0.3f   $ wire estimate, as in varactor_array
cw_d          d          0  25f    $ wire estimate, as in varactor_array
cw_ctl32      ctl32      0  0.75f  $ wire estimate, as in varactor_array
cw_ctl_below  ctl_below  0  24f    $ 32 of the array's 0.75 fF
cw_ctl_above  ctl_above  0  23.25f $ 31 of the array's 0.75 fF
Cwd   dither 0 5f   $ wire estimate, route to the varactor array

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {data} v(clk) v(load) v(rst_b) v(dither) v(ctl32) {probes} i(vdut)
rusage time
.endc
