* ==============================================================================
* div_cml_ac.sp  Input admittance of the first divider on the tank
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

vdda     vdda   0  {vdd}
vddd     vdd    0  {vdd}
xbias    vdda ibias_dco ibias_div ibias_buf vdda 0  bias_cgm

* ------------------------------------------------------------------------------
* Differential drive at the tank common mode
* ------------------------------------------------------------------------------
* Each side is driven straight, so i(vtank_p) is the current the tank supplies
* on that side while the other side moves in antiphase.

vtank_p  tank_p  0  dc {vdd/2} ac 1
vtank_n  tank_n  0  dc {vdd/2} ac 1 180

* ------------------------------------------------------------------------------
* Dividers and their loads, as in the transient deck
* ------------------------------------------------------------------------------

xdiv4g   tank_p tank_n div4_p div4_n ibias_div vdda 0  div_cml
xdiv2g   div4_p div4_n div2_p div2_n ibias_div vdda 0  div_cml
xconvert div2_p div2_n clk2g vdd 0  cml2cmos
cclk2g   clk2g  0  20f  $ clock pin of the first div_tspc and its wire

cw_div4_p   div4_p  0  3f  $ wire estimate, 20 um
cw_div4_n   div4_n  0  3f  $ wire estimate, 20 um
cw_div2_p   div2_p  0  3f  $ wire estimate, 20 um
cw_div2_n   div2_n  0  3f  $ wire estimate, 20 um

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames
ac lin 3 7e9 9e9
let y_real = -real(i(vtank_p))
let y_imag = -imag(i(vtank_p))
wrdata {wave} y_real y_imag
.endc
