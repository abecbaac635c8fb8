=====================================
bbpd: sampler aperture of about 50 ps
=====================================

1. Failure
==========

The first detector drove the StrongARM input pair straight from fb and fb_b and clocked its
tail straight from ref. In a testbench with kit inverters driving all three pins (fb edges of
about 40 ps, ref edge of about 70 ps from 10 % to 90 %), q reported fb as early for every fb
edge up to 50 ps after the ref edge at tt. The decision flipped only at about +55 ps.

2. Cause
========

The sampler does not commit at the ref edge. Its tail turns on as ref passes about 0.7 V, the
precharged dp and dn nodes must discharge, and only then do the output nodes fall far enough for
the cross-coupled pairs to regenerate. Because fb and fb_b are full-swing, an input edge that
arrives anywhere in that 50 ps steers the whole tail current and wins. Widening the tail and
input pair, removing the dp and dn precharge and sharpening ref each moved the trip point by a
few picoseconds only.

3. Fix
======

fb and fb_b each pass two inverters inside the detector, so that their edges reach the input
pair about one aperture later. The buffers also keep the sampler kickback off the divider
outputs. The trip point depends on the second stage's edge rate as much as on its delay, and it
did not move monotonically with that stage's width, so the final trim is made on the first
stage (0.75u/1.1u). The retiming flop's clock inverter was moved from the buffered node onto the
fb pin for the same reason, with a matching dummy on fb_b. With kit inverters on every pin the
trip point then lay within 1 ps of coincidence at all three corners. With the divider's own
edges and the ten-cycle deck's reference driver it lies 14 to 30 ps early, as the detector bench
now measures it. A static offset shifts the locked phase between ref and fb only. The trip point
follows the sampler's regeneration speed, so any resizing of the sampler needs the first buffer
stage retrimmed.

The compensation leaves the input pair moving through its crossing at the moment of decision,
and a late decision is then opposed by the input that follows. The outputs part slowly. With kit
inverters on every pin the clock-to-q delay at 5 ps offset was 303 ps at tt, 442 ps at slow and
202 ps at fast, well over the 150 ps wanted. A larger latch pair (2.5u and 2u) made it slower
(375 ps at tt). A sampling switch ahead of the input pair was tried and did not settle its held
nodes in time. With the divider's edges, the DCO core on q and qb and the latch buffered, the
slower direction takes 434 ps at tt, 636 ps at slow and 306 ps at fast, and the proportional
units switch at most 612, 882 and 434 ps after the ref edge.
