======================================================
bbpd: low sampler output left floating near mid-supply
======================================================

1. Failure
==========

With the data buffers in place, a decision taken just before the fb edge left the falling
sampler output at about 0.5 V for the rest of the cycle at tt, while the other output stayed
near 1.0 V. The SR latch read that level as low, but with no margin.

2. Cause
========

fb moves at the ref edge by design. Once the input pair device on the winning side turns off,
nothing pulls its output further down, and the PMOS of the cross-coupled pair on the other side
is almost off. Two first repairs changed the trip point instead. A 2u NMOS bridging dp and dn
let the later input state win and moved the trip point beyond +5 ps. A small cross-coupled
keeper footed on the sampler tail locked in the earliest lean and moved it by about -7 ps.

3. Fix
======

The keeper pair (1u each) now has its own foot, driven by ref through four minimum inverters,
so it starts about 100 ps after the ref edge and finishes the low output to ground after the
decision. The data buffers were retrimmed with the late keeper in place. Near the trip point
the outputs still take a few hundred picoseconds to part, which sets the clock-to-q delay.
