=====================================
sdm1: strobe flop took load too early
=====================================

1. Failure
==========

When the sdm1 testbench's clk came from a kit inverter that also drives the 250 MHz divider,
the run at the slow corner failed with no node moving after any clock edge. The strobe flop
went high at the edge before the loading edge, so en never rose and the register kept its
reset word.

2. Cause
========

The testbench raises load 0.3 ns after the loop-clock edge's successor, as the logic in the
loop decks does. With the divider on clk the pin's edge took 150 ps (20 to 80 %), and the
flops' clock rose 237 ps after the pin. Load reached the strobe flop's input 32 ps after its
clock, before s2 had discharged, so the flop took the new level at the wrong edge.

3. Fix
======

Load now enters through one inverter with 0.4u channels, and both the strobe flop and en take
that delayed copy (en is the NOR of load_b and the flop's output). The strobe flop and the
register run on their own clock branch. At the slow corner en now rises 330 ps after that
branch's edge at the earliest and the register loads once per pulse at every corner.
