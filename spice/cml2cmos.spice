* ==============================================================================
* cml2cmos.spice  CML to rail-to-rail CMOS converter, 2 GHz
* ==============================================================================

.subckt cml2cmos in_p in_n out vdd vss

* ------------------------------------------------------------------------------
* Input amplifiers
* ------------------------------------------------------------------------------
* Two mirror-loaded pairs of opposite sense compare in_p with in_n, so the
* slow RC rise of each CML side never sets a threshold crossing. Their
* residual asymmetries are equal and opposite and cancel at the latch below.

xnpa    da     in_p   sa     vss    sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ small gate load on the second div_cml
xnna    oa     in_n   sa     vss    sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xnpa
xpda    da     da     vdd    vdd    sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ mirror pole well above 2 GHz, oa reaches both rails
xpma    oa     da     vdd    vdd    sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ as xpda
xrta    sa     vss    vss    rsil w=0.5u l=40u               $ 570 ohm tail, 0.1 to 0.2 mA from the CML common mode

xnpb    db     in_n   sb     vss    sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xnpa
xnnb    ob     in_p   sb     vss    sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xnpa
xpdb    db     db     vdd    vdd    sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ as xpda
xpmb    ob     db     vdd    vdd    sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ as xpda
xrtb    sb     vss    vss    rsil w=0.5u l=40u               $ as xrta

* ------------------------------------------------------------------------------
* Inverters and crossing latch
* ------------------------------------------------------------------------------

xn2p    cp     oa     vss    vss    sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ ratio centres the trip on the amplifier output swing
xp2p    cp     oa     vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xn2p
xn2n    cn     ob     vss    vss    sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ as xn2p
xp2n    cn     ob     vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xn2p

xn4p    ep     cp     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ drives the latch and the output stage
xp4p    ep     cp     vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xn4p
xn4n    en     cn     vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as xn4p
xp4n    en     cn     vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xn4p

xnlp    ep     en     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ half strength, pulls ep and en to one crossing without holding them
xplp    ep     en     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as xnlp
xnln    en     ep     vss    vss    sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u   $ as xnlp
xpln    en     ep     vdd    vdd    sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as xnlp

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

xnout   out    en     vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 33 ps edges (20 to 80 percent) at tt into the first div_tspc clock
xpout   out    en     vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ as xnout
xndum   dummy  ep     vss    vss    sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ dummy output stage, loads ep as out loads en
xpdum   dummy  ep     vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ as xndum

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwinp   in_p   vss    1.5f                                  $ wire estimate, 10 um to two pair gates
cwinn   in_n   vss    1.5f                                  $ wire estimate
cwda    da     vss    0.5f                                  $ wire estimate
cwdb    db     vss    0.5f                                  $ wire estimate
cwoa    oa     vss    0.5f                                  $ wire estimate
cwob    ob     vss    0.5f                                  $ wire estimate
cwsa    sa     vss    0.5f                                  $ wire estimate
cwsb    sb     vss    0.5f                                  $ wire estimate
cwcp    cp     vss    0.5f                                  $ wire estimate
cwcn    cn     vss    0.5f                                  $ wire estimate
cwep    ep     vss    1f                                    $ wire estimate, latch and output stage
cwen    en     vss    1f                                    $ wire estimate
cwout   out    vss    1.5f                                  $ wire estimate, 10 um to the pin
cwdum   dummy  vss    0.5f                                  $ wire estimate

.ends cml2cmos
