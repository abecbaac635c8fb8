* ==============================================================================
* ref_driver.sp  Reference input driver of the detector benches
* ==============================================================================

.subckt ref_driver source out vdd vss

* The 2 kohm resistor stands for the reference input's source impedance.
rsource  source  in   2k
xn1      mid     in   vss  vss  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on the source resistor
xp1      mid     in   vdd  vdd  sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the NMOS for a centred trip point
xn2      out     mid  vss  vss  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ fan-out of two, drives the detector's ref pin
xp2      out     mid  vdd  vdd  sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xn2

.ends ref_driver
