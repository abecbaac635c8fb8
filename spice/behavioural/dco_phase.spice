* ==============================================================================
* dco_phase.spice  Phase-domain DCO and divider chain
* ==============================================================================

.subckt dco_phase
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48
+ fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither pd_q pd_qb fb fb_b clk500 vdd vss
+ f_base=7.76e9    unit_hz=7.5e6   unit_curve_hz=0  dither_ratio=1   pstep_hz=150e3
+ f_nominal=8e9    delay_fb=400p   delay_500=300p   edge=25p         phase0=0
+ skew_fb_b=0      edge_fb_b=25p
+ r_out=2.5k       c_out=2f        c_fine=2.8f      c_drive=70f      t_start=0

* ------------------------------------------------------------------------------
* Input loads
* ------------------------------------------------------------------------------
Cfine63  fine63  vss {c_fine} $ driver inverter of the unit, .ac at either rail
Cfine62  fine62  vss {c_fine}
Cfine61  fine61  vss {c_fine}
Cfine60  fine60  vss {c_fine}
Cfine59  fine59  vss {c_fine}
Cfine58  fine58  vss {c_fine}
Cfine57  fine57  vss {c_fine}
Cfine56  fine56  vss {c_fine}
Cfine55  fine55  vss {c_fine}
Cfine54  fine54  vss {c_fine}
Cfine53  fine53  vss {c_fine}
Cfine52  fine52  vss {c_fine}
Cfine51  fine51  vss {c_fine}
Cfine50  fine50  vss {c_fine}
Cfine49  fine49  vss {c_fine}
Cfine48  fine48  vss {c_fine}
Cfine47  fine47  vss {c_fine}
Cfine46  fine46  vss {c_fine}
Cfine45  fine45  vss {c_fine}
Cfine44  fine44  vss {c_fine}
Cfine43  fine43  vss {c_fine}
Cfine42  fine42  vss {c_fine}
Cfine41  fine41  vss {c_fine}
Cfine40  fine40  vss {c_fine}
Cfine39  fine39  vss {c_fine}
Cfine38  fine38  vss {c_fine}
Cfine37  fine37  vss {c_fine}
Cfine36  fine36  vss {c_fine}
Cfine35  fine35  vss {c_fine}
Cfine34  fine34  vss {c_fine}
Cfine33  fine33  vss {c_fine}
Cfine32  fine32  vss {c_fine}
Cfine31  fine31  vss {c_fine}
Cfine30  fine30  vss {c_fine}
Cfine29  fine29  vss {c_fine}
Cfine28  fine28  vss {c_fine}
Cfine27  fine27  vss {c_fine}
Cfine26  fine26  vss {c_fine}
Cfine25  fine25  vss {c_fine}
Cfine24  fine24  vss {c_fine}
Cfine23  fine23  vss {c_fine}
Cfine22  fine22  vss {c_fine}
Cfine21  fine21  vss {c_fine}
Cfine20  fine20  vss {c_fine}
Cfine19  fine19  vss {c_fine}
Cfine18  fine18  vss {c_fine}
Cfine17  fine17  vss {c_fine}
Cfine16  fine16  vss {c_fine}
Cfine15  fine15  vss {c_fine}
Cfine14  fine14  vss {c_fine}
Cfine13  fine13  vss {c_fine}
Cfine12  fine12  vss {c_fine}
Cfine11  fine11  vss {c_fine}
Cfine10  fine10  vss {c_fine}
Cfine9   fine9   vss {c_fine}
Cfine8   fine8   vss {c_fine}
Cfine7   fine7   vss {c_fine}
Cfine6   fine6   vss {c_fine}
Cfine5   fine5   vss {c_fine}
Cfine4   fine4   vss {c_fine}
Cfine3   fine3   vss {c_fine}
Cfine2   fine2   vss {c_fine}
Cfine1   fine1   vss {c_fine}
Cfine0   fine0   vss {c_fine}

* Proportional drivers of dco_core
* The detector's latch sees the same kit inverters as in dco_core, the strong
* one on pd_qb and its dummy on pd_q. The model's step follows the drive net,
* so it also carries the drivers' delay.
xdrv_in   pd_x     pd_qb  vdd  vss  sg13g2_inv_4   $ as in dco_core
xdrv      drive    pd_x   vdd  vss  sg13g2_inv_16  $ as in dco_core
xdrv_dum  pd_y     pd_q   vdd  vss  sg13g2_inv_4   $ keeps the latch balanced
Cw_pd_q   pd_q     vss    1f
Cw_pd_qb  pd_qb    vss    1f
Cw_pd_x   pd_x     vss    1f
Cw_pd_y   pd_y     vss    0.5f
Cdrive    drive    vss    {c_drive}  $ 22 fF of wire, gate junctions of ten halves, gates at kp 3, estimate

* ------------------------------------------------------------------------------
* Excess phase
* ------------------------------------------------------------------------------
* x integrates f - f_nominal in DCO cycles, so the state stays of order one and
* the large nominal phase is added analytically at the outputs. The source is
* held at zero in the operating point because Rx is the only DC path, and
* until t_start, so that a run can start its loop from an exact phase.
* Every parameter expression is bracketed, because ngspice pastes its text
* into a B-source expression as it stands.
Bphase vss x I = 1e-12*(time > ({t_start}) ? 1 : 0)*(({f_base - f_nominal})
+   + ({unit_hz + unit_curve_hz*1})*v(fine0,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*3})*v(fine1,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*5})*v(fine2,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*7})*v(fine3,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*9})*v(fine4,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*11})*v(fine5,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*13})*v(fine6,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*15})*v(fine7,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*17})*v(fine8,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*19})*v(fine9,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*21})*v(fine10,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*23})*v(fine11,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*25})*v(fine12,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*27})*v(fine13,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*29})*v(fine14,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*31})*v(fine15,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*33})*v(fine16,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*35})*v(fine17,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*37})*v(fine18,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*39})*v(fine19,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*41})*v(fine20,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*43})*v(fine21,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*45})*v(fine22,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*47})*v(fine23,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*49})*v(fine24,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*51})*v(fine25,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*53})*v(fine26,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*55})*v(fine27,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*57})*v(fine28,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*59})*v(fine29,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*61})*v(fine30,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*63})*v(fine31,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*65})*v(fine32,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*67})*v(fine33,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*69})*v(fine34,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*71})*v(fine35,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*73})*v(fine36,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*75})*v(fine37,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*77})*v(fine38,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*79})*v(fine39,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*81})*v(fine40,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*83})*v(fine41,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*85})*v(fine42,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*87})*v(fine43,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*89})*v(fine44,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*91})*v(fine45,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*93})*v(fine46,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*95})*v(fine47,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*97})*v(fine48,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*99})*v(fine49,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*101})*v(fine50,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*103})*v(fine51,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*105})*v(fine52,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*107})*v(fine53,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*109})*v(fine54,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*111})*v(fine55,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*113})*v(fine56,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*115})*v(fine57,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*117})*v(fine58,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*119})*v(fine59,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*121})*v(fine60,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*123})*v(fine61,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*125})*v(fine62,vss)/v(vdd,vss)
+   + ({unit_hz + unit_curve_hz*127})*v(fine63,vss)/v(vdd,vss)
+   + ({dither_ratio})*(({unit_hz}) + ({unit_curve_hz})*(2*v(count,vss) + 1))*v(dither,vss)/v(vdd,vss)
+   + ({pstep_hz})*(0.5 - v(drive,vss)/v(vdd,vss)))
Cx        x         vss       1p
Rx        x         vss       1e12

* Carry
* The modulator's bit drives the unit just above the count, so its step is the
* fitted ratio times that unit's own step, read from the count of fine bits set.
Bcount    count     vss V = (v(fine0,vss)
+   + v(fine1,vss) + v(fine2,vss) + v(fine3,vss) + v(fine4,vss) + v(fine5,vss) + v(fine6,vss) + v(fine7,vss) + v(fine8,vss)
+   + v(fine9,vss) + v(fine10,vss) + v(fine11,vss) + v(fine12,vss) + v(fine13,vss) + v(fine14,vss) + v(fine15,vss) + v(fine16,vss)
+   + v(fine17,vss) + v(fine18,vss) + v(fine19,vss) + v(fine20,vss) + v(fine21,vss) + v(fine22,vss) + v(fine23,vss) + v(fine24,vss)
+   + v(fine25,vss) + v(fine26,vss) + v(fine27,vss) + v(fine28,vss) + v(fine29,vss) + v(fine30,vss) + v(fine31,vss) + v(fine32,vss)
+   + v(fine33,vss) + v(fine34,vss) + v(fine35,vss) + v(fine36,vss) + v(fine37,vss) + v(fine38,vss) + v(fine39,vss) + v(fine40,vss)
+   + v(fine41,vss) + v(fine42,vss) + v(fine43,vss) + v(fine44,vss) + v(fine45,vss) + v(fine46,vss) + v(fine47,vss) + v(fine48,vss)
+   + v(fine49,vss) + v(fine50,vss) + v(fine51,vss) + v(fine52,vss) + v(fine53,vss) + v(fine54,vss) + v(fine55,vss) + v(fine56,vss)
+   + v(fine57,vss) + v(fine58,vss) + v(fine59,vss) + v(fine60,vss) + v(fine61,vss) + v(fine62,vss) + v(fine63,vss))/v(vdd,vss)

* ------------------------------------------------------------------------------
* Chain delay
* ------------------------------------------------------------------------------
* Each output reads x one chain delay late through a matched lossless line, so
* a frequency step reaches fb after delay_fb, as it does through the dividers.
Bxdrive   x_drive   vss V = 2*v(x,vss)
Rfb_in    x_drive   x_fb_in   1
Tfb       x_fb_in   vss  x_fb   vss  Z0=1 TD={delay_fb}
Rfb_end   x_fb      vss       1
R500_in   x_drive   x_500_in  1
T500      x_500_in  vss  x_500  vss  Z0=1 TD={delay_500}
R500_end  x_500     vss       1

* ------------------------------------------------------------------------------
* Divided edges
* ------------------------------------------------------------------------------
* fb rises where the divided phase crosses a whole number of reference cycles.
* The tanh gain sets the source edge (10 to 90 %) to the edge parameter. fb_b
* falls skew_fb_b later with its own edge, as the last TSPC stage's outputs do,
* because the detector samples the difference of the two.
Bfb     fb_src     vss V = v(vdd,vss)/2*(1 + tanh(({0.3497*32/(f_nominal*edge)})*sin(({2*pi/32})*(({f_nominal})*(time - ({delay_fb})) + v(x_fb,vss) + ({phase0})))))
Bfb_b   fb_b_src   vss V = v(vdd,vss)/2*(1 - tanh(({0.3497*32/(f_nominal*edge_fb_b)})*sin(({2*pi/32})*(({f_nominal})*(time - ({delay_fb + skew_fb_b})) + v(x_fb,vss) + ({phase0})))))
B500    clk500_src vss V = v(vdd,vss)/2*(1 + tanh(({0.3497*16/(f_nominal*edge)})*sin(({2*pi/16})*(({f_nominal})*(time - ({delay_500})) + v(x_500,vss) + ({phase0})))))

* Output stage of the last TSPC divider
Rfb     fb_src     fb     {r_out}
Rfb_b   fb_b_src   fb_b   {r_out}
R500    clk500_src clk500 {r_out}
Cfb     fb         vss    {c_out}
Cfb_b   fb_b       vss    {c_out}
C500    clk500     vss    {c_out}

.ends dco_phase
