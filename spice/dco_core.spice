* ==============================================================================
* dco_core.spice  LC DCO core, coarse bank and proportional pairs
* ==============================================================================

.subckt dco_core tank_p tank_n coarse3 coarse2 coarse1 coarse0 kp4 kp3 kp2 kp1
+ kp0 pd_q pd_qb ibias vdda vss

* ------------------------------------------------------------------------------
* Cross-coupled pair and tail
* ------------------------------------------------------------------------------
* The NMOS gates are AC coupled and sit on vb, about 0.35 V above the tank
* common mode. With both pairs DC coupled the stack has too little headroom at
* 1.14 V, and the loop gain at the slow corner falls to 1 or less.
xmp_p    tank_p  tank_n  vdda    vdda    sg13_lv_pmos w=3u l=0.13u m=19 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 57u, sets the tank common mode, 0.51 V at rest at tt
xmp_n    tank_n  tank_p  vdda    vdda    sg13_lv_pmos w=3u l=0.13u m=19 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmn_p    tank_p  gate_p  tail    vss     sg13_lv_nmos w=2u l=0.13u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 24u, gm near the PMOS pair at half its width
xmn_n    tank_n  gate_n  tail    vss     sg13_lv_nmos w=2u l=0.13u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtail   tail    bias_f  vss     vss     sg13_lv_nmos w=10u l=0.5u m=40 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 4 mA ceiling, the core draws about 2.7 mA at tt

xcg_p    tank_n  gate_p  cap_cmim w=14u l=14u $ 300 fF, 0.8 of the swing reaches the gate
xcg_n    tank_p  gate_n  cap_cmim w=14u l=14u
xrg_p    vb      gate_p  vss     rsil w=0.5u l=100u $ 1.4 kohm, gate bias settles in about 1 ns
xrg_n    vb      gate_n  vss     rsil w=0.5u l=100u

xmvb     vb      vb      vdda    vdda    sg13_lv_pmos w=5u l=0.5u m=32 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ wide diode in weak inversion, vb = vdda - 0.3 V
xmvbi    vb      bias_f  vss     vss     sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 uA from the reference
xcvb     vb      vss     cap_cmim w=10u l=10u $ 150 fF, holds vb against the 2f common mode
xrf      ibias   bias_f  vss     rsil w=0.5u l=150u $ 2.1 kohm with xcf keeps the tail's 2f kickback off ibias
xcf      bias_f  vss     cap_cmim w=25u l=25u $ 940 fF

* ------------------------------------------------------------------------------
* Fixed tank capacitance
* ------------------------------------------------------------------------------
xcfix    tank_p  tank_n  cap_cmim w=1.14u l=1.14u $ centres band 8, fine 32 on 8.0 GHz

* ------------------------------------------------------------------------------
* Coarse bank
* ------------------------------------------------------------------------------
* A high coarse bit opens its switch, so the code counts up in frequency. The
* plates of an open switch are pulled to vdda to reverse bias its junctions.
* The pull devices are long and narrow because they load the swinging plates.
xinv_c3  gate3   coarse3 vdda    vss     sg13g2_inv_1
xinv_c2  gate2   coarse2 vdda    vss     sg13g2_inv_1
xinv_c1  gate1   coarse1 vdda    vss     sg13g2_inv_1
xinv_c0  gate0   coarse0 vdda    vss     sg13g2_inv_1

xcc3_p   tank_p  cp3     cap_cmim w=3.1u l=3.1u m=8 $ 4.7 fF differential a unit, 50 MHz at 8 GHz
xcc3_n   tank_n  cn3     cap_cmim w=3.1u l=3.1u m=8
xsw3     cp3     gate3   cn3     vss     sg13_lv_nmos w=8u l=0.13u m=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ Q near 38 closed at tt, 2.4 fF left open
xpd3_p   cp3     gate3   vss     vss     sg13_lv_nmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak plate pull-down
xpd3_n   cn3     gate3   vss     vss     sg13_lv_nmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu3_p   cp3     gate3   vdda    vdda    sg13_lv_pmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak plate pull-up
xpu3_n   cn3     gate3   vdda    vdda    sg13_lv_pmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xcc2_p   tank_p  cp2     cap_cmim w=3.1u l=3.1u m=4
xcc2_n   tank_n  cn2     cap_cmim w=3.1u l=3.1u m=4
xsw2     cp2     gate2   cn2     vss     sg13_lv_nmos w=8u l=0.13u m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd2_p   cp2     gate2   vss     vss     sg13_lv_nmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd2_n   cn2     gate2   vss     vss     sg13_lv_nmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu2_p   cp2     gate2   vdda    vdda    sg13_lv_pmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu2_n   cn2     gate2   vdda    vdda    sg13_lv_pmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xcc1_p   tank_p  cp1     cap_cmim w=3.1u l=3.1u m=2
xcc1_n   tank_n  cn1     cap_cmim w=3.1u l=3.1u m=2
xsw1     cp1     gate1   cn1     vss     sg13_lv_nmos w=8u l=0.13u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd1_p   cp1     gate1   vss     vss     sg13_lv_nmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd1_n   cn1     gate1   vss     vss     sg13_lv_nmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu1_p   cp1     gate1   vdda    vdda    sg13_lv_pmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu1_n   cn1     gate1   vdda    vdda    sg13_lv_pmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xcc0_p   tank_p  cp0     cap_cmim w=3.1u l=3.1u
xcc0_n   tank_n  cn0     cap_cmim w=3.1u l=3.1u
xsw0     cp0     gate0   cn0     vss     sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xpd0_p   cp0     gate0   vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpd0_n   cn0     gate0   vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu0_p   cp0     gate0   vdda    vdda    sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpu0_n   cn0     gate0   vdda    vdda    sg13_lv_pmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Proportional drivers
* ------------------------------------------------------------------------------
* Two inverters from pd_qb make one strong drive net, the complement of pd_q.
* A selected half reaches it through a transmission gate. A deselected half
* is cut off and parked, half a at vdda (high capacitance) and half b at vss
* (low), so a gear shift leaves the centre frequency in place. pd_q carries
* a matching inverter to keep the detector's latch balanced.
xdrv_in  pd_x    pd_qb   vdda    vss     sg13g2_inv_4 $ 11 fF on the latch output
xdrv     drive   pd_x    vdda    vss     sg13g2_inv_16 $ up to 64 varactor gates, about 150 fF
xdrv_dum pd_y    pd_q    vdda    vss     sg13g2_inv_4

xkpb4    kpb4    kp4     vdda    vss     sg13g2_inv_1
xkpb3    kpb3    kp3     vdda    vss     sg13g2_inv_1
xkpb2    kpb2    kp2     vdda    vss     sg13g2_inv_1
xkpb1    kpb1    kp1     vdda    vss     sg13g2_inv_1
xkpb0    kpb0    kp0     vdda    vss     sg13g2_inv_1

xtna4    drive   kp4     pa4     vss     sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sized to its half, 30 ps from drive into 16 units
xtpa4    drive   kpb4    pa4     vdda    sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpka4    pa4     kp4     vdda    vdda    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks half a at vdda
xtnb4    drive   kp4     pb4     vss     sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtpb4    drive   kpb4    pb4     vdda    sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xpkb4    pb4     kpb4    vss     vss     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ parks half b at vss

xtna3    drive   kp3     pa3     vss     sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpa3    drive   kpb3    pa3     vdda    sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpka3    pa3     kp3     vdda    vdda    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtnb3    drive   kp3     pb3     vss     sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtpb3    drive   kpb3    pb3     vdda    sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xpkb3    pb3     kpb3    vss     vss     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xtna2    drive   kp2     pa2     vss     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpa2    drive   kpb2    pa2     vdda    sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpka2    pa2     kp2     vdda    vdda    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtnb2    drive   kp2     pb2     vss     sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtpb2    drive   kpb2    pb2     vdda    sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xpkb2    pb2     kpb2    vss     vss     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xtna1    drive   kp1     pa1     vss     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpa1    drive   kpb1    pa1     vdda    sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xpka1    pa1     kp1     vdda    vdda    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtnb1    drive   kp1     pb1     vss     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpb1    drive   kpb1    pb1     vdda    sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xpkb1    pb1     kpb1    vss     vss     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

xtna0    drive   kp0     pa0     vss     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two varactor gates a half, as in group 1
xtpa0    drive   kpb0    pa0     vdda    sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xpka0    pa0     kp0     vdda    vdda    sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xtnb0    drive   kp0     pb0     vss     sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtpb0    drive   kpb0    pb0     vdda    sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u
xpkb0    pb0     kpb0    vss     vss     sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Proportional units
* ------------------------------------------------------------------------------
* Each unit is a MOS varactor at node x behind a minimum series cap_cmim, with
* a shunt cap_cmim at x. The coupling (2.1 fF against 21 fF) scales the
* varactor's 1 fF step and its mismatch by about 1/100, to 10 aF on each side
* (5 aF differential for a pair of units). Group i holds 2^i pairs, half in
* each half, and every half has as many units on tank_p as on tank_n on its
* gate node, so their 8 GHz gate currents cancel in the transmission gate.
* Group 0 holds its one pair as four units at half the step, one on each tank
* node in each half. The series cap is already the smallest cap_cmim, so the
* half step comes from a larger shunt cap with the same varactor.
xsa4_p   tank_p  xa4_p   cap_cmim w=1.14u l=1.14u m=8 $ minimum cmim, 2.1 fF series
xha4_p   xa4_p   vss     cap_cmim w=3.4u l=3.4u m=8 $ 18 fF shunt, sets the 1/100 ratio
xva4_p   xa4_p   pa4     xa4_p   vss     sg13_lv_nmos w=0.5u l=0.235u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 fF from depletion to inversion
xra4_p   xa4_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 30 kohm DC path for x, which gate leakage would float
xsa4_n   tank_n  xa4_n   cap_cmim w=1.14u l=1.14u m=8
xha4_n   xa4_n   vss     cap_cmim w=3.4u l=3.4u m=8
xva4_n   xa4_n   pa4     xa4_n   vss     sg13_lv_nmos w=0.5u l=0.235u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra4_n   xa4_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb4_p   tank_p  xb4_p   cap_cmim w=1.14u l=1.14u m=8
xhb4_p   xb4_p   vss     cap_cmim w=3.4u l=3.4u m=8
xvb4_p   xb4_p   pb4     xb4_p   vss     sg13_lv_nmos w=0.5u l=0.235u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb4_p   xb4_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb4_n   tank_n  xb4_n   cap_cmim w=1.14u l=1.14u m=8
xhb4_n   xb4_n   vss     cap_cmim w=3.4u l=3.4u m=8
xvb4_n   xb4_n   pb4     xb4_n   vss     sg13_lv_nmos w=0.5u l=0.235u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb4_n   xb4_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xsa3_p   tank_p  xa3_p   cap_cmim w=1.14u l=1.14u m=4
xha3_p   xa3_p   vss     cap_cmim w=3.4u l=3.4u m=4
xva3_p   xa3_p   pa3     xa3_p   vss     sg13_lv_nmos w=0.5u l=0.235u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra3_p   xa3_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsa3_n   tank_n  xa3_n   cap_cmim w=1.14u l=1.14u m=4
xha3_n   xa3_n   vss     cap_cmim w=3.4u l=3.4u m=4
xva3_n   xa3_n   pa3     xa3_n   vss     sg13_lv_nmos w=0.5u l=0.235u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra3_n   xa3_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb3_p   tank_p  xb3_p   cap_cmim w=1.14u l=1.14u m=4
xhb3_p   xb3_p   vss     cap_cmim w=3.4u l=3.4u m=4
xvb3_p   xb3_p   pb3     xb3_p   vss     sg13_lv_nmos w=0.5u l=0.235u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb3_p   xb3_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb3_n   tank_n  xb3_n   cap_cmim w=1.14u l=1.14u m=4
xhb3_n   xb3_n   vss     cap_cmim w=3.4u l=3.4u m=4
xvb3_n   xb3_n   pb3     xb3_n   vss     sg13_lv_nmos w=0.5u l=0.235u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb3_n   xb3_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xsa2_p   tank_p  xa2_p   cap_cmim w=1.14u l=1.14u m=2
xha2_p   xa2_p   vss     cap_cmim w=3.4u l=3.4u m=2
xva2_p   xa2_p   pa2     xa2_p   vss     sg13_lv_nmos w=0.5u l=0.235u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra2_p   xa2_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsa2_n   tank_n  xa2_n   cap_cmim w=1.14u l=1.14u m=2
xha2_n   xa2_n   vss     cap_cmim w=3.4u l=3.4u m=2
xva2_n   xa2_n   pa2     xa2_n   vss     sg13_lv_nmos w=0.5u l=0.235u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra2_n   xa2_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb2_p   tank_p  xb2_p   cap_cmim w=1.14u l=1.14u m=2
xhb2_p   xb2_p   vss     cap_cmim w=3.4u l=3.4u m=2
xvb2_p   xb2_p   pb2     xb2_p   vss     sg13_lv_nmos w=0.5u l=0.235u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb2_p   xb2_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb2_n   tank_n  xb2_n   cap_cmim w=1.14u l=1.14u m=2
xhb2_n   xb2_n   vss     cap_cmim w=3.4u l=3.4u m=2
xvb2_n   xb2_n   pb2     xb2_n   vss     sg13_lv_nmos w=0.5u l=0.235u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb2_n   xb2_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xsa1_p   tank_p  xa1_p   cap_cmim w=1.14u l=1.14u
xha1_p   xa1_p   vss     cap_cmim w=3.4u l=3.4u
xva1_p   xa1_p   pa1     xa1_p   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra1_p   xa1_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsa1_n   tank_n  xa1_n   cap_cmim w=1.14u l=1.14u
xha1_n   xa1_n   vss     cap_cmim w=3.4u l=3.4u
xva1_n   xa1_n   pa1     xa1_n   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra1_n   xa1_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb1_p   tank_p  xb1_p   cap_cmim w=1.14u l=1.14u
xhb1_p   xb1_p   vss     cap_cmim w=3.4u l=3.4u
xvb1_p   xb1_p   pb1     xb1_p   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb1_p   xb1_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb1_n   tank_n  xb1_n   cap_cmim w=1.14u l=1.14u
xhb1_n   xb1_n   vss     cap_cmim w=3.4u l=3.4u
xvb1_n   xb1_n   pb1     xb1_n   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb1_n   xb1_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

xsa0_p   tank_p  xa0_p   cap_cmim w=1.14u l=1.14u $ minimum cmim, the series cap of every unit
xha0_p   xa0_p   vss     cap_cmim w=4.225u l=4.225u $ 27 fF shunt, x node sqrt(2) heavier, so each unit moves half as much
xva0_p   xa0_p   pa0     xa0_p   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ varactor of every unit, so the two gate currents of a half stay equal
xra0_p   xa0_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsa0_n   tank_n  xa0_n   cap_cmim w=1.14u l=1.14u
xha0_n   xa0_n   vss     cap_cmim w=4.225u l=4.225u
xva0_n   xa0_n   pa0     xa0_n   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xra0_n   xa0_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb0_p   tank_p  xb0_p   cap_cmim w=1.14u l=1.14u
xhb0_p   xb0_p   vss     cap_cmim w=4.225u l=4.225u
xvb0_p   xb0_p   pb0     xb0_p   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb0_p   xb0_p   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xsb0_n   tank_n  xb0_n   cap_cmim w=1.14u l=1.14u
xhb0_n   xb0_n   vss     cap_cmim w=4.225u l=4.225u
xvb0_n   xb0_n   pb0     xb0_n   vss     sg13_lv_nmos w=0.5u l=0.235u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrb0_n   xb0_n   vdda    vss     vss     sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw_tank_p    tank_p  vss  10f  $ 65 um tank bus across pair, bank and units
cw_tank_n    tank_n  vss  10f
cw_tail      tail    vss  3f
cw_gate_p    gate_p  vss  2f
cw_gate_n    gate_n  vss  2f
cw_vb        vb      vss  1f
cw_ibias     ibias   vss  2f
cw_coarse3   coarse3 vss  0.5f
cw_gate3     gate3   vss  6f  $ 40 um along 8 switches
cw_cp3       cp3     vss  4f
cw_cn3       cn3     vss  4f
cw_coarse2   coarse2 vss  0.5f
cw_gate2     gate2   vss  3f
cw_cp2       cp2     vss  2f
cw_cn2       cn2     vss  2f
cw_coarse1   coarse1 vss  0.5f
cw_gate1     gate1   vss  1.5f
cw_cp1       cp1     vss  1f
cw_cn1       cn1     vss  1f
cw_coarse0   coarse0 vss  0.5f
cw_gate0     gate0   vss  0.75f
cw_cp0       cp0     vss  0.5f
cw_cn0       cn0     vss  0.5f
cw_kp4       kp4     vss  0.5f
cw_kpb4      kpb4    vss  0.5f
cw_pa4       pa4     vss  12f  $ 80 um along 16 units
cw_pb4       pb4     vss  12f
cw_kp3       kp3     vss  0.5f
cw_kpb3      kpb3    vss  0.5f
cw_pa3       pa3     vss  6f
cw_pb3       pb3     vss  6f
cw_kp2       kp2     vss  0.5f
cw_kpb2      kpb2    vss  0.5f
cw_pa2       pa2     vss  3f
cw_pb2       pb2     vss  3f
cw_kp1       kp1     vss  0.5f
cw_kpb1      kpb1    vss  0.5f
cw_pa1       pa1     vss  1.5f
cw_pb1       pb1     vss  1.5f
cw_kp0       kp0     vss  0.5f
cw_kpb0      kpb0    vss  0.5f
cw_pa0       pa0     vss  1.5f
cw_pb0       pb0     vss  1.5f
cw_pd_q      pd_q    vss  1f
cw_pd_qb     pd_qb   vss  1f
cw_bias_f    bias_f  vss  2f
cw_pd_x      pd_x    vss  1f
cw_drive     drive   vss  22f  $ 150 um along the ten halves
cw_pd_y      pd_y    vss  0.5f
cw_xa4_p     xa4_p   vss  4f
cw_xa4_n     xa4_n   vss  4f
cw_xb4_p     xb4_p   vss  4f
cw_xb4_n     xb4_n   vss  4f
cw_xa3_p     xa3_p   vss  2f
cw_xa3_n     xa3_n   vss  2f
cw_xb3_p     xb3_p   vss  2f
cw_xb3_n     xb3_n   vss  2f
cw_xa2_p     xa2_p   vss  1f
cw_xa2_n     xa2_n   vss  1f
cw_xb2_p     xb2_p   vss  1f
cw_xb2_n     xb2_n   vss  1f
cw_xa1_p     xa1_p   vss  0.5f
cw_xa1_n     xa1_n   vss  0.5f
cw_xb1_p     xb1_p   vss  0.5f
cw_xb1_n     xb1_n   vss  0.5f
cw_xa0_p     xa0_p   vss  0.5f
cw_xa0_n     xa0_n   vss  0.5f
cw_xb0_p     xb0_p   vss  0.5f
cw_xb0_n     xb0_n   vss  0.5f

.ends dco_core
