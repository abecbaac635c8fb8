False band error in the band search
===================================

1. Failure
----------

The logic bench's case ``false_band_errors`` runs the band search of the RTL
under cocotb around the model's plant (``tests/cases/logic_plant.json``, band
8 at 8.000 GHz) with the DCO centre shifted by -1.5 to +1.5 band steps in
eighths, each at window phases of 0, 1/4, 1/2 and 3/4 of a count, and stops
every start once the search has ended. On the sequencer as it was, 2 of the
100 starts ended in band_error although a band lay within half a band step of
the target. Both were at a shift of -0.875 band (band 8 44.6 MHz below
8.0 GHz), at phases 0 and 1/2. The run was
``python3 -m jasil.logic_bench build/sweep_cli --sweep`` on 2026-12-21, with
the RTL of the earlier search and the present case files.

2. Cause
--------

The first two windows were 256 reference cycles long, so one count was
62.5 MHz, more than the band step of about 51 MHz, and a count equal to the
target was taken as above. Band 8 lay less than one count below the target,
so it could read 128 of 128 and lose the top bit. The search then ends at
band 7, and the fifth window counts band 8, the neighbour across the target
from band 7, but never band 9, which was 6 MHz above the target. Band 8 lies
1.43 counts below the target in 512 reference cycles, so it reads -1 or -2
counts with the window's phase, and -2 fails the limit of one count. The
per-window counts of the two failing starts were not recorded.

The limit truncated half a band step (7/8 of a count at scale 0) to whole
counts before adding one count. A count error is a whole number, so this gives
the same verdict as the untruncated limit at every window scale and played no
part in the failure.

The model's band search rounded every count of one search the same way, up
or down, so it never saw one window round up while another rounded down, and
the lock grid shifts the centre by half a band step only. Neither reached the
failing case.

3. Fix
------

Every window is now 512 reference cycles long, so one count (31.25 MHz) is
finer than the band step, and only the band just below the target can read as
above it, by reading exactly at the target. The last trial kept and the last
trial rejected are always a band and the band above it, and both have been
counted, so the nearer of the two is kept without a further window. A band
that read at the target while lying just below it is the last trial rejected,
so it is kept on its count. Band 0 is never a trial, so it is counted in a
fifth window when every trial read above the target. The limit is now
compared in eighths of a count, so that it reads as half a band step plus one
count at every scale. The four windows take as long as the five before
(2048 reference cycles), and one exchange fewer shortens the search from 2260
to 2290 reference cycles to 2240 to 2250 in the sweep (polled every 10
cycles).

After the fix no start of the sweep ended in band_error (0 of 100), with
bands 6 to 9 kept, in the logic bench's run of ``python3 -m jasil.bench.logic``
on 2026-12-21. The model's band search follows the same rules and draws the
phase of every window from a seeded generator. The sweep took about 85 s of
CPU, and the whole logic bench 164.8 s against 89.3 s before it was added
(same command, user and system time), so the bench's minutes went from 10 to
15.

4. Lock grid
------------

The lock grid and the relock of the model bench were run on 2026-12-21 before
and after the change, on the same fit at each corner, made by ``make fit
CORNER=tt``, ``make fit CORNER=ss`` and ``make fit CORNER=ff`` (block decks on
the schematic, ``build/fit/tt.json``, ``slow.json`` and ``fast.json``). The
runs after the change were ``python3 -m jasil.logic_bench build/grid_tt --fit
build/fit/tt.json`` and the same at the other corners. The runs before it made
the same calls (``jasil.logic_bench.lock_time`` and ``relock``) on the RTL and
bench files of the earlier search. The figures below are the worst and median
of the twelve grid points and the relock after a 2 us loss, from the RTL under
cocotb around the model's plant.

======  ===============  ===============  ===============  ===============  ========  ========
Corner  worst before     worst after      median before    median after     relock    relock
                                                                            before    after
======  ===============  ===============  ===============  ===============  ========  ========
tt      22.76 us         24.57 us         20.69 us         20.28 us         6.66 us   11.25 us
slow    above 40 us      34.66 us         25.06 us         23.10 us         6.13 us   7.10 us
fast    20.18 us         24.11 us         18.39 us         19.49 us         6.66 us   7.64 us
======  ===============  ===============  ===============  ===============  ========  ========

The worst points were at phase 0.25 T, shift -0.5 band (tt, fast) and phase
0.75 T, shift +0.5 band (slow, not locked within the bench's 40 us) before the
change, and at phase 0.5 T with shift -0.5 band (tt, slow) and +0.5 band
(fast) after it. The search itself is 10 to 50 reference cycles shorter, so
the other differences come from the gears, which can start from a different
band or fine preset, or at a different time against the loop clock. The acquisition
gear without the two-unit term and the middle gear vary most between starts,
as the note on the cold-start lock time records. The relock path does not pass
through the search, and its longer times were not investigated. The lock time
still misses its 20 us limit, because the change leaves the gears as they
were.
