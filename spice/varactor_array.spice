* ==============================================================================
* varactor_array.spice  Fine tuning varactor array with drivers
* ==============================================================================

.subckt varactor_array tank_p tank_n
+ fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55 fine54 fine53 fine52 fine51 fine50 fine49 fine48
+ fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32
+ fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16
+ fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dither vdd vss

* ------------------------------------------------------------------------------
* Units
* ------------------------------------------------------------------------------
* Each unit is an inversion-mode PMOS pair, gates on the tank and well on vdd.
* The inverter pulls the shared source/drain node low when its input is high,
* which turns the channels off and moves the unit to its low-capacitance state.
* The units below fine63 repeat its sizes.

* fine63
xvarp_63        ctl63       tank_p  ctl63       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ 1.7 fF per side large-signal step at tt, 1.5 fF at slow
xvarn_63        ctl63       tank_n  ctl63       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ L=0.2u keeps the fixed C low, channel Q near 13 at slow
xdrvn_63        ctl63       fine63  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u $ off pair holds little charge, 6 mV of 2f ripple
xdrvp_63        ctl63       fine63  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u $ 55 mV of 2f ripple from the on pair

* fine62
xvarp_62        ctl62       tank_p  ctl62       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_62        ctl62       tank_n  ctl62       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_62        ctl62       fine62  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_62        ctl62       fine62  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine61
xvarp_61        ctl61       tank_p  ctl61       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_61        ctl61       tank_n  ctl61       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_61        ctl61       fine61  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_61        ctl61       fine61  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine60
xvarp_60        ctl60       tank_p  ctl60       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_60        ctl60       tank_n  ctl60       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_60        ctl60       fine60  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_60        ctl60       fine60  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine59
xvarp_59        ctl59       tank_p  ctl59       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_59        ctl59       tank_n  ctl59       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_59        ctl59       fine59  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_59        ctl59       fine59  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine58
xvarp_58        ctl58       tank_p  ctl58       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_58        ctl58       tank_n  ctl58       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_58        ctl58       fine58  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_58        ctl58       fine58  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine57
xvarp_57        ctl57       tank_p  ctl57       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_57        ctl57       tank_n  ctl57       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_57        ctl57       fine57  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_57        ctl57       fine57  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine56
xvarp_56        ctl56       tank_p  ctl56       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_56        ctl56       tank_n  ctl56       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_56        ctl56       fine56  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_56        ctl56       fine56  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine55
xvarp_55        ctl55       tank_p  ctl55       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_55        ctl55       tank_n  ctl55       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_55        ctl55       fine55  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_55        ctl55       fine55  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine54
xvarp_54        ctl54       tank_p  ctl54       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_54        ctl54       tank_n  ctl54       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_54        ctl54       fine54  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_54        ctl54       fine54  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine53
xvarp_53        ctl53       tank_p  ctl53       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_53        ctl53       tank_n  ctl53       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_53        ctl53       fine53  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_53        ctl53       fine53  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine52
xvarp_52        ctl52       tank_p  ctl52       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_52        ctl52       tank_n  ctl52       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_52        ctl52       fine52  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_52        ctl52       fine52  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine51
xvarp_51        ctl51       tank_p  ctl51       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_51        ctl51       tank_n  ctl51       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_51        ctl51       fine51  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_51        ctl51       fine51  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine50
xvarp_50        ctl50       tank_p  ctl50       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_50        ctl50       tank_n  ctl50       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_50        ctl50       fine50  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_50        ctl50       fine50  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine49
xvarp_49        ctl49       tank_p  ctl49       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_49        ctl49       tank_n  ctl49       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_49        ctl49       fine49  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_49        ctl49       fine49  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine48
xvarp_48        ctl48       tank_p  ctl48       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_48        ctl48       tank_n  ctl48       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_48        ctl48       fine48  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_48        ctl48       fine48  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine47
xvarp_47        ctl47       tank_p  ctl47       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_47        ctl47       tank_n  ctl47       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_47        ctl47       fine47  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_47        ctl47       fine47  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine46
xvarp_46        ctl46       tank_p  ctl46       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_46        ctl46       tank_n  ctl46       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_46        ctl46       fine46  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_46        ctl46       fine46  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine45
xvarp_45        ctl45       tank_p  ctl45       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_45        ctl45       tank_n  ctl45       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_45        ctl45       fine45  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_45        ctl45       fine45  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine44
xvarp_44        ctl44       tank_p  ctl44       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_44        ctl44       tank_n  ctl44       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_44        ctl44       fine44  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_44        ctl44       fine44  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine43
xvarp_43        ctl43       tank_p  ctl43       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_43        ctl43       tank_n  ctl43       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_43        ctl43       fine43  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_43        ctl43       fine43  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine42
xvarp_42        ctl42       tank_p  ctl42       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_42        ctl42       tank_n  ctl42       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_42        ctl42       fine42  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_42        ctl42       fine42  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine41
xvarp_41        ctl41       tank_p  ctl41       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_41        ctl41       tank_n  ctl41       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_41        ctl41       fine41  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_41        ctl41       fine41  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine40
xvarp_40        ctl40       tank_p  ctl40       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_40        ctl40       tank_n  ctl40       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_40        ctl40       fine40  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_40        ctl40       fine40  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine39
xvarp_39        ctl39       tank_p  ctl39       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_39        ctl39       tank_n  ctl39       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_39        ctl39       fine39  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_39        ctl39       fine39  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine38
xvarp_38        ctl38       tank_p  ctl38       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_38        ctl38       tank_n  ctl38       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_38        ctl38       fine38  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_38        ctl38       fine38  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine37
xvarp_37        ctl37       tank_p  ctl37       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_37        ctl37       tank_n  ctl37       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_37        ctl37       fine37  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_37        ctl37       fine37  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine36
xvarp_36        ctl36       tank_p  ctl36       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_36        ctl36       tank_n  ctl36       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_36        ctl36       fine36  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_36        ctl36       fine36  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine35
xvarp_35        ctl35       tank_p  ctl35       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_35        ctl35       tank_n  ctl35       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_35        ctl35       fine35  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_35        ctl35       fine35  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine34
xvarp_34        ctl34       tank_p  ctl34       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_34        ctl34       tank_n  ctl34       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_34        ctl34       fine34  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_34        ctl34       fine34  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine33
xvarp_33        ctl33       tank_p  ctl33       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_33        ctl33       tank_n  ctl33       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_33        ctl33       fine33  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_33        ctl33       fine33  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine32
xvarp_32        ctl32       tank_p  ctl32       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_32        ctl32       tank_n  ctl32       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_32        ctl32       fine32  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_32        ctl32       fine32  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine31
xvarp_31        ctl31       tank_p  ctl31       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_31        ctl31       tank_n  ctl31       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_31        ctl31       fine31  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_31        ctl31       fine31  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine30
xvarp_30        ctl30       tank_p  ctl30       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_30        ctl30       tank_n  ctl30       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_30        ctl30       fine30  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_30        ctl30       fine30  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine29
xvarp_29        ctl29       tank_p  ctl29       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_29        ctl29       tank_n  ctl29       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_29        ctl29       fine29  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_29        ctl29       fine29  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine28
xvarp_28        ctl28       tank_p  ctl28       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_28        ctl28       tank_n  ctl28       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_28        ctl28       fine28  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_28        ctl28       fine28  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine27
xvarp_27        ctl27       tank_p  ctl27       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_27        ctl27       tank_n  ctl27       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_27        ctl27       fine27  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_27        ctl27       fine27  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine26
xvarp_26        ctl26       tank_p  ctl26       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_26        ctl26       tank_n  ctl26       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_26        ctl26       fine26  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_26        ctl26       fine26  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine25
xvarp_25        ctl25       tank_p  ctl25       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_25        ctl25       tank_n  ctl25       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_25        ctl25       fine25  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_25        ctl25       fine25  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine24
xvarp_24        ctl24       tank_p  ctl24       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_24        ctl24       tank_n  ctl24       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_24        ctl24       fine24  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_24        ctl24       fine24  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine23
xvarp_23        ctl23       tank_p  ctl23       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_23        ctl23       tank_n  ctl23       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_23        ctl23       fine23  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_23        ctl23       fine23  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine22
xvarp_22        ctl22       tank_p  ctl22       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_22        ctl22       tank_n  ctl22       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_22        ctl22       fine22  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_22        ctl22       fine22  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine21
xvarp_21        ctl21       tank_p  ctl21       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_21        ctl21       tank_n  ctl21       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_21        ctl21       fine21  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_21        ctl21       fine21  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine20
xvarp_20        ctl20       tank_p  ctl20       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_20        ctl20       tank_n  ctl20       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_20        ctl20       fine20  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_20        ctl20       fine20  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine19
xvarp_19        ctl19       tank_p  ctl19       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_19        ctl19       tank_n  ctl19       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_19        ctl19       fine19  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_19        ctl19       fine19  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine18
xvarp_18        ctl18       tank_p  ctl18       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_18        ctl18       tank_n  ctl18       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_18        ctl18       fine18  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_18        ctl18       fine18  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine17
xvarp_17        ctl17       tank_p  ctl17       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_17        ctl17       tank_n  ctl17       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_17        ctl17       fine17  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_17        ctl17       fine17  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine16
xvarp_16        ctl16       tank_p  ctl16       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_16        ctl16       tank_n  ctl16       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_16        ctl16       fine16  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_16        ctl16       fine16  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine15
xvarp_15        ctl15       tank_p  ctl15       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_15        ctl15       tank_n  ctl15       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_15        ctl15       fine15  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_15        ctl15       fine15  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine14
xvarp_14        ctl14       tank_p  ctl14       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_14        ctl14       tank_n  ctl14       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_14        ctl14       fine14  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_14        ctl14       fine14  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine13
xvarp_13        ctl13       tank_p  ctl13       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_13        ctl13       tank_n  ctl13       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_13        ctl13       fine13  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_13        ctl13       fine13  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine12
xvarp_12        ctl12       tank_p  ctl12       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_12        ctl12       tank_n  ctl12       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_12        ctl12       fine12  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_12        ctl12       fine12  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine11
xvarp_11        ctl11       tank_p  ctl11       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_11        ctl11       tank_n  ctl11       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_11        ctl11       fine11  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_11        ctl11       fine11  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine10
xvarp_10        ctl10       tank_p  ctl10       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_10        ctl10       tank_n  ctl10       vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_10        ctl10       fine10  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_10        ctl10       fine10  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine9
xvarp_9         ctl9        tank_p  ctl9        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_9         ctl9        tank_n  ctl9        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_9         ctl9        fine9   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_9         ctl9        fine9   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine8
xvarp_8         ctl8        tank_p  ctl8        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_8         ctl8        tank_n  ctl8        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_8         ctl8        fine8   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_8         ctl8        fine8   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine7
xvarp_7         ctl7        tank_p  ctl7        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_7         ctl7        tank_n  ctl7        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_7         ctl7        fine7   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_7         ctl7        fine7   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine6
xvarp_6         ctl6        tank_p  ctl6        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_6         ctl6        tank_n  ctl6        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_6         ctl6        fine6   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_6         ctl6        fine6   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine5
xvarp_5         ctl5        tank_p  ctl5        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_5         ctl5        tank_n  ctl5        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_5         ctl5        fine5   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_5         ctl5        fine5   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine4
xvarp_4         ctl4        tank_p  ctl4        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_4         ctl4        tank_n  ctl4        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_4         ctl4        fine4   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_4         ctl4        fine4   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine3
xvarp_3         ctl3        tank_p  ctl3        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_3         ctl3        tank_n  ctl3        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_3         ctl3        fine3   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_3         ctl3        fine3   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine2
xvarp_2         ctl2        tank_p  ctl2        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_2         ctl2        tank_n  ctl2        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_2         ctl2        fine2   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_2         ctl2        fine2   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine1
xvarp_1         ctl1        tank_p  ctl1        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_1         ctl1        tank_n  ctl1        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_1         ctl1        fine1   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_1         ctl1        fine1   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* fine0
xvarp_0         ctl0        tank_p  ctl0        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_0         ctl0        tank_n  ctl0        vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_0         ctl0        fine0   vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_0         ctl0        fine0   vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* dither
xvarp_dither    ctl_dither  tank_p  ctl_dither  vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xvarn_dither    ctl_dither  tank_n  ctl_dither  vdd  sg13_lv_pmos w=1.6u l=0.2u  ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
xdrvn_dither    ctl_dither  dither  vss         vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.170p ad=0.170p ps=1.68u pd=1.68u
xdrvp_dither    ctl_dither  dither  vdd         vdd  sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.340p ad=0.340p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

* tank rails, about 120 um per side through eight rows of units
cwire_tank_p      tank_p      vss 18f
cwire_tank_n      tank_n      vss 18f

* control nodes, about 5 um each
cwire_ctl63       ctl63       vss 0.75f
cwire_ctl62       ctl62       vss 0.75f
cwire_ctl61       ctl61       vss 0.75f
cwire_ctl60       ctl60       vss 0.75f
cwire_ctl59       ctl59       vss 0.75f
cwire_ctl58       ctl58       vss 0.75f
cwire_ctl57       ctl57       vss 0.75f
cwire_ctl56       ctl56       vss 0.75f
cwire_ctl55       ctl55       vss 0.75f
cwire_ctl54       ctl54       vss 0.75f
cwire_ctl53       ctl53       vss 0.75f
cwire_ctl52       ctl52       vss 0.75f
cwire_ctl51       ctl51       vss 0.75f
cwire_ctl50       ctl50       vss 0.75f
cwire_ctl49       ctl49       vss 0.75f
cwire_ctl48       ctl48       vss 0.75f
cwire_ctl47       ctl47       vss 0.75f
cwire_ctl46       ctl46       vss 0.75f
cwire_ctl45       ctl45       vss 0.75f
cwire_ctl44       ctl44       vss 0.75f
cwire_ctl43       ctl43       vss 0.75f
cwire_ctl42       ctl42       vss 0.75f
cwire_ctl41       ctl41       vss 0.75f
cwire_ctl40       ctl40       vss 0.75f
cwire_ctl39       ctl39       vss 0.75f
cwire_ctl38       ctl38       vss 0.75f
cwire_ctl37       ctl37       vss 0.75f
cwire_ctl36       ctl36       vss 0.75f
cwire_ctl35       ctl35       vss 0.75f
cwire_ctl34       ctl34       vss 0.75f
cwire_ctl33       ctl33       vss 0.75f
cwire_ctl32       ctl32       vss 0.75f
cwire_ctl31       ctl31       vss 0.75f
cwire_ctl30       ctl30       vss 0.75f
cwire_ctl29       ctl29       vss 0.75f
cwire_ctl28       ctl28       vss 0.75f
cwire_ctl27       ctl27       vss 0.75f
cwire_ctl26       ctl26       vss 0.75f
cwire_ctl25       ctl25       vss 0.75f
cwire_ctl24       ctl24       vss 0.75f
cwire_ctl23       ctl23       vss 0.75f
cwire_ctl22       ctl22       vss 0.75f
cwire_ctl21       ctl21       vss 0.75f
cwire_ctl20       ctl20       vss 0.75f
cwire_ctl19       ctl19       vss 0.75f
cwire_ctl18       ctl18       vss 0.75f
cwire_ctl17       ctl17       vss 0.75f
cwire_ctl16       ctl16       vss 0.75f
cwire_ctl15       ctl15       vss 0.75f
cwire_ctl14       ctl14       vss 0.75f
cwire_ctl13       ctl13       vss 0.75f
cwire_ctl12       ctl12       vss 0.75f
cwire_ctl11       ctl11       vss 0.75f
cwire_ctl10       ctl10       vss 0.75f
cwire_ctl9        ctl9        vss 0.75f
cwire_ctl8        ctl8        vss 0.75f
cwire_ctl7        ctl7        vss 0.75f
cwire_ctl6        ctl6        vss 0.75f
cwire_ctl5        ctl5        vss 0.75f
cwire_ctl4        ctl4        vss 0.75f
cwire_ctl3        ctl3        vss 0.75f
cwire_ctl2        ctl2        vss 0.75f
cwire_ctl1        ctl1        vss 0.75f
cwire_ctl0        ctl0        vss 0.75f
cwire_ctl_dither  ctl_dither  vss 0.75f

* inputs inside the array, about 4 um each
cwire_fine63      fine63      vss 0.6f
cwire_fine62      fine62      vss 0.6f
cwire_fine61      fine61      vss 0.6f
cwire_fine60      fine60      vss 0.6f
cwire_fine59      fine59      vss 0.6f
cwire_fine58      fine58      vss 0.6f
cwire_fine57      fine57      vss 0.6f
cwire_fine56      fine56      vss 0.6f
cwire_fine55      fine55      vss 0.6f
cwire_fine54      fine54      vss 0.6f
cwire_fine53      fine53      vss 0.6f
cwire_fine52      fine52      vss 0.6f
cwire_fine51      fine51      vss 0.6f
cwire_fine50      fine50      vss 0.6f
cwire_fine49      fine49      vss 0.6f
cwire_fine48      fine48      vss 0.6f
cwire_fine47      fine47      vss 0.6f
cwire_fine46      fine46      vss 0.6f
cwire_fine45      fine45      vss 0.6f
cwire_fine44      fine44      vss 0.6f
cwire_fine43      fine43      vss 0.6f
cwire_fine42      fine42      vss 0.6f
cwire_fine41      fine41      vss 0.6f
cwire_fine40      fine40      vss 0.6f
cwire_fine39      fine39      vss 0.6f
cwire_fine38      fine38      vss 0.6f
cwire_fine37      fine37      vss 0.6f
cwire_fine36      fine36      vss 0.6f
cwire_fine35      fine35      vss 0.6f
cwire_fine34      fine34      vss 0.6f
cwire_fine33      fine33      vss 0.6f
cwire_fine32      fine32      vss 0.6f
cwire_fine31      fine31      vss 0.6f
cwire_fine30      fine30      vss 0.6f
cwire_fine29      fine29      vss 0.6f
cwire_fine28      fine28      vss 0.6f
cwire_fine27      fine27      vss 0.6f
cwire_fine26      fine26      vss 0.6f
cwire_fine25      fine25      vss 0.6f
cwire_fine24      fine24      vss 0.6f
cwire_fine23      fine23      vss 0.6f
cwire_fine22      fine22      vss 0.6f
cwire_fine21      fine21      vss 0.6f
cwire_fine20      fine20      vss 0.6f
cwire_fine19      fine19      vss 0.6f
cwire_fine18      fine18      vss 0.6f
cwire_fine17      fine17      vss 0.6f
cwire_fine16      fine16      vss 0.6f
cwire_fine15      fine15      vss 0.6f
cwire_fine14      fine14      vss 0.6f
cwire_fine13      fine13      vss 0.6f
cwire_fine12      fine12      vss 0.6f
cwire_fine11      fine11      vss 0.6f
cwire_fine10      fine10      vss 0.6f
cwire_fine9       fine9       vss 0.6f
cwire_fine8       fine8       vss 0.6f
cwire_fine7       fine7       vss 0.6f
cwire_fine6       fine6       vss 0.6f
cwire_fine5       fine5       vss 0.6f
cwire_fine4       fine4       vss 0.6f
cwire_fine3       fine3       vss 0.6f
cwire_fine2       fine2       vss 0.6f
cwire_fine1       fine1       vss 0.6f
cwire_fine0       fine0       vss 0.6f
cwire_dither      dither      vss 0.6f

.ends varactor_array
