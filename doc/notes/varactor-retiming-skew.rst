===============================================
varactor_array: fine word later than the dither
===============================================

1. Failure
==========

With the fine word retimed at the falling fb edge and the dither unit driven straight from sdm1,
the fine units moved 577 to 676 ps after the rising clk500 edge at tt, and the dither unit 277 to
284 ps after it (`signoff sim signoff/jasil.toml arrival --corner tt`, schematic, 2026-12-21),
about 350 ps apart against the 0.25 ns allowed. A first delay on the dither (two long-channel
inverters and a transmission gate held open, as in the fine path) brought the means together but
left the array's share of the dither path 41 ps slower to fall than to rise at tt and 62 ps at
slow (hand runs of the dither path alone, same day).

2. Cause
========

Both paths start at the same 500 MHz edge, but the fine word leaves the 250 MHz divider through
its output stage, then passes two clock stages and a gate, where the dither leaves sdm1's flop
through one inverter. The gate held open passed the weak long-channel stage's rising edge more
slowly than its falling one.

3. Fix
======

The dither passes two long-channel inverters (l=0.47u, PMOS 0.7u and 0.8u over NMOS 0.3u) and no
gate. Their share is 309 to 315 ps at tt, within 7 ps between directions at every corner, and
the fine and dither arrivals now agree within 34 ps in each direction at every corner, with means
6 to 12 ps apart (doc/notes/varactor-retiming.rst).
