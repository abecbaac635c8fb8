* ==============================================================================
* cml_buffer.spice  Two-stage CML output buffer, AC coupled from the tank
* ==============================================================================

.subckt cml_buffer in_p in_n out_p out_n ibias vdda vss

* ------------------------------------------------------------------------------
* Input coupling and gate bias
* ------------------------------------------------------------------------------
* The tank sits near vdda/2, too low for an NMOS pair over a mirror tail, so the
* first stage is AC coupled. Each gate is biased from the opposite output
* through 7 kohm. That puts the gates at the output common mode (about 0.95 V)
* and closes a DC loop around both stages that halves the duty error from
* every offset in the buffer.
xc_p     in_p   g1_p   cap_cmim w=7.5u l=7.5u          $ 84 fF, gate swing about half the tank swing at the crossing
xc_n     in_n   g1_n   cap_cmim w=7.5u l=7.5u          $ 84 fF, gate swing about half the tank swing at the crossing
xrf_p    g1_p   out_n  vss   rsil w=0.5u l=500u        $ 7 kohm, settles in about 1 ns and costs 6 kohm of tank loss per side
xrf_n    g1_n   out_p  vss   rsil w=0.5u l=500u        $ 7 kohm, settles in about 1 ns and costs 6 kohm of tank loss per side

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------
* Each side of the pair is four separate devices because the kit's length
* mismatch (2 nm) is drawn per instance and does not shrink with m.
xr1_p    vdda   s1_p   vss   rsil w=2u l=43u           $ 150 ohm, 0.5 V swing at 3.5 mA
xr1_n    vdda   s1_n   vss   rsil w=2u l=43u           $ 150 ohm, 0.5 V swing at 3.5 mA

xm1_p0   s1_n   g1_p   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u   $ 20u a side, offset traded against tank load
xm1_p1   s1_n   g1_p   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_p2   s1_n   g1_p   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_p3   s1_n   g1_p   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_n0   s1_p   g1_n   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_n1   s1_p   g1_n   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_n2   s1_p   g1_n   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xm1_n3   s1_p   g1_n   t1    vss  sg13_lv_nmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u

xmt1     t1     ibias  vss   vss  sg13_lv_nmos w=10u l=0.5u m=35 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 3.5 mA

* ------------------------------------------------------------------------------
* Stage 2, lane driver
* ------------------------------------------------------------------------------
xr2_p    vdda   out_p  vss   rsil w=4u l=51u           $ 89 ohm, 0.49 V swing at 5.5 mA into 150 fF
xr2_n    vdda   out_n  vss   rsil w=4u l=51u           $ 89 ohm, 0.49 V swing at 5.5 mA into 150 fF

xm2_p0   out_n  s1_p   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u   $ 30u a side, sets the load on stage 1
xm2_p1   out_n  s1_p   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xm2_p2   out_n  s1_p   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xm2_p3   out_n  s1_p   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xm2_n0   out_p  s1_n   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xm2_n1   out_p  s1_n   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xm2_n2   out_p  s1_n   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u
xm2_n3   out_p  s1_n   t2    vss  sg13_lv_nmos w=7.5u l=0.13u as=2.55p ad=2.55p ps=15.68u pd=15.68u

xmt2     t2     ibias  vss   vss  sg13_lv_nmos w=10u l=0.5u m=55 as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 5.5 mA

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw_g1_p   g1_p   vss  2f     $ wire estimate, 12 um cap to pair
cw_g1_n   g1_n   vss  2f     $ wire estimate, 12 um cap to pair
cw_s1_p   s1_p   vss  3f     $ wire estimate, 20 um stage 1 to stage 2
cw_s1_n   s1_n   vss  3f     $ wire estimate, 20 um stage 1 to stage 2
cw_out_p  out_p  vss  5f     $ wire estimate, 30 um to the output pins
cw_out_n  out_n  vss  5f     $ wire estimate, 30 um to the output pins
cw_t1     t1     vss  1f     $ wire estimate, 8 um
cw_t2     t2     vss  2f     $ wire estimate, 12 um
cw_in_p   in_p   vss  1f     $ wire estimate, 6 um pin to cap
cw_in_n   in_n   vss  1f     $ wire estimate, 6 um pin to cap

.ends cml_buffer
