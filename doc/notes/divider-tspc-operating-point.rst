==========================================
div_tspc: operating point did not converge
==========================================

1. Failure
==========

A testbench deck with three div_tspc stages failed its operating
point at the fast corner with "timestep too small", after gmin and source stepping had both
failed.

2. Cause
========

While clk is low at time zero, s3 is driven by neither xp7 nor xn8, so only leakage defines it.
The output split and the feedback to the first stage give that node a loop of high gain and no
defined level.

3. Fix
======

Every deck that holds a div_tspc sets .nodeset v(X.s3)=0 on each instance X. The node is left
dynamic in the cell, because a keeper would load the fastest node of the stage. Any deck that
instantiates div_tspc, the loop decks included, needs the same line.
