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

The 250 MHz stage is clocked through a buffer of its own, clk_buf: two
inverters, whose first gate (about 2 fF) is all that clk500 sees of the stage,
where its clocked gates put about 13 fF. The second inverter carries the
alternating load. The same deck, with the buffer and a 5 ps maximum step, gave
half the difference of the two phases as 0.0006 LSB at tt, against 0.87 LSB
without the buffer with the same step (hand runs of the bench's deck,
2026-12-21, schematic; the 100 ps step of the bench at the time overstated the
alternation, doc/notes/sdm1-bench-time-step.rst). With the bench's 20 ps step
and the 0.72 um pull-down the two phases differ by at most 0.025 LSB at any
corner, and the worst duty at either phase is +0.04, -0.06 and +0.08 LSB at tt,
slow and fast (hand runs of the bench's deck, 2026-12-21, schematic).

The buffer adds its two stages to the chain delay, so fb now rises about 90 ps
later after the clk500 edge at tt, and the fine word, retimed on the falling
fb edge, reaches its unit that much later. The arrival bench reads the fine unit
less the dither unit as +119, +155 and +86 ps at tt, slow and fast, within the
250 ps of arrival_skew (``signoff sim signoff/jasil.toml arrival``, one corner
a run, 2026-12-21, schematic). Every deck that holds the 250 MHz stage has the
buffer ahead of it, which a test of the decks checks. The buffer is a block of
its own beside the divider, which the architecture's block list does not
name.
