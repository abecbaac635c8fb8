* ==============================================================================
* arrival.sp  Fine word and dither from the 500 MHz edge to the units
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The bench's own drivers run from vaux so that vdd carries the blocks alone.
vddd     vdd    0  {vdd}
vaux     vaux   0  {vdd}

* ------------------------------------------------------------------------------
* Divided clocks
* ------------------------------------------------------------------------------
* A 2 GHz clock through a kit inverter stands for the converter, and the three
* TSPC stages follow as in the top.
vclk     clk_src 0  PULSE({vdd} 0 {clock_delay} {edge} {edge} {clock_low} {clock_period})
xclk     clk2g  clk_src vaux 0  sg13g2_inv_4
xdiv1g   clk2g  clk1g  clk1g_b  vdd 0  div_tspc
xdiv500  clk1g  clk500 clk500_b vdd 0  div_tspc
xbuf250  clk500 clk500_d vdd 0  clk_buf
xdiv250  clk500_d fb     fb_b     vdd 0  div_tspc
.ic v(xdiv1g.s3)=0 v(xdiv500.s3)=0 v(xdiv250.s3)=0

* ------------------------------------------------------------------------------
* Loads of the divided clocks, as in the top
* ------------------------------------------------------------------------------
* The detector is held still, so only its inputs load fb and fb_b.
xdetect  ref_idle fb fb_b pd_q_idle pd_qb_idle dec vdd 0  bbpd
r_ref    ref_idle 0  1k
cfb_logic    fb      0  3f   $ flop input and 20 um of wire in the logic
cw_clk2g     clk2g   0  3f   $ wire estimate, 20 um
cw_clk1g     clk1g   0  1f   $ wire estimate, abutted stages
cw_fb        fb      0  8f   $ wire estimate, 50 um to detector and logic
cw_fb_b      fb_b    0  8f   $ wire estimate, 50 um to detector
cw_fb_fine   fb      0  3f   $ wire estimate, 20 um stub to the fine array's retiming clock
cw_fb_b_fine fb_b    0  3f   $ wire estimate, 20 um stub to the fine array's retiming clock
cw_clk500    clk500  0  5f   $ wire estimate, 30 um to modulator
cw_dither    dither  0  5f   $ wire estimate, 30 um to array

* ------------------------------------------------------------------------------
* Modulator
* ------------------------------------------------------------------------------
* A fraction of one half makes the dither toggle at every clock edge once the
* word is loaded, so each edge gives one rise or one fall.
vrst     rst_src  0  PWL({reset_pwl})
xrst     sdm_rst_b rst_src vaux 0  sg13g2_buf_1
vload    load_src 0  PWL({load_pwl})
xload    load   load_src vaux 0  sg13g2_buf_1
rfrac7   frac7  vaux 1k  $ flop output held high
rfrac6   frac6  0    1k  $ flop output held low
rfrac5   frac5  0    1k
rfrac4   frac4  0    1k
rfrac3   frac3  0    1k
rfrac2   frac2  0    1k
rfrac1   frac1  0    1k
rfrac0   frac0  0    1k
xmod     clk500 load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 sdm_rst_b dither vdd 0  sdm1

* ------------------------------------------------------------------------------
* Fine array on an 8 GHz tank
* ------------------------------------------------------------------------------
* Each side swings 0.49 V about vdd/2, the tank's swing at tt, behind 20 ohm.
vtank_p  tsrc_p 0  SIN({vdd/2} 0.49 8e9 0 0 0)
vtank_n  tsrc_n 0  SIN({vdd/2} 0.49 8e9 0 0 180)
rtank_p  tsrc_p tank_p 20
rtank_n  tsrc_n tank_n 20
xfine    tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51
+ fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38
+ fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25
+ fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither fb fb_b vdd 0  varactor_array

* ------------------------------------------------------------------------------
* Fine word from the logic
* ------------------------------------------------------------------------------
* Each bit is a level source behind the 2 kohm of a drive-1 flop output and
* the route from the logic.
{fine_drivers}

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {max_step}
wrdata {wave} {vectors}
rusage time
.endc
