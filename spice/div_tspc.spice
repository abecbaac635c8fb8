* ==============================================================================
* div_tspc.spice  TSPC divide-by-2 with matched q and qb
* ==============================================================================

.subckt div_tspc clk q qb vdd vss

* ------------------------------------------------------------------------------
* TSPC flip-flop, s3 toggles on the rising clk edge
* ------------------------------------------------------------------------------
* s3 is fed back to the first stage directly, because the three stages
* together invert. s3 floats while clk is low, so a deck needs a .nodeset
* or .ic on it for its operating point.

xp1     n1     s3     vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ pulls s1 up through xp2 within half of a 2.25 GHz cycle at the slow corner
xp2     s1     clk    n1     vdd    sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ as xp1
xn3     s1     s3     vss    vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ single device against the two PMOS in series

xp4     s2     clk    vdd    vdd    sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ precharge while clk is low
xn5     s2     s1     n2     vss    sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ fast discharge of s2, sets the s3 rising delay
xn6     n2     clk    vss    vss    sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u     $ as xn5

xp7     s3     s2     vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     $ strong rise and weak fall of s3 balance the q duty cycle to 49 to 50 percent
xn8     s3     clk    n3     vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ as xp7
xn9     n3     s2     vss    vss    sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ as xp7

* ------------------------------------------------------------------------------
* Output split
* ------------------------------------------------------------------------------
* q passes two inverters and qb a transmission gate and one inverter. The
* gate is sized to the delay of xna and xpa, and the weak cross-coupled pair
* pulls the two crossings together.

xna     a      s3     vss    vss    sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u $ small load on the dynamic node s3
xpa     a      s3     vdd    vdd    sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u $ as xna
xnt     c      vdd    s3     vss    sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ delay equal to xna and xpa, q and qb cross within about 10 ps
xpt     c      vss    s3     vdd    sg13_lv_pmos w=0.42u l=0.13u ng=1 m=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ as xnt

xnq     q      a      vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ drives the next clk or the detector, 20 to 30 fF
xpq     q      a      vdd    vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ as xnq
xnqb    qb     c      vss    vss    sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ as xnq
xpqb    qb     c      vdd    vdd    sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u   $ as xnq

xnkq    q      qb     vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ a third of the output stage, aligns without latching
xpkq    q      qb     vdd    vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ as xnkq
xnkqb   qb     q      vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as xnkq
xpkqb   qb     q      vdd    vdd    sg13_lv_pmos w=0.45u l=0.13u ng=1 m=1 ad=0.153p as=0.153p pd=1.58u ps=1.58u $ as xnkq

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------

cwclk   clk    vss    1f                                    $ wire estimate, four clocked gates
cwn1    n1     vss    0.5f                                  $ wire estimate
cws1    s1     vss    0.5f                                  $ wire estimate
cwn2    n2     vss    0.5f                                  $ wire estimate
cws2    s2     vss    0.5f                                  $ wire estimate
cwn3    n3     vss    0.5f                                  $ wire estimate
cws3    s3     vss    1f                                    $ wire estimate, feedback and output split
cwa     a      vss    0.5f                                  $ wire estimate
cwc     c      vss    0.5f                                  $ wire estimate
cwq     q      vss    2f                                    $ wire estimate, 12 um to the pin
cwqb    qb     vss    2f                                    $ wire estimate

.ends div_tspc
