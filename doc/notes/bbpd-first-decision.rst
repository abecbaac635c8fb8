=====================================================
bbpd: the first decision after an idle reference
=====================================================

1. Observation
==============

In every ten-cycle run the first decision after the idle reference came out early although the
divided edge reached the detector 0.6 to 1.4 ps late of the detector bench's balance point, and
the later decisions changed sign about that balance (ten-cycle bench: the start of the run).

2. Measurement
==============

Development decks of 2026-12-22 took the detector bench's deck at each corner unchanged (the
detector, its reference driver, the divider chain that makes fb and fb_b, the DCO core as the
load on q and qb) and held the reference low for 12.4 ns from the start of the run, about as long
as the ten-cycle lock run holds it, before three or eight edges at 4 ns with one fixed pin offset
per deck. Each corner ran at least 22 decks in steps of 0.25 to 2 ps. The decks were run by hand
and are not committed; the detector bench itself is unchanged. The thresholds below lie between
the two pin offsets, fb minus ref at mid-supply, at which the decision changes sign.

=======  ====================  =====================  ========  ======================
Corner   Running threshold     First after idle       Shift     Tail before the edge
=======  ====================  =====================  ========  ======================
tt       -19.63 to -19.36 ps   -15.20 to -14.96 ps    +4.4 ps   0.999 V, running 0.806 V
slow     -29.77 to -29.30 ps   -24.35 to -23.82 ps    +5.5 ps   0.937 V, running 0.770 V
fast     -13.41 to -12.96 ps   -10.70 to -10.23 ps    +2.7 ps   1.066 V, running 0.870 V
=======  ====================  =====================  ========  ======================

The running thresholds agree with the detector bench's balance (-19.6, -29.6 and -13.3 ps). A
divided edge must therefore arrive 2.7 to 5.5 ps later than the balance for the first decision
after an idle reference to come out late, which covers the 0.6 to 1.4 ps of the ten-cycle runs.
At tt, idles of 12.4 ns and 44.4 ns gave the same decisions at every offset from -16.1 to
-23.0 ps.

3. Cause
========

While the reference is low the sampler's tail switch is off, and its tail node charges through
the input pair from the precharged drains towards the input gate voltage less a threshold. In
the running detector that node has only the 2 ns of the reference's low half after each
evaluation to charge, and it starts the next evaluation 0.19 V lower at tt. From the higher
level the input pair starts to conduct later after the reference edge, so the sampler reads fb
later in its rise and calls it early.

A deck at tt with the tail node brought out to a switch that held it at 0.806 V until 0.3 ns
before the first edge gave the first decision's threshold between -19.95 and -19.41 ps, the
running threshold. The tail's level is therefore the cause.

4. Consequence
==============

The shift applies to one decision after the reference has been absent for longer than a
period: at a cold start, and at the return of a lost reference, where the phase error is far
larger than 5 ps and the decision takes one proportional step of at most 0.4 ps (the ten-cycle
correction at kp 31). In lock the reference never idles, and the running threshold, which the
loop and its model use, is unchanged. The detector is left as it is: a tail keeper or reset
that held the node at its running level would move the running threshold and the aperture,
which the data buffers are trimmed to, and would be trimmed again at every corner for one
decision after an idle reference.
