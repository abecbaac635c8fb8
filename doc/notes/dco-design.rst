==========================================
dco_core: LC oscillator core and tank plan
==========================================

1. Design
=========

The core is a complementary cross-coupled LC oscillator. The PMOS pair is DC
cross-coupled and sets the tank common mode. The NMOS pair takes its gates from
the opposite tank node through 300 fF cap_cmim and is biased through 1.4 kohm
rsil from vb, which sits 0.3 V below vdda on a wide PMOS diode. The NMOS sources
share a tail mirror of m=40 from ibias (a 4 mA ceiling), reached through a
2.1 kohm and 940 fF filter that keeps the tail's second-harmonic kickback off the
ibias line. At tt the core draws about 2.7 mA.

The tank is the off-block coil (1.0 nH differential, Q = 10 at 8 GHz and 27 C,
15 fF to ground at each end), the fine varactor array, the coarse bank, 31 pairs
of proportional units, one 2.1 fF fixed cap_cmim across the tank, the inputs of
the first div_cml and of the cml_buffer, and wire. The coil model is built from
ideal L, R and C because the PDK has no inductor. Its series resistor carries
the metal temperature coefficient of 3.5e-3/K about 27 C.

The coarse bank has 15 units in binary groups. Each unit is a cap_cmim from
each tank node to a plate, with an NMOS switch between the two plates. A high
coarse bit opens the switches of its group, so the frequency rises with the
code. Long, narrow pull devices hold the plates at vss when the switch is closed
and at vdda when it is open.

A proportional unit is an NMOS varactor (drain and source on node x, gate on the
drive) behind a minimum series cap_cmim, with a shunt cap_cmim at x. The
coupling of 2.1 fF against about 21 fF scales the varactor's 1 fF step, and its
mismatch, by about 1/100. One unit moves its tank node by 10 aF, and a pair of
units (one on each tank node) by 5 aF differential, about 50 kHz. kp bit i
selects group i, which holds 2^i pairs split into two halves. pd_qb drives a
sg13g2_inv_4 and a sg13g2_inv_16, whose output is the complement of pd_q. Each
selected half reaches that net through a transmission gate. Each deselected
half is cut off and parked, half a at vdda (high capacitance) and half b at vss
(low), so that a deselected group adds nothing to the step and the gear shifts
leave the centre frequency in place. pd_q carries a matching sg13g2_inv_4 to
keep the detector's latch balanced.

The ports are listed below.

==========================  =========  ==============================================
Port                        Direction  Function
==========================  =========  ==============================================
tank_p, tank_n              analog     tank nodes, to the coil, array and loads
coarse3 .. coarse0          input      coarse band, CMOS on vdd, high raises frequency
kp4 .. kp0                  input      proportional groups, high selects 2^i pairs
pd_q, pd_qb                 input      detector bit and complement, pd_q high raises
                                       frequency
ibias                       input      100 uA reference node (diode 10u/0.5u)
vdda, vss                   supply     analog supply, ground
==========================  =========  ==============================================

2. Sizes
========

The sizes that set the figures are given below. Every MOS is l=0.13u unless
stated.

===========================  ====================================  =========================================
Element                      Size                                  Reason
===========================  ====================================  =========================================
PMOS pair                    3u x 19 each side                     common mode 0.51 V at rest at tt
NMOS pair                    2u x 12 each side                     gm near the PMOS pair
NMOS gate coupling           cap_cmim 14u x 14u, rsil 0.5u x 100u  0.8 of the swing at the gate, 1 ns bias
vb diode                     PMOS 5u x 32, l=0.5u, 10 uA           vb = vdda - 0.3 V
Tail                         10u x 40, l=0.5u                      4 mA ceiling, 10u per 100 uA
Coarse unit                  2 x cap_cmim 3.1u, NMOS 8u            4.9 fF differential, Q near 38 closed
Proportional unit            cap_cmim 1.14u and 3.4u, NMOS         1/100 coupling, 1 fF varactor step
                             0.5u x 0.235u
Proportional drive           inv_4, inv_16, gates 4u and 6u        every half within 10 ps of the others
                             for group 4
Fixed capacitance            cap_cmim 1.14u across the tank        centres band 8 on 8.0 GHz
===========================  ====================================  =========================================

3. Testbenches
==============

Three benches use the core or its coil. The dco and pstep benches place the
core with the coil, the fine array, bias_cgm, the first div_cml (its output
loaded by 24 fF for the second divider's input), the cml_buffer with 150 fF on
each output and the 3 fF wires of jasil_analog. Every control is an ideal level
behind 1 kohm.

The dco bench runs one transient per point. A 15 mA, 20 ps differential kick on
the tank starts the oscillator near its final swing, the time step is fixed at
1/50 of an 8 GHz period with trapezoidal integration, and the frequency is taken
over the whole periods between 0.3 and 0.75 ns. The fitted lag of the
trapezoidal rule at that step (0.13 %) is removed. The points are both fine ends
of every band (fine word 0, and fine word 64 with dither), fine words 32 and 64
in band 8, and band 8 with fine word 32 at -40 C, 125 C, 1.14 V and 1.26 V,
where these differ from the corner. The pstep bench runs an .ac of the
differential tank admittance in six states (kp = 31, 3 and 0, each with pd_q
low and high) in one deck, so that all states see the same mismatch sample. The
coil bench drives the coil differentially and in common mode.

The figures are defined below.

===================  ======================================================================
Figure               Definition
===================  ======================================================================
band_low_ghz         lowest frequency over all bands (fine word 0)
band_high_ghz        highest frequency over all bands (fine word 64, dither high)
band_overlap_mhz     smallest top of band k less bottom of band k + 1
band_step_mhz        mean band step, taken at both ends of the fine range
fine_range_mhz       band 8, fine word 64 less fine word 0
unit_mhz             band 8, fine word 32, dither high less dither low
f_mid_ghz            band 8, fine word 32
drift_mhz            f_mid at -40 C less f_mid at 125 C
vdd_low_mhz          f_mid at 1.14 V less f_mid at the corner supply
vdd_high_mhz         f_mid at 1.26 V less f_mid at the corner supply
power_mw             core supply power at band 8, fine word 32
step_khz             kp = 31, frequency with pd_q high less with pd_q low
step3_khz            the same at kp = 3
sign                 1, 0 or -1 with the sign of step_khz
step_ps              phase moved in one 4 ns reference cycle by half of step_khz
center_shift_khz     shift of the mean of both pd_q states from kp = 0 to kp = 31
q_8g, l_nh           Q and inductance of the coil's series branch at 8 GHz
===================  ======================================================================

In pstep the tank frequency f0 is where the susceptance B crosses zero, the tank
capacitance C is half of dB/d(omega) there, a state's capacitance is B/omega at
f0, and a capacitance change dC moves the frequency by -f0 dC / (2C). In the
coil bench the common-mode admittance gives the shunt capacitance, which is
removed from the differential admittance before Q and L are read.

4. Results
==========

The figures below come from the schematic, one run at each corner. CPU time is
for one run on one core.

===================  ==========  ==========  ==========
Figure               tt          slow        fast
===================  ==========  ==========  ==========
band_low_ghz         7.401       7.301       7.410
band_high_ghz        8.701       8.717       8.650
band_overlap_mhz     444         454         492
band_step_mhz        49.6        56.5        42.9
fine_range_mhz       544         555         584
unit_mhz             8.52        8.69        8.75
f_mid_ghz            7.997       7.956       7.977
drift_mhz            60.3        113.7       6.4
vdd_low_mhz          27.8        0           65.5
vdd_high_mhz         -23.8       -26.9       0
power_mw             3.24        2.66        4.19
dco CPU (s)          179         182         172
step_khz             1581        1510        1636
step3_khz            144.6       134.3       153.8
step_ps              0.396       0.382       0.407
center_shift_khz     -2.8        -2.8        -2.1
pstep CPU (s)        11          12          10
q_8g                 10.00       7.45        13.06
l_nh                 1.000       1.000       1.000
===================  ==========  ==========  ==========

Over 20 mismatch samples at tt, step_khz ranged from 1563 to 1602 (sigma 11.6,
0.7 %) and step3_khz from 141.3 to 146.9, the sign never changed, and
center_shift_khz ranged from -14.1 to 4.8. That run took 220 s of CPU.

The bands cover 7.8 to 8.2 GHz at every corner with 390 MHz or more to spare
at each end, and adjacent bands overlap by at least 440 MHz. At the slow corner
the drift is 114 MHz. That is above the 100 MHz at which the architecture would
widen the fine range, but 40 % of the slow-corner fine range (222 MHz) still
exceeds half a band step, one count and the drift together (28 + 31 + 114 =
173 MHz).

5. Loop gain and waveforms
==========================

The small-signal loop gain is (k gm_n + gm_p) / 2 over the tank's parallel
conductance at resonance, where k is the share of the tank swing that reaches
the NMOS gates. The conductance is taken from an .ac at rest and includes the
0.32 mS that the RF model of the fine array adds at fine word 32, which the
transient model does not carry. The table gives it at three points of the
tuning range.

===========================  ==========  ==========  ==========
Corner                       band 0,     band 8,     band 15,
                             fine 0      fine 32     fine 64
===========================  ==========  ==========  ==========
tt                           2.32        2.58        2.89
slow                         1.45        1.66        1.92
fast                         3.33        3.60        3.91
ss, 1.14 V, -40 C, wcs       1.85        2.07        2.35
ff, 1.14 V, 125 C, bcs       1.78        1.97        2.19
ss, 1.14 V, 125 C, bcs       1.59        1.79        2.03
ff, 1.26 V, -40 C, wcs       2.94        3.23        3.58
===========================  ==========  ==========  ==========

At the slow corner, in band 0 with fine word 0, an oscillation started from a
20 aC kick grows about fivefold every 0.67 ns and reaches its full swing within
4 ns. The steady waveforms in band 8 with fine word 32 are given below.

=====================================  ==========  ==========  ==========
Quantity                               tt          slow        fast
=====================================  ==========  ==========  ==========
Differential swing, peak (V)           1.08        0.80        1.25
Each tank node, min to max (V)         0.08-1.15   0.15-0.95   0.03-1.28
Tank common mode (V)                   0.59        0.54        0.63
NMOS gate, min to max (V)              0.49-1.37   0.59-1.26   0.48-1.46
Core current (mA)                      2.7         2.3         3.3
=====================================  ==========  ==========  ==========

6. Crossings
============

The corner crossings were run once by hand with the same netlists. The
transients use the bench's kick and step but read 0.5 to 1.1 ns and carry no
correction for the trapezoidal lag, which would add about 10 MHz.

================================  ==========  ==========  ==========  ==========
Figure                            ss, 1.14 V  ff, 1.14 V  ss, 1.14 V  ff, 1.26 V
                                  -40 C, wcs  125 C, bcs  125 C, bcs  -40 C, wcs
================================  ==========  ==========  ==========  ==========
Band 0, fine 0 (GHz)              7.452       7.386       7.561       7.171
Band 8, fine 32 (GHz)             8.061       7.984       8.168       7.765
Band 15, fine 64, dither (GHz)    8.776       8.694       8.868       8.479
step_khz                          1520        1628        1581        1572
center_shift_khz                  -2.8        -2.8        -3.0        -2.0
================================  ==========  ==========  ==========  ==========

7. Open items
=============

The items below are not met or are left to others.

- The loop gain at the slow corner is 1.45 to 1.92 over the tuning range, short
  of the 2 that the architecture asks for (see the note on start-up gain at the
  slow corner). Without the RF loss of the fine array it is 1.56 to 2.11.
- The NMOS gates peak at 1.37 V at tt and 1.46 V at the fast corner, while the
  drain of the same device is near its minimum, so the gate-drain voltage
  reaches 1.43 V. This has not been checked against the kit's voltage limits.
- The proportional drive crosses mid-supply 142 to 149 ps after pd_q at tt and
  203 to 213 ps at the slow corner. With the detector's own latency the
  correction starts later than 150 ps after the reference edge (see the note on
  the delay of the proportional drivers).
- After the start kick the frequency rises by about 13 MHz over the first 9 ns
  at tt while vb settles (see the note on frequency drift after start-up). The
  dco bench reads the first nanosecond.
- The supply sensitivity at the fast corner is about -540 MHz/V (65 MHz between
  1.14 and 1.26 V). The tail runs below its ceiling, so the current and the
  swing follow vdda.
