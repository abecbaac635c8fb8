Settling bench: comparison with the loop model
==============================================

1. Failure
----------

The first comparison of the loop model with the settling run was dominated by
the dither. The same 5 ps step with only the modulator's start residue changed
differed by 38 to 41 % of the step, and one cycle of integral latency gave
38 %, so a difference of the step responses said little about the loop.

2. Cause
--------

The modulator started from a different state in the deck and in the model, and
its quantisation moves fb by up to 2 ps in a 2 ns cycle, a large part of a
step that slews at about 0.04 ps a cycle. The deck's dither contribution was
also read at the reference edges, 0.8 ns after the DCO phase that an fb edge
carries, so even a record with it removed kept a ripple of 0.39 ps rms from
cycle to cycle.

3. Fix
------

The logic releases the modulator at the record's first reference edge, the
edge of the step, and the model resets its own there. In both records the
dither contribution is the modulator's duty less the word held in its input
register, integrated up to the instant that each fb edge reads (the fb edge
less the chain delay), and it is removed before the comparison. Its steady
slope from the eighth cycle on is taken out first, since the deck's modulator
runs its duty above its word and the integral path takes up that offset. The
removed record of the deck then changes by 0.11 ps rms from cycle to cycle
during the slew. The model is built from the bench's own fit at the corner,
with the fitted fine step at the preset word, proportional step, dither step
and chain delay, and the decision latency measured in the deck from each
reference edge to the switching of the proportional drive. It takes the deck's
step about its settled value and runs as many cycles as the settled record.

Each record is taken about the mean of its last 32 cycles, which removes the
detector's offset from the deck, and is averaged over nine cycles, which takes
out what is left of the dither after its removal. In a 12-cycle development
run at tt the model's own dither contribution fell by 1.9 ps where its phase
record fell by 1.1 ps, as the deck's did before its reading instant was moved,
so the model's removed record keeps a sawtooth of about 0.8 ps with the
modulator's pattern. The error is the larger of two figures:

- the difference of the cycles at which the two records first reach zero,
  against the run's, which is the error of the mean slew;
- the rms difference of the records up to the later of the two crossings,
  against the step, which catches a difference of shape at equal timing.

The crossing alone misses a response that reaches zero on time by another
path, and the rms alone is lenient with a slew error. A model that slews 20 %
slowly reads 19 % by its crossing (the average moves both crossings four
cycles on) but under 10 % rms. The record must settle after its crossing, and
a record that starts on the other side of zero from the run's, or crosses
inside its last 32 cycles, fails.

4. Result
---------

The loop bench's runs at the three corners (``signoff sim``, all three at
once) compared the model with the settled record as below.

======  ========  =========  =========  ===========  ===========  ========  =========
Corner  Step      Run        Model      Run slew     Model slew   rms       Error
        (ps)      crossing   crossing   (ps/cycle)   (ps/cycle)   (ps)      (%)
======  ========  =========  =========  ===========  ===========  ========  =========
tt      9.03      126        195        0.072        0.054        3.60      54.8
slow    9.98      168        249        0.059        0.055        5.21      52.1
fast    11.18     179        221        0.062        0.059        3.12      27.9
======  ========  =========  =========  ===========  ===========  ========  =========

The model crosses 23 to 55 % later than the run at every corner, so the row
fails. The integral words of the two records agree to within two cycles of
latency over the whole slew, and the difference comes from the modulator in
two ways. The deck's modulator runs its duty above its word (51 kHz at tt,
23.5 kHz at slow, 16.3 kHz at fast, see the note on the dither duty), a steady
offset that speeds the deck's slew by up to 0.026 ps a cycle and that the
model does not have. The modulator's start at the step, with its register
empty for about two cycles, adds 3.9 to 7.0 ps to the step in both records,
and the two dither contributions count that start differently by about 1 ps,
which moves the model's start 1 to 3 ps above the run's. The start of the
modulator at the step edge therefore weighs more than the step itself.

Offline runs of the model against the same records, with the deck's modulator
offset added to the model's DCO, read 57 % at tt, 32 % at slow and 34 % at
fast, so the offset alone does not close the gap. The next step is to release
the modulator well before the step in the deck and in the model, so that both
records start with it running, and to give the model the modulator offset that
the deck measures.

5. Second fix
-------------

The deck now keeps the logic in manual mode for eight reference cycles instead
of two. The logic releases the modulator at its first loop edge after reset,
which now falls six cycles before the record's first cycle, while the DCO's
excess phase is still held. The modulator's start, with its empty register,
therefore never reaches the phase, and the record starts from the 5 ps step
alone with the modulator running. The bench fails the comparison when the
modulator leaves reset less than four cycles before the step. The model runs
its modulator through the step instead of resetting it there
(``phase_step(..., reset_modulator=False)``).

The deck's modulator offset is read from the slope of its dither contribution
(loop.modulator_offset_khz) and given to the model as a frequency step at the
step's reference edge (``phase_step(..., step_hz=...)``), because the deck's
excess phase, and so the offset, starts there too, while the integral word of
both starts at the preset that the fit gives without the offset.

This departs from the plan of the architecture's model section, which resets
the modulator at the step in both; that reset is what dominated the
comparison above.

Development runs of the loop bench (``signoff sim signoff/jasil.toml loop
--corner X``; fast alone on 2026-12-20 at 23:15, then tt and slow side by side
on 2026-12-21 at 00:00, tt and slow with the fit points run at once) read the
figures below. The step is now 3.7 to 5.3 ps, the records cross zero 4 to 10
cycles apart, and at fast their integral words agree within two pair steps up
to the crossing. At tt the error is the rms difference (0.63 ps against a
3.74 ps step); the crossings differ by 8 cycles of 55. The sign-off run of 2026-12-21 at
00:41 gave the same figures at every corner.

======  ========  =========  =========  ===========  ===========  ========  =========  ===========
Corner  Step      Run        Model      Run slew     Model slew   rms       Error      Modulator
        (ps)      crossing   crossing   (ps/cycle)   (ps/cycle)   (ps)      (%)        offset (kHz)
======  ========  =========  =========  ===========  ===========  ========  =========  ===========
tt      3.74      55         63         0.0679       0.0707       0.632     16.9       51.9
slow    3.66      83         73         0.0440       0.0463       0.187     12.0       23.9
fast    5.25      102        98         0.0515       0.0511       0.160     3.9        16.2
======  ========  =========  =========  ===========  ===========  ========  =========  ===========

The records also settled sooner: after 336 / 304 / 352 cycles at tt / slow /
fast instead of 432 / 432 / 448, and the record's CPU at fast fell from
2578 s to 1825 s. The residuals are 1.21 / 2.03 / 1.78 ps pp. After the zero crossing
the integral word keeps falling for 220 to 280 cycles while it takes up the
modulator's offset, in the deck and in the model alike (see the note on the
dither duty).

6. Later change
---------------

The offset read from the run was a parameter of the model taken from the run
being judged. Once sdm1 held its dither unit within 0.1 LSB of its word, the
model compared became the final-gear model built from the loop bench's own
small fit, with no value read from the run and its step taken 5 ps about its
own settled phase (see the note on the model compared from the fit). The
modulator offset is now a row on the run alone.

7. The model's start within the byte
------------------------------------

Failure. With the exact carry and the plain fraction feed, CI on the
submission of 2026-12-21 read 20.3 % at fast against the row's 20 %. The loop
bench at fast alone (``signoff sim signoff/jasil.toml loop --corner fast``,
2026-12-22, schematic, commit 11f2683) gave the same figure: the run crossed
zero at cycle 123 and the model at cycle 98.

Cause. The two records differ in where the integral word sits within the byte
that the modulator takes (the fraction's top eight bits) when the step comes.
The deck's logic starts from the fit's preset, and its modulator runs six
cycles before the record, so its word at the step is 29.93857 at fast (byte
position 0.27). The model first locked for 4000 cycles, over which its word
wandered to 32.94113 (byte position 0.93). After the step the words of both
rise at the same rate, but the model's carries into the next byte at once,
which adds 1/256 of a unit (36 kHz) to its frequency about 48 cycles before
the run's does, and moves its crossing 25 cycles earlier.

Where a long lock leaves the word is no property of the loop, and the figure
followed it. Offline runs of the model on the fit and record of that run and
of the same bench at tt and slow (development runs of 2026-12-22) gave, for
leads of 2 to 4000 cycles before the step, 7.1 to 45.9 % at tt, 10.0 to 25.4 %
at slow and 5.2 to 26.8 % at fast. The figure of one record against one model
record thus moves by several percent with the start state alone.

Fix. The model starts from the fit's preset word and its modulator runs
RELEASE_LEAD cycles before the step, six, as the deck's modulator runs before
its record (the logic releases it in the second of eight manual cycles). With
that lead the model's word at the step equals the run's to the last bit at
all three corners (32.77948 against 32.77948 at tt, 32.18134 against
31.18134 at slow, 32.93857 against 29.93857 at fast, the counts apart), so
both experiments start alike. Nothing is taken from the run: the lead follows
from the deck's reset and manual cycles, and the bench refuses the comparison
when the run's modulator left reset at another cycle.

======  ========  =========  =========  ======  =========  =========
Corner  Step      Run        Model      rms     Error      Error,
        (ps)      crossing   crossing   (ps)    (%)        4000-cycle
                                                           lock (%)
======  ========  =========  =========  ======  =========  =========
tt      4.15      112        119        0.782   18.8       9.8
slow    4.40      120        109        0.562   12.8       12.0
fast    5.38      123        123        0.387   7.2        20.3
======  ========  =========  =========  ======  =========  =========

At tt the error is the rms difference, and most of it is the step: the run's
record, less its dither and taken about its last 32 cycles, starts 4.15 ps
off where the deck placed it 5 ps late of its sweep's balance, while the
model's starts 5.0 ps off. Placing the model 5 ps late of its fitted detector
offset instead, as the deck is placed on its sweep, read 35.8 % at tt and was
not kept. The records above are of commit 11f2683, whose array and settling
deck this release keeps. On an array with a 6 um carry PMOS, which moved the
fit's lock fraction at fast to 0.983 of a unit, the same comparison read 11.0 /
33.2 / 35.0 %, and 17.3 / 25.8 / 35.0 % with the 4000-cycle lock, so the model
does not yet follow the settling run near a whole count; that array was taken
back (the note on the array's exact carry, section 8).

A test checks that the model's word at the step lies within one integral step
a cycle of the preset. The test on the fitted latency now looks past the first
crossing (400 cycles), since all decisions are late before it and a change of
latency within a cycle barely moves the slew; over 48 cycles it had passed
only through the different state that the long lock left.
