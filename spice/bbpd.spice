* ==============================================================================
* bbpd.spice  Bang-bang phase detector, StrongARM sampler and SR latch
* ==============================================================================

.subckt bbpd ref fb fb_b q qb dec vdd vss

* ------------------------------------------------------------------------------
* Data buffers
* ------------------------------------------------------------------------------
* The two inverters on each side delay fb and fb_b by about the sampler's own
* aperture (the latch commits some 50 ps after ref crosses mid-supply), so the
* decision flips within a picosecond of coincidence at tt. They also keep the
* sampler's kickback off the divider outputs. The first stage carries the trim.
* Retrim it whenever the sampler or the second stage is resized, because the
* trip point follows the edge rate at the input pair as well as the delay.
Xa1n fbn   fb    vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ first stage, light load on the divider
Xa1p fbn   fb    vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u $ 1.5 ratio, trimmed for the trip point
Xa2n fbd   fbn   vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ weak on purpose, slows the edge at the input pair
Xa2p fbd   fbn   vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ weak on purpose, slows the edge at the input pair
Xb1n fbbn  fb_b  vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u  $ mirror of the fb side
Xb1p fbbn  fb_b  vdd vdd sg13_lv_pmos w=1.1u l=0.13u ng=1 ad=0.374p as=0.374p pd=2.88u ps=2.88u $ mirror of the fb side
Xb2n fbbd  fbbn  vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u  $ mirror of the fb side
Xb2p fbbd  fbbn  vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ mirror of the fb side

* ------------------------------------------------------------------------------
* StrongARM sampler, clocked by ref
* ------------------------------------------------------------------------------
Xtail tail  ref   vss vss sg13_lv_nmos w=6u   l=0.13u ng=1 ad=2.04p  as=2.04p  pd=12.68u ps=12.68u $ strong tail, short integration phase
Xin1  dp    fbbd  tail vss sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u  $ half the tail, steers it fully at full swing
Xin2  dn    fbd   tail vss sg13_lv_nmos w=3u  l=0.13u ng=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u  $ half the tail, steers it fully at full swing
Xxn1  op    on    dp  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ latch pair, half the input width
Xxn2  on    op    dn  vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p  as=0.51p  pd=3.68u ps=3.68u  $ latch pair, half the input width
Xxp1  op    on    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ holds the high side for the cycle
Xxp2  on    op    vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ holds the high side for the cycle
Xrop  op    ref   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ precharge, 2 ns available
Xron  on    ref   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ precharge, 2 ns available
Xrdp  dp    ref   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ clears the last decision from dp
Xrdn  dn    ref   vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ clears the last decision from dn

* ------------------------------------------------------------------------------
* Late keeper
* ------------------------------------------------------------------------------
* fb moves at the ref edge, so the winning input often turns off just after the
* decision and leaves the low output floating near mid-supply. This footed pair
* finishes it to ground. Its foot waits about 100 ps for ref so that it acts
* after the decision. A keeper on the sampler tail moved the trip point by -7 ps.
Xd1n  rd1   ref   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ delay stage, minimum drive
Xd1p  rd1   ref   vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ delay stage, minimum drive
Xd2n  rd2   rd1   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ delay stage, minimum drive
Xd2p  rd2   rd1   vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ delay stage, minimum drive
Xd3n  rd3   rd2   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ delay stage, minimum drive
Xd3p  rd3   rd2   vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ delay stage, minimum drive
Xd4n  rd4   rd3   vss vss sg13_lv_nmos w=0.5u  l=0.13u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ delay stage, minimum drive
Xd4p  rd4   rd3   vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ delay stage, minimum drive
Xkf   kfoot rd4   vss vss sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ keeper foot
Xkp   op    on    kfoot vss sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ pulls the floating side down
Xkn   on    op    kfoot vss sg13_lv_nmos w=1u  l=0.13u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ pulls the floating side down

* ------------------------------------------------------------------------------
* SR latch and retiming
* ------------------------------------------------------------------------------
* op falls when fb was still low at the ref edge, which sets q. Two inverters
* on each side keep the latch off op and on, because a NAND input's
* capacitance follows the latch state and gave the sampler a threshold that
* moved by 1.6 ps at tt (2.8 ps at slow) with the last decision.
Xbo1  opx   op    vdd vss sg13g2_inv_1   $ minimum load on the sampler
Xbo2  opy   opx   vdd vss sg13g2_inv_1   $ drives one NAND input
Xbn1  onx   on    vdd vss sg13g2_inv_1   $ mirror of the op side
Xbn2  ony   onx   vdd vss sg13g2_inv_1   $ mirror of the op side
Xsq   q     opy   qb  vdd vss sg13g2_nand2_2 $ drive 2 for the core's inverter and 8 fF of wire
Xsqb  qb    ony   q   vdd vss sg13g2_nand2_2 $ drive 2, qb sets the proportional drive

* fbr rises on the falling edge of fb, half a cycle after q has settled. Its
* inverter hangs on the fb pin, not on fbn, to keep the data buffers light.
Xrti  fbr   fb    vdd vss sg13g2_inv_1   $ drive 1, one flop clock pin
Xret  dec   fbr   q   vdd vdd vss sg13g2_dfrbpq_1
Xdum  fbbx  fb_b  vdd vss sg13g2_inv_1   $ matches the retiming inverter on fb

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw1   fbn   vss 0.5f   $ wire estimate
Cw2   fbbn  vss 0.5f   $ wire estimate
Cw3   fbd   vss 0.5f   $ wire estimate
Cw4   fbbd  vss 0.5f   $ wire estimate
Cw5   op    vss 1f     $ wire estimate
Cw6   on    vss 1f     $ wire estimate
Cw7   dp    vss 0.5f   $ wire estimate
Cw8   dn    vss 0.5f   $ wire estimate
Cw9   tail  vss 0.5f   $ wire estimate
Cw10  q     vss 3f     $ wire estimate, route to the proportional pairs
Cw11  qb    vss 3f     $ wire estimate, route to the proportional pairs
Cw12  dec   vss 1f     $ wire estimate
Cw13  kfoot vss 0.5f   $ wire estimate
Cw14  rd4   vss 0.5f   $ wire estimate
Cw15  fbr   vss 0.5f   $ wire estimate
Cw16  opx   vss 0.5f   $ wire estimate
Cw17  opy   vss 0.5f   $ wire estimate
Cw18  onx   vss 0.5f   $ wire estimate
Cw19  ony   vss 0.5f   $ wire estimate

.ends bbpd
