Settled record ending before the step comparison has room
=========================================================

1. Failure
----------

With the modulator's offset gone, the loop bench at fast
(``signoff sim signoff/jasil.toml loop --corner fast``, 2026-12-21,
settling deck) settled after 144 cycles, against 304 before, and printed no
model agreement: the first crossing at cycle 130 lay inside the record's last
32 cycles, so the record was too short to compare.

2. Cause
--------

The record stops at the first chunk whose last 64 decisions are 40 to 60 %
early with a flat integral word. A bang-bang loop meets that while its phase
still creeps towards its settled value: the run's own first crossing of its
settled value, after the dither's quantisation is taken out and the record
averaged over 9 cycles, was at cycle 127 of 144. Before, the modulator's offset
kept the integral word moving and the record long, which hid this.

3. Fix
------

Once the record has settled, the bench also reads the run's first crossing from
the record so far and goes on, chunk by chunk, until the record holds 1.2 times
that crossing plus 32 cycles. A model that crosses more than 20 % later than the
run misses the agreement row whatever its shape, so a longer wait would judge
nothing more. The record must still be settled at the chunk where it stops, and
the cap of 512 cycles stands.
