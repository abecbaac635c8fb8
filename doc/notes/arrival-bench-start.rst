========================================
arrival bench: stimulus off the fb phase
========================================

1. Failure
==========

The first arrival testbench placed the fine bits' changes from a fixed first fb rise. At fast fb
first rose at 3.15 ns instead of 4.31 ns, one 500 MHz cycle early, and at slow at 4.55 ns, so the
setup grid ended before the limit and the run stopped on its own check. At slow sdm1 also never
loaded its fraction, with load rising 0.65 ns ahead of the first clk500 edge, so the dither did
not move (`signoff sim signoff/jasil.toml arrival --corner fast` and `--corner slow`, 2026-12-21).

2. Cause
========

The TSPC stages started from a .nodeset on their dynamic node, which the operating point need not
keep, so the chain could start in either phase. The delays of the chain also differ by corner,
and the load pulse came right after the reset, ahead of the first edge the modulator's strobe
flop had seen.

3. Fix
======

The dynamic nodes now start from .ic, and a run of the divided clocks alone (bench/arrival_start.sp,
1.4 s of analysis at fast) gives the first clk500 and fb rises at the corner. The fine bits are placed
from that fb rise, the load pulse comes 0.5 ns after that clk500 rise, and the main run checks
that its own first fb rise lies within 0.1 ns of the short run's.
