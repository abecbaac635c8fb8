==========================
bias_cgm: constant-gm bias
==========================

1. Design
=========

The core is a constant-gm loop. A diode-connected NMOS (xmn1, 10u/1u) and a four-times wider
NMOS (xmn2) with a 2.0 kohm rsil resistor in its source share one gate, and a 1:1 PMOS mirror
(10u/1u, m=4) closes the loop at 50 uA per branch. Each output has its own PMOS leg (m=8, twice a
core branch) feeding a diode-connected sg13_lv_nmos w=10u l=0.5u, so every ibias node carries
100 uA. A block mirrors an output with l=0.5u devices, 10u of width per 100 uA.

The rsil temperature coefficient largely cancels the mobility drift, so the reference stays within
5 % of its room value from -40 to 125 C at tt. Process and resistor corners move it by -20 % and
+36 %.

A PMOS leg (xmsense, 1/20 of a core branch) senses the core current against a sink of 1 to 2 uA.
While the core is off, the NOR of that sense node and en_b drives xmsk, which pulls the PMOS
gates down and starts the loop. Once the core runs, the sense node rises to within 60 mV of vdda
and the start-up is off.

With en low, xmeoff parks the PMOS gates at vdda, and NMOS clamps pull n1, the start-up node and
the three outputs to vss. The block then draws only leakage, listed in section 3.

The ports are listed below.

==========  =========  =====================================================
Port        Direction  Function
==========  =========  =====================================================
en          input      enable, CMOS level, high runs the bias
ibias_dco   output     100 uA reference node for the DCO tail
ibias_div   output     100 uA reference node, shared by both div_cml stages
ibias_buf   output     100 uA reference node for the output buffer
vdda, vss   supply     analog supply, ground
==========  =========  =====================================================

2. Testbench
============

The bias testbench raises en through an sg13g2_inv_1 and loads each output with a tail mirror and a
wire estimate. The mirror is m=25 for the DCO, as in dco_core. For both dividers (m=50) and the
buffer (m=125) it is estimated from their power budgets. The mirror drains sit on a separate
supply. The testbench prints the figures below.

==============  ====================================================================================
Figure          Definition
==============  ====================================================================================
settle_us       time from the 50 % point of en to every output staying within 1 % of its final value
i_ref_ua        drain current of the ibias_dco diode over the last 100 ns of the run
start_ok        1 when that current exceeds 50 uA, else the bench fails after printing 0
power_mw        mean power drawn from vdda over the last 100 ns, mirrors excluded
off_current_ua  vdda current from 10 to 90 ns, before en rises
off_output_mv   highest output voltage before en rises
==============  ====================================================================================

The deck uses Gear integration. With the default trapezoidal rule the supply current drifted by a
few uA over microseconds while every node voltage stood still, an artefact of the large mirror
gate capacitance.

3. Results
==========

The table gives the bench figures at the three corners and at the crossings run once by hand. The
core started in every case, and no output rose above 0.1 mV while en was low.

==========================  ==========  ===========  ==========  ================
Case                        i_ref (uA)  settle (ns)  power (mW)  off current (uA)
==========================  ==========  ===========  ==========  ================
tt, 1.20 V, 27 C            100.7       46           0.48        0.034
slow, 1.14 V, 125 C         80.9        61           0.37        0.40
fast, 1.26 V, -40 C         137.4       35           0.69        0.012
ss, 1.14 V, -40 C, res_wcs  81.7        42           0.37        0.0005
ff, 1.14 V, 125 C, res_bcs  124.7       52           0.57        2.6
ss, 1.20 V, 27 C, res_bcs   119.1       40           0.57        0.008
ff, 1.20 V, 27 C, res_wcs   87.5        51           0.42        0.12
tt, 1.20 V, -40 C           105.4       39           0.51        0.003
tt, 1.20 V, 125 C           101.8       57           0.49        1.1
==========================  ==========  ===========  ==========  ================

The core also started with en held high while vdda ramped from 0 V in 1 us, at the three corners
and at the first two crossings of the table.
