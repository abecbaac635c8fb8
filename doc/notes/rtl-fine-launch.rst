Fine word later than the dither at the tank
===========================================

1. Failure
----------

The fine word and the dither of its fraction must reach the tank within
0.25 ns of each other. The thermometer took the count at the midway edge and
drove ``fine[63:0]`` from its own flops on the falling edge of ``fb`` after
it, the edge at which sdm1 first adds the new fraction. The logic's output
delay, estimated at 1.35 ns (tt) to 2.0 ns (slow), then put every carry of the
fine word 1 to 1.7 ns behind the dither, which leaves the TSPC flop of sdm1 a
few hundred picoseconds after the same edge. On the test fit of the model the
deterministic jitter at lock fraction 0 read 4.84 ps with equal delays and
7.60 ps with the fine word 1.5 ns late (``figures.deterministic_jitter``,
run on 2026-12-21).

2. Cause
--------

The two paths left one 500 MHz edge through different circuits, synthesised
flops with their wiring to the array for the fine word and a TSPC flop of sdm1
for the dither, so nothing matched their delays.

3. Fix
------

``jasil_thermometer`` now launches ``fine`` on the midway edge, directly from
the count, and varactor_array retimes it on the falling edge 2 ns later, the
edge that also clocks the dither. The array's units and its dither unit then
follow that edge through matched drivers. The logic's output delay only has to
fit the half cycle before the retiming edge, and its budget is in section 6 of
Control logic. At the slow corner the present estimate of 2.0 ns misses that
budget of 1.8 ns, so the flow must place or size the ``fine`` flops to meet
it.

The RTL benches, the twin case of the logic bench and the model's plant follow
the new edge. Against the earlier thermometer, ``tb_thermometer`` failed 1182
of 2881 checks and the twin case 166 of 4166, and the plant without the
array's retiming differs from the numba core by over 1 ps. The logic bench ran
its 13 cases with no failed check (``signoff sim signoff/jasil.toml logic``,
2026-12-21, 88.6 s of CPU).
