* ==============================================================================
* div_cml.spice  CML master-slave divide-by-2, AC-coupled clock
* ==============================================================================

.subckt div_cml in_p in_n out_p out_n ibias vdd vss

* ------------------------------------------------------------------------------
* Clock coupling and tail bias
* ------------------------------------------------------------------------------
* The clock is AC-coupled because the tank sits near vdd/2 while the second
* instance is fed from a CML output near vdd. The clock transistors below are
* the latch tails, so their gate bias vb is the Vgs of a replica carrying a
* current mirrored from ibias.

xccp    in_p   ckp    cap_cmim w=6.3u l=6.3u                $ 60 fF, about 0.6 of the swing reaches ckp
xccn    in_n   ckn    cap_cmim w=6.3u l=6.3u                $ as xccp

xpfp    ckp    vss    vb     vdd    sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ bias feed, transmission gate so the swing does not pump ckp off vb
xnfp    ckp    vdd    vb     vss    sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ about 17 kohm with xpfp at tt, time constant near 2 ns
xpfn    ckn    vss    vb     vdd    sg13_lv_pmos w=0.5u l=0.3u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ as xpfp
xnfn    ckn    vdd    vb     vss    sg13_lv_nmos w=0.3u l=0.3u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ as xnfp

xnmir   pbias  ibias  vss    vss    sg13_lv_nmos w=3u l=0.5u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u      $ 30 uA from ibias, 10u per 100 uA
xpdio   pbias  pbias  vdd    vdd    sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ long channel for a 1:1 copy
xpmir   vb     pbias  vdd    vdd    sg13_lv_pmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ as xpdio
xnrep   vb     vb     vss    vss    sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ 50 uA/um replica, each 10u tail idles at 0.39 mA at tt
xcvb    vb     vss    cap_cmim w=8.2u l=8.2u                $ 100 fF holds vb against the clock feedthrough of both sides

* ------------------------------------------------------------------------------
* Master latch, tracks while in_n is high
* ------------------------------------------------------------------------------

xrmp    vdd    mp     vss    rsil w=0.75u l=100u            $ 930 ohm at tt, divides to 9 GHz both at the slow corner and at ss with res_bcs
xrmn    vdd    mn     vss    rsil w=0.75u l=100u            $ as xrmp
xndm1   mn     out_n  tm     vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ overturns the latch within 55 ps at 9 GHz at the slow corner
xndm2   mp     out_p  tm     vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ as xndm1
xnlm1   mn     mp     hm     vss    sg13_lv_nmos w=7u l=0.13u ng=2 m=1 ad=1.33p as=2.38p pd=7.76u ps=15.36u    $ hold gain against a weak clock, second divider at 125 C with res_bcs
xnlm2   mp     mn     hm     vss    sg13_lv_nmos w=7u l=0.13u ng=2 m=1 ad=1.33p as=2.38p pd=7.76u ps=15.36u    $ as xnlm1
xncm1   tm     ckn    vss    vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ clocked tail, 17x the replica
xncm2   hm     ckp    vss    vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ as xncm1

* ------------------------------------------------------------------------------
* Slave latch, tracks while in_p is high
* ------------------------------------------------------------------------------

xrsp    vdd    out_p  vss    rsil w=0.75u l=100u            $ as xrmp
xrsn    vdd    out_n  vss    rsil w=0.75u l=100u            $ as xrmp
xnds1   out_n  mp     ts     vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ as xndm1
xnds2   out_p  mn     ts     vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ as xndm1
xnls1   out_n  out_p  hs     vss    sg13_lv_nmos w=7u l=0.13u ng=2 m=1 ad=1.33p as=2.38p pd=7.76u ps=15.36u    $ as xnlm1
xnls2   out_p  out_n  hs     vss    sg13_lv_nmos w=7u l=0.13u ng=2 m=1 ad=1.33p as=2.38p pd=7.76u ps=15.36u    $ as xnlm1
xncs1   ts     ckp    vss    vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ as xncm1
xncs2   hs     ckn    vss    vss    sg13_lv_nmos w=10u l=0.13u ng=2 m=1 ad=1.9p as=3.4p pd=10.76u ps=21.36u   $ as xncm1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwinp   in_p   vss    1.5f                                  $ wire estimate, 10 um pin to xccp
cwinn   in_n   vss    1.5f                                  $ wire estimate
cwckp   ckp    vss    2f                                    $ wire estimate, 12 um to two tail gates and the bias feed
cwckn   ckn    vss    2f                                    $ wire estimate
cwmp    mp     vss    3f                                    $ wire estimate, 20 um master to slave
cwmn    mn     vss    3f                                    $ wire estimate
cwoutp  out_p  vss    4f                                    $ wire estimate, 25 um slave to master and pin
cwoutn  out_n  vss    4f                                    $ wire estimate
cwtm    tm     vss    0.5f                                  $ wire estimate
cwhm    hm     vss    0.5f                                  $ wire estimate
cwts    ts     vss    0.5f                                  $ wire estimate
cwhs    hs     vss    0.5f                                  $ wire estimate
cwvb    vb     vss    1f                                    $ wire estimate
cwpb    pbias  vss    0.5f                                  $ wire estimate

.ends div_cml
