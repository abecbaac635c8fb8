=============
Divider chain
=============

1. Design
=========

The chain divides the 8 GHz tank by 32. Two div_cml stages halve it to 4 GHz and 2 GHz,
cml2cmos turns the 2 GHz CML pair into one rail-to-rail clock, and three div_tspc stages halve
that to 1 GHz, 500 MHz and 250 MHz. The second div_tspc output is the 500 MHz tap to sdm1, and
the third stage gives fb and fb_b to bbpd, with fb also going to the logic.

Each div_cml is a master-slave pair of CML latches with rsil loads. The clock is AC-coupled
through a 60 fF cap_cmim on each side, because the tank sits near vdd/2 and the second stage
is fed from a CML output near vdd. There is no separate clock pair. Each latch has two clocked
tail transistors, one under the data pair and one under the latch pair, so the stack is two
transistors high. Their gate bias vb is the Vgs of a replica fed with 30 uA mirrored from
ibias, so the tails idle at a fixed multiple of ibias and draw more when the clock swing is
large. The slave latch is transparent while in_p is high, so every output edge follows a
rising crossing of in_p against in_n.

cml2cmos compares in_p with in_n in two mirror-loaded NMOS pairs of opposite sense. Each
amplifier output passes two inverters, and a half-strength cross-coupled pair joins the two
sides before the output stage. out is in phase with in_p.

div_tspc is a nine-transistor TSPC flip-flop whose inverting output s3 is fed back to its
input, so s3 toggles on each rising clk edge. q is taken from s3 through two inverters and qb
through a transmission gate and one inverter, and a weak cross-coupled pair pulls the two
crossings together.

2. Ports
========

The ports of the three cells are listed below, in subcircuit order.

==========  ==========================  =========  ==============================================
Cell        Port                        Direction  Function
==========  ==========================  =========  ==============================================
div_cml     in_p, in_n                  input      clock, tank or previous div_cml, AC-coupled
div_cml     out_p, out_n                output     half-rate CML pair, edges on rising in_p - in_n
div_cml     ibias                       input      ibias_div gate node, 30 uA taken per instance
div_cml     vdd, vss                    supply     vdda in the loop, ground
cml2cmos    in_p, in_n                  input      CML pair from the second div_cml
cml2cmos    out                         output     rail-to-rail clock in phase with in_p
cml2cmos    vdd, vss                    supply     digital supply, ground
div_tspc    clk                         input      rail-to-rail clock, rising edge active
div_tspc    q, qb                       output     half-rate clock and its complement
div_tspc    vdd, vss                    supply     digital supply, ground
==========  ==========================  =========  ==============================================

3. Testbenches
==============

Every testbench takes ibias_div from bias_cgm and loads each block with the next one. A tank
clock is a sine of 0.5 V peak on each side about vdd/2, behind 200 ohm on each side (250 ohm in
the chain testbench, the coil's loss resistance seen from one side). The div_tspc testbench is
clocked at 2.25 GHz by a 30 ps pulse behind 200 ohm and an sg13g2_inv_2. bbpd with its ref
held low loads fb and fb_b, an sg13g2_buf_4 stands for the clock pin of sdm1, and the nets
carry the same wire estimates as the loop decks. Each transient pulls 0.3 mA from one output
of each div_cml for 100 ps to start it, and every div_tspc gets .nodeset on s3. Figures are
taken after 8 ns (2 ns in the div_tspc testbench), when the clock coupling has settled.

The figures are defined below.

=============  ========  =================================================================================
Figure         Bench     Definition
=============  ========  =================================================================================
ratio_9g       div_cml   first div_cml output cycles over tank cycles at 9.0 GHz, counted edge by edge
ratio_7g       div_cml   the same at 7.0 GHz
ratio2_9g      div_cml   second div_cml output cycles over first div_cml cycles at 9.0 GHz
ratio2_7g      div_cml   the same at 7.0 GHz
swing_mv       div_cml   half the mean peak-to-peak of out_p - out_n of the first div_cml at 8 GHz
swing2_mv      div_cml   the same for the second div_cml
power_mw       div_cml   mean supply power of both div_cml instances at 8 GHz
c_in_ff        div_cml   Im(Y)/(2 pi f) at 8 GHz on one tank side, both sides driven in antiphase, .ac
duty_pct       cml2cmos  share of time out spends above vdd/2
delay_ps       cml2cmos  mean time from a rising crossing of in_p - in_n to the out rise it produces
power_mw       cml2cmos  mean supply power of cml2cmos
ratio          div_tspc  first stage q cycles over clk cycles
ratio_chain    div_tspc  fb cycles over clk cycles
duty_pct       div_tspc  share of time fb spends above vdd/2
power_mw       div_tspc  mean supply power of the three stages
delay_fb_ps    divider   mean time from a rising tank crossing to the fb rise it produces
delay_500_ps   divider   the same to the 500 MHz tap
edge_fb_ps     divider   median 20 to 80 % rise time of fb
fb_skew_ps     divider   mean of each fb_b fall at vdd/2 less the fb rise nearest to it
power_mw       divider   mean supply power of the whole chain, bias and loads excluded
=============  ========  =================================================================================

A delay is traced back one stage at a time. Each output edge is matched to the latest trigger
edge before it (a rising crossing of in_p - in_n for div_cml and cml2cmos, a rising clk for
div_tspc), and the chain delay is the output edge less the tank edge reached at the end. This
holds while every stage is faster than the period of its own trigger, which the chain
testbench shows with margin at every corner (the first div_cml takes 31 to 50 ps of a 125 ps
period).

4. Results
==========

The figures below come from signoff sim at each corner.

========  =============  =====  =====  =====  =====
Bench     Figure         tt     slow   fast   Unit
========  =============  =====  =====  =====  =====
div_cml   ratio_9g       0.5    0.5    0.5
div_cml   ratio_7g       0.5    0.5    0.5
div_cml   ratio2_9g      0.5    0.5    0.5
div_cml   ratio2_7g      0.5    0.5    0.5
div_cml   swing_mv       545    343    661    mV
div_cml   swing2_mv      732    620    833    mV
div_cml   power_mw       5.01   3.06   7.91   mW
div_cml   c_in_ff        26.6   26.3   26.2   fF
cml2cmos  duty_pct       50.7   50.9   50.4   %
cml2cmos  delay_ps       175    256    124    ps
cml2cmos  power_mw       0.66   0.48   0.90   mW
div_tspc  ratio          0.5    0.5    0.5
div_tspc  ratio_chain    0.125  0.125  0.125
div_tspc  duty_pct       49.6   49.6   49.8   %
div_tspc  power_mw       0.29   0.25   0.33   mW
divider   delay_fb_ps    822    1142   594    ps
divider   delay_500_ps   623    865    452    ps
divider   edge_fb_ps     81     111    57     ps
divider   fb_skew_ps     6.9    10.6   5.4    ps
divider   power_mw       5.91   3.75   9.06   mW
========  =============  =====  =====  =====  =====

At tt the two div_cml instances and cml2cmos draw 5.7 mW against a budget of 8 mW, and the
three div_tspc stages draw 0.29 mW against 1.5 mW.

5. Crossings
============

The div_cml and chain testbenches were run once at the crossings that the corners leave out,
by hand with signoff's header edited for each one.

The figures of the two testbenches at each crossing are listed below. Every ratio read 0.5
at 7.0 and 9.0 GHz.

================  =======  ======  ======  ========  ========  =======  ===========  ==========
Crossing          Process  Supply  Temp    Passives  swing_mv  c_in_ff  delay_fb_ps  fb_skew_ps
================  =======  ======  ======  ========  ========  =======  ===========  ==========
slow and cold     ss       1.14 V  -40 C   wcs       393       27.4     1078         15.5
fast, hot, low    ff       1.14 V  125 C   bcs       485       25.2     747          6.7
ss, low R and C   ss       1.14 V  125 C   bcs       404       24.5     1094         10.6
ff, high R and C  ff       1.26 V  -40 C   wcs       642       28.4     618          5.4
================  =======  ======  ======  ========  ========  =======  ===========  ==========

6. Margins
==========

In hand runs of the div_cml testbench deck, both div_cml stages divide from 7.0 to 9.0 GHz with
the tank at 0.5 V peak on each side at every corner and crossing above. At the slow corner the
first div_cml still divides at 9.2 GHz but not at 9.5 GHz, and at 9.0 GHz it needs more than
0.35 V peak. At the fast corner it divides at 7.0 GHz down to 0.25 V peak. At ss with res_bcs
the second div_cml fails at 9.5 GHz. The first div_tspc toggles at 3.5 GHz at the slow
corner.

7. Use in other decks
=====================

Any deck that holds a div_tspc must set .nodeset v(X.s3)=0 on each instance X, and any
noiseless deck that starts the CML dividers from their operating point must break their
symmetry, for example with a short current pull on one output. The load on the tank is given
in divider-loads.rst.
