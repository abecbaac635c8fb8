* ==============================================================================
* bias_cgm.spice  Constant-gm bias with start-up and enable
* ==============================================================================

.subckt bias_cgm en ibias_dco ibias_div ibias_buf vdda vss

* ------------------------------------------------------------------------------
* Core
* ------------------------------------------------------------------------------

xmn1     n1        n1     vss    vss   sg13_lv_nmos w=10u  l=1u    ng=1 m=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ L=1u for low CLM between the two branches
xmn2     pgate     n1     source vss   sg13_lv_nmos w=10u  l=1u    ng=1 m=4 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ K=4 against xmn1
xrs      source    vss    vss          rsil         w=0.5u l=150u                                                $ 2.0 kohm sets 50 uA per branch
xmp1     n1        pgate  vdda   vdda  sg13_lv_pmos w=10u  l=1u    ng=1 m=4 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ 0.52 V Vsg at 50 uA
xmp2     pgate     pgate  vdda   vdda  sg13_lv_pmos w=10u  l=1u    ng=1 m=4 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ matches xmp1

* ------------------------------------------------------------------------------
* Output legs
* ------------------------------------------------------------------------------

xmpdco   ibias_dco pgate  vdda   vdda  sg13_lv_pmos w=10u  l=1u    ng=1 m=8 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ 2x the core branch, 100 uA
xmpdiv   ibias_div pgate  vdda   vdda  sg13_lv_pmos w=10u  l=1u    ng=1 m=8 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ 2x the core branch, 100 uA
xmpbuf   ibias_buf pgate  vdda   vdda  sg13_lv_pmos w=10u  l=1u    ng=1 m=8 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ 2x the core branch, 100 uA
xmndco   ibias_dco ibias_dco vss vss   sg13_lv_nmos w=10u  l=0.5u  ng=1 m=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ reference device mirrored by the blocks
xmndiv   ibias_div ibias_div vss vss   sg13_lv_nmos w=10u  l=0.5u  ng=1 m=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ reference device mirrored by the blocks
xmnbuf   ibias_buf ibias_buf vss vss   sg13_lv_nmos w=10u  l=0.5u  ng=1 m=1 as=3.4p   ad=3.4p   ps=20.68u pd=20.68u $ reference device mirrored by the blocks

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The core current is sensed by a PMOS leg rather than by n1, because n1 sits
* below the NMOS threshold at the slow and cold crossing and could not switch
* the start-up off there.

xmsense  sense     pgate  vdda   vdda  sg13_lv_pmos w=2u   l=1u    ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ 1/20 of a core branch, 2.5 uA in saturation
xmsdown  sense     vdda   vss    vss   sg13_lv_nmos w=0.15u l=20u  ng=1 m=1 as=0.051p ad=0.051p ps=0.98u  pd=0.98u  $ 1 to 2 uA sink, loses to xmsense once running
xmnorp1  nor_mid   en_b   vdda   vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ kick NOR, minimum drive
xmnorp2  kick      sense  nor_mid vdda sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ kick NOR, minimum drive
xmnorn   kick      sense  vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ kick NOR, minimum drive
xmsk     pgate     kick   vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ pulls the PMOS gates down to start

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

xmeinp   en_b      en     vdda   vdda  sg13_lv_pmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ en inverter, light load
xmeinn   en_b      en     vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ en inverter, light load
xmeoff   pgate     en     vdda   vdda  sg13_lv_pmos w=2u   l=0.13u ng=1 m=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u  $ parks every PMOS gate at vdda
xmen1    n1        en_b   vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ clamps the core off
xmekick  kick      en_b   vss    vss   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u  $ kick NOR, holds start-up idle
xmedco   ibias_dco en_b   vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ output to vss while disabled
xmediv   ibias_div en_b   vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ output to vss while disabled
xmebuf   ibias_buf en_b   vss    vss   sg13_lv_nmos w=1u   l=0.13u ng=1 m=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ output to vss while disabled

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwire_n1        n1        vss 3f
cwire_pgate     pgate     vss 6f
cwire_source    source    vss 1f
cwire_kick      kick      vss 1f
cwire_sense     sense     vss 1f
cwire_nor_mid   nor_mid   vss 0.5f
cwire_en_b      en_b      vss 2f
cwire_en        en        vss 1f
cwire_ibias_dco ibias_dco vss 3f
cwire_ibias_div ibias_div vss 3f
cwire_ibias_buf ibias_buf vss 3f

.ends bias_cgm
