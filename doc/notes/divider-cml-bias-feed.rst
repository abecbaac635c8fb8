============================================
div_cml: clock bias pumped off its set point
============================================

1. Failure
==========

The first bias feed from vb to each clock gate was one sg13_lv_pmos (0.3u, l=1u) with its gate
at vss. With 0.33 V peak on the clock gate at tt, the mean gate voltage settled 90 mV below vb.
The first divider then ran at a lower tail current than the replica set, and the second
divider's gate mean sat 50 mV low as well.

2. Cause
========

A single PMOS conducts more while the clock gate is above vb, because the gate node is then its
source. Over a cycle the feed removes charge from the gate node, so the mean falls until the two
half-cycles balance.

3. Fix
======

Each feed is now a transmission gate (PMOS 0.5u and NMOS 0.3u, both l=0.3u). The NMOS conducts
more in the other half-cycle and the two errors largely cancel. In the final cell at tt,
clocked at 8 GHz, the gate mean of the second divider sits 6 mV above vb. The gate also lowers
the feed to about 17 kohm at tt, so the bias settles within the first 8 ns of a testbench run.
