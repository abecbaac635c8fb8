* ==============================================================================
* sdm1.spice  First-order dither modulator in TSPC and mirror-adder logic
* ==============================================================================

* ------------------------------------------------------------------------------
* TSPC flop, qb forced high by reset (11 devices)
* ------------------------------------------------------------------------------
* qb is dynamic while ck is low and drives gates only. The third stage is kept
* weaker than the second, so s2 discharges before qb can dip when a high qb
* stays high.

.subckt sdm1_flop_rh d ck rst_b qb vdd vss
xp1     m1     d      vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ two in series against xn1
xp2     s1     ck     m1     vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xp1
xn1     s1     d      vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ light load on d
xp3     s2     ck     vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ precharge within the low half cycle
xn2     s2     s1     m2     vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ s2 falls ahead of the third stage
xn3     m2     ck     vss    vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ as xn2
xp4     qb     s2     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ drives up to eight adder gates
xn4     qb     ck     m3     vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ three in series, slower than xn2 and xn3
xn5     m3     s2     m4     vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ as xn4
xn6     m4     rst_b  vss    vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ opens the pull-down in reset
xp6     qb     rst_b  vdd    vdd    sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ holds qb high in reset, static load only
cw1     s1     vss    0.3f                                                                                             $ wire estimate
cw2     s2     vss    0.3f                                                                                             $ wire estimate
.ends sdm1_flop_rh

* ------------------------------------------------------------------------------
* Dither flop, qb forced high by reset (11 devices)
* ------------------------------------------------------------------------------
* dither rises one stage after ck (the three-device pull-down on qb) and falls
* two stages after it (s2, then xp4). The pull-down is made weaker than in
* sdm1_flop_rh, so that dither crosses mid-supply at the same delay after the
* clock edge whichever way it moves. The weaker pull-down also shortens the dip
* on qb at an edge where dither stays low.

.subckt sdm1_flop_out d ck rst_b qb vdd vss
xp1     m1     d      vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as in sdm1_flop_rh
xp2     s1     ck     m1     vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xp1
xn1     s1     d      vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ light load on c8
xp3     s2     ck     vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ precharge within the low half cycle
xn2     s2     s1     m2     vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ first stage of the falling path
xn3     m2     ck     vss    vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ as xn2
xp4     qb     s2     vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ second stage of the falling path
xn4     qb     ck     m3     vss    sg13_lv_nmos w=0.72u  l=0.13u ng=1 m=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u    $ rising path, sets the edge balance, 1.3 ps per 10 nm at tt, sized with the array's dither path as load
xn5     m3     s2     m4     vss    sg13_lv_nmos w=0.72u  l=0.13u ng=1 m=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u    $ as xn4
xn6     m4     rst_b  vss    vss    sg13_lv_nmos w=0.72u  l=0.13u ng=1 m=1 ad=0.2448p as=0.2448p pd=2.12u ps=2.12u    $ as xn4, opens the pull-down in reset
xp6     qb     rst_b  vdd    vdd    sg13_lv_pmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ holds qb high in reset, static load only
cw1     s1     vss    0.3f                                                                                             $ wire estimate
cw2     s2     vss    0.3f                                                                                             $ wire estimate
.ends sdm1_flop_out

* ------------------------------------------------------------------------------
* TSPC flop, qb forced low by reset (11 devices)
* ------------------------------------------------------------------------------

.subckt sdm1_flop_rl d ck rst qb vdd vss
xp1     m1     d      vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ two in series against xn1
xp2     s1     ck     m1     vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xp1
xn1     s1     d      vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ light load on d
xp3     s2     ck     vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ precharge within the low half cycle
xn2     s2     s1     m2     vss    sg13_lv_nmos w=1.4u  l=0.13u ng=1 m=1 ad=0.476p as=0.476p pd=3.48u  ps=3.48u       $ s2 falls ahead of the third stage
xn3     m2     ck     vss    vss    sg13_lv_nmos w=1.4u  l=0.13u ng=1 m=1 ad=0.476p as=0.476p pd=3.48u  ps=3.48u       $ as xn2
xp6     m3     rst    vdd    vdd    sg13_lv_pmos w=2.4u  l=0.13u ng=1 m=1 ad=0.816p as=0.816p pd=5.48u  ps=5.48u       $ opens the pull-up in reset
xp4     qb     s2     m3     vdd    sg13_lv_pmos w=2.4u  l=0.13u ng=1 m=1 ad=0.816p as=0.816p pd=5.48u  ps=5.48u       $ two in series, drives up to eight adder gates
xn4     qb     ck     m4     vss    sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u  ps=2.28u       $ slower than xn2 and xn3
xn5     m4     s2     vss    vss    sg13_lv_nmos w=0.8u  l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u  ps=2.28u       $ as xn4
xn6     qb     rst    vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ holds qb low in reset, static load only
cw1     s1     vss    0.3f                                                                                             $ wire estimate
cw2     s2     vss    0.3f                                                                                             $ wire estimate
.ends sdm1_flop_rl

* ------------------------------------------------------------------------------
* Input register bit, multiplexer and flop (17 devices)
* ------------------------------------------------------------------------------
* The multiplexer takes frac while en is high and q otherwise, and q is reset
* low, so the register holds its word between loads without a gated clock.

.subckt sdm1_input frac ck en en_b rst_b q qb vdd vss
xnl     d      en     frac   vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ one flop input, light load on en
xpl     d      en_b   frac   vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xnl
xnh     d      en_b   q      vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ as xnl
xph     d      en     q      vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xnl
xff     d      ck     rst_b  qb     vdd    vss    sdm1_flop_rh
xnq     q      qb     vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u       $ four adder gates and the hold gate
xpq     q      qb     vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xnq, low threshold hides a dip on qb
cw1     d      vss    0.3f                                                                                             $ wire estimate
cw2     q      vss    0.5f                                                                                             $ wire estimate, feedback and adder
.ends sdm1_input

* ------------------------------------------------------------------------------
* Mirror adder, inverting, both outputs (24 devices)
* ------------------------------------------------------------------------------
* The carry device sits next to the output in each stack, so the late carry
* sees the shortest path.

.subckt sdm1_adder a b ci con sn vdd vss
xnc1    con    ci     nc1    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ carry chain, two in series
xnc2    nc1    a      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xnc1
xnc3    nc1    b      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xnc1
xnc4    con    a      nc2    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ generate, as xnc1
xnc5    nc2    b      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xnc1
xpc1    con    ci     pc1    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ carry chain, rise matched to xnc1
xpc2    pc1    a      vdd    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ as xpc1
xpc3    pc1    b      vdd    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ as xpc1
xpc4    con    a      pc2    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ kill, as xpc1
xpc5    pc2    b      vdd    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ as xpc1

xns1    sn     con    ns1    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ sum drives one flop input
xns2    ns1    a      vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ as xns1
xns3    ns1    b      vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ as xns1
xns4    ns1    ci     vss    vss    sg13_lv_nmos w=0.3u  l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ as xns1
xns5    sn     ci     ns2    vss    sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ three in series
xns6    ns2    a      ns3    vss    sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xns5
xns7    ns3    b      vss    vss    sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xns5
xps1    sn     con    ps1    vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ sum drives one flop input
xps2    ps1    a      vdd    vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xps1
xps3    ps1    b      vdd    vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xps1
xps4    ps1    ci     vdd    vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xps1
xps5    sn     ci     ps2    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ three in series
xps6    ps2    a      ps3    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xps5
xps7    ps3    b      vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xps5
cw1     con    vss    0.5f                                                                                             $ wire estimate, next bit
cw2     sn     vss    0.3f                                                                                             $ wire estimate
.ends sdm1_adder

* ------------------------------------------------------------------------------
* Mirror adder of bit 7, sum stage doubled (24 devices)
* ------------------------------------------------------------------------------
* Its sum is the last node to settle after a carry from bit 0, and only one
* flop input follows it.

.subckt sdm1_adder_last a b ci con sn vdd vss
xnc1    con    ci     nc1    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ carry chain, two in series
xnc2    nc1    a      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xnc1
xnc3    nc1    b      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xnc1
xnc4    con    a      nc2    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ generate, as xnc1
xnc5    nc2    b      vss    vss    sg13_lv_nmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xnc1
xpc1    con    ci     pc1    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ carry chain, rise matched to xnc1
xpc2    pc1    a      vdd    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ as xpc1
xpc3    pc1    b      vdd    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ as xpc1
xpc4    con    a      pc2    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ kill, as xpc1
xpc5    pc2    b      vdd    vdd    sg13_lv_pmos w=2.0u  l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ as xpc1

xns1    sn     con    ns1    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ doubled, the last sum to settle
xns2    ns1    a      vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xns1
xns3    ns1    b      vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xns1
xns4    ns1    ci     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xns1
xns5    sn     ci     ns2    vss    sg13_lv_nmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ three in series
xns6    ns2    a      ns3    vss    sg13_lv_nmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ as xns5
xns7    ns3    b      vss    vss    sg13_lv_nmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ as xns5
xps1    sn     con    ps1    vdd    sg13_lv_pmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ doubled, the last sum to settle
xps2    ps1    a      vdd    vdd    sg13_lv_pmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ as xps1
xps3    ps1    b      vdd    vdd    sg13_lv_pmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ as xps1
xps4    ps1    ci     vdd    vdd    sg13_lv_pmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ as xps1
xps5    sn     ci     ps2    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ three in series
xps6    ps2    a      ps3    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xps5
xps7    ps3    b      vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xps5
cw1     con    vss    0.5f                                                                                             $ wire estimate, next bit
cw2     sn     vss    0.3f                                                                                             $ wire estimate
.ends sdm1_adder_last

* ------------------------------------------------------------------------------
* Modulator, 442 devices
* ------------------------------------------------------------------------------
* Even bits enter the adder true and odd bits inverted, so the carry changes
* polarity at every bit and no inverter sits in the chain. Each flop takes
* the polarity its own bit needs, and the word is zero in reset.

.subckt sdm1 clk load frac7 frac6 frac5 frac4 frac3 frac2 frac1 frac0 rst_b dither vdd vss

* ------------------------------------------------------------------------------
* Clock buffer, 6 devices
* ------------------------------------------------------------------------------
* The accumulator and dither flops have a branch of their own, so the edge
* that starts the carry is not slowed by the register's clock load. Both
* stages favour the edge that clocks the flops, ck_b falling and ck rising.
xnk1    ck_b   clk    vss    vss    sg13_lv_nmos w=2.4u  l=0.13u ng=1 m=1 ad=0.816p as=0.816p pd=5.48u  ps=5.48u       $ about 6 fF on the divider output, strong fall
xpk1    ck_b   clk    vdd    vdd    sg13_lv_pmos w=1.6u  l=0.13u ng=1 m=1 ad=0.544p as=0.544p pd=3.88u  ps=3.88u       $ as xnk1
xnk2    ck     ck_b   vss    vss    sg13_lv_nmos w=4u    l=0.13u ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u       $ 36 clock gates and the spine, strong rise
xpk2    ck     ck_b   vdd    vdd    sg13_lv_pmos w=12u   l=0.13u ng=1 m=1 ad=4.08p  as=4.08p  pd=24.68u ps=24.68u      $ as xnk2
xnk3    ckr    ck_b   vss    vss    sg13_lv_nmos w=2u    l=0.13u ng=1 m=1 ad=0.68p  as=0.68p  pd=4.68u  ps=4.68u       $ 36 register clock gates, no critical path
xpk3    ckr    ck_b   vdd    vdd    sg13_lv_pmos w=4u    l=0.13u ng=1 m=1 ad=1.36p  as=1.36p  pd=8.68u  ps=8.68u       $ as xnk3

* ------------------------------------------------------------------------------
* Reset, 2 devices
* ------------------------------------------------------------------------------
xnr     rst    rst_b  vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u       $ ten reset gates, no timing
xpr     rst    rst_b  vdd    vdd    sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u  ps=2.28u       $ as xnr

* ------------------------------------------------------------------------------
* Load strobe, 19 devices
* ------------------------------------------------------------------------------
* en is load less its sample at the previous edge, so it stays high from the
* rise of load to the first edge that sees it. Load enters through a slow
* inverter, because the logic's strobe can arrive soon after an edge while the
* flops see that edge only after the clock buffer.
xnl     load_b load   vss    vss    sg13_lv_nmos w=0.3u  l=0.4u  ng=1 m=1 ad=0.102p as=0.102p pd=1.28u  ps=1.28u       $ long channel, delays load behind the late clock
xpl     load_b load   vdd    vdd    sg13_lv_pmos w=0.45u l=0.4u  ng=1 m=1 ad=0.153p as=0.153p pd=1.58u  ps=1.58u       $ as xnl
xld     load_b ckr    rst    ld     vdd    vss    sdm1_flop_rl
xpe1    ne1    load_b vdd    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ two in series, eight multiplexer gates
xpe2    en     ld     ne1    vdd    sg13_lv_pmos w=1.2u  l=0.13u ng=1 m=1 ad=0.408p as=0.408p pd=3.08u  ps=3.08u       $ as xpe1
xne1    en     load_b vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u       $ eight multiplexer gates
xne2    en     ld     vss    vss    sg13_lv_nmos w=0.5u  l=0.13u ng=1 m=1 ad=0.17p  as=0.17p  pd=1.68u  ps=1.68u       $ as xne1
xne3    en_b   en     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ eight multiplexer gates
xpe3    en_b   en     vdd    vdd    sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u       $ as xne3

* ------------------------------------------------------------------------------
* Input register, 136 devices
* ------------------------------------------------------------------------------
xin0    frac0  ckr    en     en_b   rst_b  b0     b0_b   vdd    vss    sdm1_input
xin1    frac1  ckr    en     en_b   rst_b  b1     b1_b   vdd    vss    sdm1_input
xin2    frac2  ckr    en     en_b   rst_b  b2     b2_b   vdd    vss    sdm1_input
xin3    frac3  ckr    en     en_b   rst_b  b3     b3_b   vdd    vss    sdm1_input
xin4    frac4  ckr    en     en_b   rst_b  b4     b4_b   vdd    vss    sdm1_input
xin5    frac5  ckr    en     en_b   rst_b  b5     b5_b   vdd    vss    sdm1_input
xin6    frac6  ckr    en     en_b   rst_b  b6     b6_b   vdd    vss    sdm1_input
xin7    frac7  ckr    en     en_b   rst_b  b7     b7_b   vdd    vss    sdm1_input

* ------------------------------------------------------------------------------
* Bit 0 half adder, 10 devices
* ------------------------------------------------------------------------------
xnh1    c1_b   a0     nh1    vss    sg13_lv_nmos w=1.4u  l=0.13u ng=1 m=1 ad=0.476p as=0.476p pd=3.48u  ps=3.48u       $ starts the longest carry, two in series
xnh2    nh1    b0     vss    vss    sg13_lv_nmos w=1.4u  l=0.13u ng=1 m=1 ad=0.476p as=0.476p pd=3.48u  ps=3.48u       $ as xnh1
xph1    c1_b   a0     vdd    vdd    sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u  ps=2.28u       $ as xnh1
xph2    c1_b   b0     vdd    vdd    sg13_lv_pmos w=0.8u  l=0.13u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u  ps=2.28u       $ as xnh1
xnh3    s0_b   c1_b   nh2    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ xnor as (a0 + b0) and c1_b, inverted
xnh4    nh2    a0     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xnh3
xnh5    nh2    b0     vss    vss    sg13_lv_nmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xnh3
xph3    s0_b   c1_b   vdd    vdd    sg13_lv_pmos w=0.6u  l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u  ps=1.88u       $ as xnh3
xph4    s0_b   a0     ph1    vdd    sg13_lv_pmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ two in series
xph5    ph1    b0     vdd    vdd    sg13_lv_pmos w=0.9u  l=0.13u ng=1 m=1 ad=0.306p as=0.306p pd=2.48u  ps=2.48u       $ as xph4

* ------------------------------------------------------------------------------
* Bits 1 to 7, 168 devices
* ------------------------------------------------------------------------------
xadd1   a1_b   b1_b   c1_b   c2     s1     vdd    vss    sdm1_adder
xadd2   a2     b2     c2     c3_b   s2_b   vdd    vss    sdm1_adder
xadd3   a3_b   b3_b   c3_b   c4     s3     vdd    vss    sdm1_adder
xadd4   a4     b4     c4     c5_b   s4_b   vdd    vss    sdm1_adder
xadd5   a5_b   b5_b   c5_b   c6     s5     vdd    vss    sdm1_adder
xadd6   a6     b6     c6     c7_b   s6_b   vdd    vss    sdm1_adder
xadd7   a7_b   b7_b   c7_b   c8     s7     vdd    vss    sdm1_adder_last

* ------------------------------------------------------------------------------
* Accumulator, 88 devices
* ------------------------------------------------------------------------------
xacc0   s0_b   ck     rst    a0     vdd    vss    sdm1_flop_rl
xacc1   s1     ck     rst_b  a1_b   vdd    vss    sdm1_flop_rh
xacc2   s2_b   ck     rst    a2     vdd    vss    sdm1_flop_rl
xacc3   s3     ck     rst_b  a3_b   vdd    vss    sdm1_flop_rh
xacc4   s4_b   ck     rst    a4     vdd    vss    sdm1_flop_rl
xacc5   s5     ck     rst_b  a5_b   vdd    vss    sdm1_flop_rh
xacc6   s6_b   ck     rst    a6     vdd    vss    sdm1_flop_rl
xacc7   s7     ck     rst_b  a7_b   vdd    vss    sdm1_flop_rh

* ------------------------------------------------------------------------------
* Dither register, 13 devices
* ------------------------------------------------------------------------------
* The output inverter is strong to ground, so a dip on dither_b at an edge
* where dither stays low does not reach the varactor driver. Its sizes are part
* of the edge balance set in sdm1_flop_out.
xdit    c8     ck     rst_b  dither_b vdd  vss    sdm1_flop_out
xnd     dither dither_b vss    vss    sg13_lv_nmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u     $ the array's first long-channel dither stage and its 5 fF route
xpd     dither dither_b vdd    vdd    sg13_lv_pmos w=1.0u  l=0.13u ng=1 m=1 ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u     $ as xnd, threshold below mid-supply

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwck    ck     vss    8f    $ wire estimate, clock spine over 9 flops
cwckr   ckr    vss    8f    $ wire estimate, clock spine over 9 flops
cwckb   ck_b   vss    0.5f  $ wire estimate
cwrst   rst    vss    1f    $ wire estimate, five flops
cwen    en     vss    2f    $ wire estimate, eight multiplexers
cwenb   en_b   vss    2f    $ wire estimate, eight multiplexers
cwld    ld     vss    0.3f  $ wire estimate
cwlb    load_b vss    0.3f  $ wire estimate
cwa0    a0     vss    1f    $ wire estimate, flop to adder
cwa1    a1_b   vss    1f    $ wire estimate, flop to adder
cwa2    a2     vss    1f    $ wire estimate, flop to adder
cwa3    a3_b   vss    1f    $ wire estimate, flop to adder
cwa4    a4     vss    1f    $ wire estimate, flop to adder
cwa5    a5_b   vss    1f    $ wire estimate, flop to adder
cwa6    a6     vss    1f    $ wire estimate, flop to adder
cwa7    a7_b   vss    1f    $ wire estimate, flop to adder
cwb0    b0     vss    1f    $ wire estimate, register to adder
cwb1    b1_b   vss    1f    $ wire estimate, register to adder
cwb2    b2     vss    1f    $ wire estimate, register to adder
cwb3    b3_b   vss    1f    $ wire estimate, register to adder
cwb4    b4     vss    1f    $ wire estimate, register to adder
cwb5    b5_b   vss    1f    $ wire estimate, register to adder
cwb6    b6     vss    1f    $ wire estimate, register to adder
cwb7    b7_b   vss    1f    $ wire estimate, register to adder
cwc1    c1_b   vss    0.5f  $ wire estimate
cws0    s0_b   vss    0.5f  $ wire estimate
cwc8    c8     vss    0.5f  $ wire estimate
cwd     dither_b vss  0.3f  $ wire estimate

.ends sdm1
