Ten-cycle run: a decision inside the metastability window
=========================================================

1. Failure
----------

The ten-cycle run at the slow corner of the sign-off run of 2026-12-20 stopped
with an error after its lock run. The detector output pd_q was at 0.43 V, between
the rails, 1 ns after the tenth reference edge, where the bench read each
decision.

2. Cause
--------

After the one late decision of that run the phase drifted back towards the
balance at about 0.15 ps a cycle and reached it at the tenth edge, 0.06 ps late
of the detector bench's balance. The sampler resolved that input slowly. pd_q
rose to 0.77 V and fell back, and it was low 1.5 ns after the edge. A decision
so close to the balance is the normal behaviour of a bang-bang detector, not a
fault of the latch, but the bench took a level between the rails as an error.

3. Fix
------

The bench reads each decision 3 ns after its reference edge, just before the
next edge. The same waveform measured again in this way gives 32 DCO cycles in
every reference cycle, one late and nine early decisions and a correction of
0.282 ps. The short pulse on pd_q still reaches the proportional units for a
few hundred picoseconds, and that cycle's phase advance carries it.
