Dither duty: alternate clock edges from the 250 MHz divider
===========================================================

1. Failure
----------

In the sdm1 bench the dither duty of each word depended on which phase of the
250 MHz divider its pattern ran against. At the word 128 the two phases read
-1.10 and +1.89 LSB at tt (``signoff sim signoff/jasil.toml sdm1 --corner tt``,
2026-12-21, schematic, the dither flop's pull-down at 0.69 um), where a fixed
edge skew moves both runs the same way.

2. Cause
--------

The divider's clock input loads clk more on one edge than on the next, because
its internal nodes discharge through the clocked devices on every other edge.
In the same run the rising clk pin crossed 0.6 V 5 to 7 ps later on alternate
edges and 0.8 V 9 to 16 ps later. sdm1's clock buffer switches in the upper
part of that edge, so alternate edges reached dither 13 to 17 ps apart at tt.

A first-order pattern of short period starts its odd-length high runs on
edges of one parity only, so each of them is lengthened or shortened by the
whole alternation. At the word 128 one high run of one cycle falls in every
four nanoseconds, and 23 ps of alternation moves the duty by 1.5 LSB. Words of
long period, such as the loop's usual fractions, mix both parities and average
most of it out.

A four-inverter clock buffer whose first stage switches near 0.4 V was tried on
a hand-run deck of the clock buffer, the flops and the output stage
(development runs at tt, 2026-12-21, schematic). It cut the alternation at ck
from 14 to 11 ps, because the input devices need the upper part of the edge
to switch at all. It was not kept.

3. Fix
------

None in sdm1. The alternation comes from the shared clock node, so it must be
removed there: sdm1 clocked from a node that does not carry the divider's
input (clk500_b of the 500 MHz divider drives nothing today), a buffer ahead
of the 250 MHz divider, or a faster clk500 edge. The sdm1 bench runs every
word at both phases of the divider and prints half the difference of the two
runs as clock_parity_lsb, and the row sdm1_dither_duty on the worse run stays
open until the clock is changed.
