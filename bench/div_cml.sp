* ==============================================================================
* div_cml.sp  Both CML dividers from a tank-level sine
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
* Each divider has its own supply source so that its power can be read alone.

vdda     vdda   0  {vdd}
vdiv1    vdiv1  0  {vdd}
vdiv2    vdiv2  0  {vdd}
vddd     vdd    0  {vdd}
xbias    vdda ibias_dco ibias_div ibias_buf vdda 0  bias_cgm

* ------------------------------------------------------------------------------
* Tank-level source
* ------------------------------------------------------------------------------
* 0.5 V peak on each side about vdda/2, behind 200 ohm on each side.

vtank_p  src_p  0  sin({vdd/2} 0.5 {frequency} 0 0 0)
vtank_n  src_n  0  sin({vdd/2} 0.5 {frequency} 0 0 180)
rtank_p  src_p  tank_p  200
rtank_n  src_n  tank_n  200

* ------------------------------------------------------------------------------
* Dividers and their loads
* ------------------------------------------------------------------------------

xdiv4g   tank_p tank_n div4_p div4_n ibias_div vdiv1 0  div_cml
xdiv2g   div4_p div4_n div2_p div2_n ibias_div vdiv2 0  div_cml
xconvert div2_p div2_n clk2g vdd 0  cml2cmos
cclk2g   clk2g  0  20f  $ clock pin of the first div_tspc and its wire

cw_tank_p   tank_p  0  3f  $ wire estimate, 20 um to buffer and divider
cw_tank_n   tank_n  0  3f  $ wire estimate, 20 um to buffer and divider
cw_div4_p   div4_p  0  3f  $ wire estimate, 20 um
cw_div4_n   div4_n  0  3f  $ wire estimate, 20 um
cw_div2_p   div2_p  0  3f  $ wire estimate, 20 um
cw_div2_n   div2_n  0  3f  $ wire estimate, 20 um

* A balanced latch stays balanced in a noiseless run, so a 100 ps pull on one
* output of each divider starts them.
ikick4   div4_n 0  pulse(0 0.3m 20p 20p 20p 100p 1)
ikick2   div2_n 0  pulse(0 0.3m 20p 20p 20p 100p 1)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.options method=trap
.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} 0 {step}
linearize v(tank_p) v(tank_n) v(div4_p) v(div4_n) v(div2_p) v(div2_n) i(vdiv1) i(vdiv2)
wrdata {wave} v(tank_p) v(tank_n) v(div4_p) v(div4_n) v(div2_p) v(div2_n) i(vdiv1) i(vdiv2)
.endc
