# JASIL

JASIL is an 8.0 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link, built
on the IHP SG13G2 kit. It multiplies a 250 MHz reference by 32 and ships as IP: SPICE netlists
of every analog block, the control logic in SystemVerilog, and a Python loop model for a chip
team's own cocotb benches. A datasheet follows in a later release.

The detector's early/late latch drives a small capacitor pair in the DCO tank directly, with no
synthesised logic in between. The proportional units switch 0.43 ns (fast), 0.61 ns (tt) and
0.88 ns (slow) after the reference edge, early in the same reference cycle. The integral path
runs through a 6.16 accumulator at 125 MHz, a 64-unit thermometric varactor array and a
first-order sigma-delta modulator clocked at 500 MHz, which takes the top byte of the fraction.
The modulator's bit drives the thermometer unit just above the count, through a gate beside each
unit, so the carry from the fraction into the count is exact on every die whatever the units'
mismatch. The array retimes the thermometer word on the falling edge of the divided clock, the
500 MHz edge at which the modulator takes a new fraction, and delays the modulator's bit to
match.

## 1. Block diagram

```
 ref_clk ──► bbpd ──pd_q/pd_qb──────────────────► proportional pairs ─┐
 250 MHz      ▲   └─► dec ─► deserialiser ─► integrator ─┬─► thermometer ─► retime ─► 64 varactors ─┤ tank ─► cml_buffer ─► out_p/out_n
              │                             (125 MHz)    └─► frac[7:0] ─► sdm1 ─► dither ─┤  ▲        150 fF each
              │                                              coarse[3:0] ─► cmim bank ────┤  │ coil (pi model)
              └── div_tspc ◄─ clk_buf ◄─ div_tspc ◄─ div_tspc ◄─ cml2cmos ◄─ div_cml ◄─ div_cml ◄── dco_core
                  250 MHz                500 MHz to sdm1                  2 GHz      4 GHz
```

## 2. Results

Every figure below comes from the schematic, since no layout is drawn yet, and names its run.
The corners are those of the specification, tt (1.20 V, 27 C), slow (ss, 1.14 V, 125 C,
passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). The runs are:

- S, the sign-off run of 2026-12-20 at 15:32, `.ci/run` on a clean clone with an empty HOME;
- C, the sign-off run of 2026-12-20 at 20:37, `.ci/run` on a clean clone with an empty HOME and
  no other simulation beside it, which ended SIGNOFF OPEN in 73.5 minutes;
- D, the sign-off run of 2026-12-21 at 00:41, `.ci/run` on a clean clone with an empty HOME and
  no other simulation beside it, which ended SIGNOFF OPEN in 48.3 minutes;
- F, the sign-off run of 2026-12-21 at 07:06, `.ci/run` on a clean clone with an empty HOME and
  no other simulation beside it, which ended SIGNOFF FAIL in 45.9 minutes only because its open
  list did not yet hold the modulator offset's miss at slow;
- G, the sign-off run of 2026-12-21 at 11:43, `.ci/run` on a clean clone of commit 9e077fc with
  an empty HOME and no other simulation beside it, which ended SIGNOFF OPEN in 47.0 minutes;
- H, the sign-off run of the previous release on 2026-12-21 at 15:17, `.ci/run` on a clean clone of
  commit a164b97 with an empty HOME, a plain PATH (/usr/local/sbin to /bin, where python3 is the
  distribution's managed interpreter) and no other simulation beside it, which ended SIGNOFF OPEN
  in 56 minutes with the three planted faults caught. The commits after it change only text (this
  README, the design review table, four design notes and the reasons in signoff/pending) and raise
  two time limits: the sdm1 bench's from 25 to 30 minutes, since three times its slowest run in H
  came to 27 minutes, and the model bench's from 50 to 60 minutes, since its run grew to 977 s
  with the small fit and three times that left under 2 % to spare.
- I, development runs of 2026-12-21 between 19:56 and 21:40, `signoff sim` of one bench at one
  corner on the commits that carry the exact carry (merges of that evening up to 87dae59, and
  b08dae4 for the final-gear bench), with up to four other benches beside them.
- J, development runs of 2026-12-22 between 01:10 and 03:10, `signoff sim` of one bench at one
  corner beside up to eleven other ngspice runs: the loop bench at every corner and the final-gear
  bench at slow on commit 11f2683, whose array this release ships, with the model compared run
  against the loop records again offline after its change; and the units, sdm1, final-gear,
  arrival and ten-cycle benches on an array with a 6 um carry PMOS that was tried and taken back.
- K, the sign-off run of 2026-12-22 at 17:59, `.ci/run` on a clean clone of commit 812e69e with
  an empty HOME, a plain PATH and no other simulation beside it, which ended SIGNOFF OPEN in
  54 minutes with the three planted faults caught: the first run of every bench at every corner
  on the array with the exact carry.
- L, the sign-off run of this release on 2026-12-22 at 20:22, `.ci/run` on a clean clone of
  commit 4c4cc40 with an empty HOME, a plain PATH and no other simulation beside it, which ended
  SIGNOFF OPEN in 55 minutes with 59 of 72 spec items met and the three planted faults caught.
  It carried the units bench's 20 mismatch samples at tt again, both of whose rows were met
  (smallest unit step 7647 kHz, mean unit sigma 0.0110 against 0.0116), and every other worst
  figure agreed with run K's to the digits of section 2.7.
- M, the sign-off run of 2026-12-22 at 21:45, `.ci/run` on a clean clone of commit 07b2b90 (an
  unused import and a blank line removed from two benches, and text), which ended SIGNOFF OPEN in
  52 minutes with 59 of 72 spec items met and the three planted faults caught; every figure in
  its report equals run L's. The commits after it change only text.

Sections 2.1 to 2.4 give run L, the sign-off run of this release, and name an earlier run
wherever a figure or finding comes from one; section 2.5 gives run I, section 2.6 run J and
section 2.7 run K. Run I did not run every bench at every corner, and says which it ran.

The settling run uses the phase-domain DCO and dividers fitted at its corner, and the ten-cycle
run has every analog block on transistors. Neither includes device noise. Random jitter is an
estimate from .noise at the DCO's bias points and an impulse sensitivity function, never a noise
simulation.

### 2.1 Blocks

The block benches gave the figures in the table below (run L, on the array with the exact carry).

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Lowest band frequency (dco) | at most 7.8 GHz | 7.394 GHz | 7.294 GHz | 7.405 GHz |
| Highest band frequency (dco) | at least 8.2 GHz | 8.682 GHz | 8.695 GHz | 8.633 GHz |
| Smallest band overlap (dco) | at least 1 MHz | 436 MHz | 445 MHz | 483 MHz |
| Fine range, 64 units (dco) | | 543 MHz | 554 MHz | 584 MHz |
| Drift of band 8, -40 to 125 C (dco) | | 58 MHz | 111 MHz | 5 MHz |
| Proportional step at kp 31 (pstep) | positive | 1588 kHz | 1519 kHz | 1640 kHz |
| Proportional step at kp 3 (pstep) | 100 to 260 kHz (project row) | 154 kHz | 147 kHz | 159 kHz |
| Spread of the kp groups' step per unit pair about their mean (pstep) | at most 5 % (project row) | 0.02 % | 0.80 % | 1.12 % |
| Output duty cycle (buffer) | 48 to 52 % | 50.00 % | 50.00 % | 50.00 % |
| Detector balance point, fb minus ref at the pins (bbpd) | | -19.6 ps | -29.6 ps | -13.3 ps |
| Detector threshold spread, after early less after late calls (bbpd) | | 0.12 ps | 0.07 ps | 0.00 ps |
| Detector window (bbpd) | at most 1 ps | 0.23 ps | 0.19 ps | 0.18 ps |
| Reference edge to proportional units at 5 ps, slower direction (bbpd) | at most 1 ns | 615 ps | 884 ps | 433 ps |
| Modulator settling after the clock edge (sdm1, 442 devices) | at most 1.5 ns | 0.96 ns | 1.33 ns | 0.70 ns |
| Dither duty less its word, mean of both divider phases, worst of 4 words (sdm1) | within 0.25 LSB (project row) | +0.04 LSB | -0.05 LSB | +0.05 LSB |
| Dither duty less its word at either divider phase (sdm1) | within 0.25 LSB (project row) | +0.04 LSB | -0.05 LSB | +0.08 LSB |
| Duty of the dithered unit's control node less its word at either divider phase (sdm1) | within 0.1 LSB (project row) | +0.07 LSB | +0.08 LSB | +0.08 LSB |
| Half the difference of the two divider phases, worst word (sdm1) | | 0.004 LSB | 0.004 LSB | 0.026 LSB |
| Fine unit less dithered unit arrival after the same 500 MHz edge (arrival) | within 250 ps (project row) | -40 ps | -67 ps | -31 ps |
| Fine word's arrival after the divided edge at the detector (arrival) | | 448 ps | 626 ps | 323 ps |
| Dither's arrival after the divided edge at the detector (arrival) | | 475 ps | 678 ps | 344 ps |
| Latest change of fine[] after the rising fb edge still taken (arrival) | at least 2.0 ns (project row) | 2.22 ns | 2.31 ns | 2.14 ns |
| Earliest change of fine[] after the rising fb edge held (arrival) | | 0.21 ns | 0.26 ns | 0.17 ns |

The 250 MHz divider stage is clocked through a buffer of its own (clk_buf), so that its
edge-to-edge load alternation stays off the modulator's clock (doc/notes/sdm1-clock-alternation.rst).
The buffer delays fb by about 90 ps at tt, and the fine word, retimed on the falling fb edge,
with it. The array's second dither stage and its dither driver are sized so that both edges
reach the unit's control node at one delay at every corner (doc/notes/dither-driver-skew.rst).
The sdm1 bench reads every crossing with a 20 ps maximum step, since the 100 ps step it had
before moved single crossings by up to 10 ps (doc/notes/sdm1-bench-time-step.rst).

The array retimes the fine word with one transmission gate a bit, open while fb is low, and
delays the dither by two long-channel stages, which adds 140 devices to the array
(doc/notes/varactor-retiming.rst). Group 0 of the proportional path is four units at half the
step, one on each tank node in each half, so the groups' steps agree (doc/notes/dco-kp-group0.rst).
Under mismatch (20 fixed-seed samples at tt) the duty cycle stays within 49.58 to 50.30 % at plus
and minus 3 sigma, and the proportional step at kp 31 keeps its sign with a sigma over mean of
0.0074 (run G).

### 2.2 Closed loop in ngspice

The loop benches gave the figures below (run L).

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Settling residual, last 32 cycles of the settled record (loop) | at most 4 ps pp | 2.59 ps pp | 1.81 ps pp | 3.21 ps pp |
| Cycles to settle, early share of the last 64 decisions (loop) | share 40 to 60 % | 400, 56.2 % | 448, 51.6 % | 368, 59.4 % |
| Integral word's trend over the last 64 cycles (loop) | at most 2 | 2.00 | 2.00 | 1.15 |
| Model from the final-gear fit against the settling run on the 5 ps step (loop) | at most 20 % | 18.8 % | 12.8 % | 7.2 % |
| Modulator's dither above its word, as a frequency (loop) | within 10 kHz (project row) | +6.0 kHz | +2.9 kHz | +0.1 kHz |
| DCO cycles in each reference cycle (ten_cycle, T/50) | 32 | 32 in all 10 | 32 in all 10 | 32 in all 10 |
| Late and early decisions (ten_cycle) | both present | 4 and 6 | 3 and 7 | 4 and 6 |
| Correction per reference cycle, kp 31 (ten_cycle) | at least 0.1 ps | 0.391 ps | 0.342 ps | 0.393 ps |
| Supply power (ten_cycle) | at most 90 mW at tt | 19.8 mW | 13.8 mW | 29.1 mW |

The settling deck carries the array's whole dither path, and its phase-domain model follows the
unit's control node (doc/notes/loop-deck-dither-stages.rst). The model compared with the run is
the final-gear model that prints the jitter-transfer and deterministic-jitter rows, built from
the loop bench's own small fit of transistor decks at the corner, with no value read from the
run. Its step is 5 ps about its own settled phase. The deck starts 5 ps late of the balance from
its sweeps, and taken about its own settled phase with the dither removed, its step was 4.15,
4.40 and 5.38 ps at tt, slow and fast in run L. The run first crossed its settled value at
cycles 112, 120 and 123 and the model at cycles 119, 109 and 123 (doc/notes/loop-model-from-fit.rst,
doc/notes/loop-model-agreement.rst, section 7).

The settling record runs in chunks of 16 reference cycles until the early share of the last 64
decisions lies within 40 to 60 % and the integral word has stopped trending, and until it holds
1.2 times the run's first crossing of its settled value plus 32 cycles, so that the step
comparison has room (doc/notes/loop-record-crossing-room.rst); the bench fails after 512 cycles
without that. The logic releases the modulator six cycles before the step while
the deck still holds the DCO's excess phase, so the record starts from the step alone with the
modulator running. The deck's stand-in for the array takes the fine word at the falling fb edge
and shows it one fine delay later, from the arrival bench at the corner, and the model compared
with the run carries both arrival delays. The modulator offset read from the run's dither is a
row on the run only, and no longer enters the model.
The ten-cycle run starts from the bias and tank state of its own settle run, sets 32 f_ref at its
measured early frequency plus 0.2 of the kp 31 step that it measures by .ac, and places the first
divided edge 1.5 ps late of the detector bench's balance point at that corner. Its first decision
came out early at every corner: after an idle reference the sampler's tail node starts its first
evaluation charged higher than in running, which moves that one decision's threshold 2.7 to
5.5 ps later over the corners (development decks of 2026-12-22, doc/notes/bbpd-first-decision.rst);
the running threshold is unchanged. At fast the second settle
run and the lock run found their operating points only on a second try with gminsteps=50, after
which ngspice's source stepping completes; the bench takes that try only where the default search
fails, and prints it (doc/notes/ten-cycle-fast-start.rst). Since run K every ten-cycle deck takes a
10 Gohm shunt from every node at its first try, with the searches without it behind it, since
nodes inside the carry gates' stacks float in DC; at tt a run without the shunt read a correction
of 0.381 ps against 0.391 ps with it, with the same counts, decisions and power (development run
of 2026-12-22, doc/notes/ci-time.rst, section 7).

### 2.3 Loop model

The model rows are printed by the model bench at each corner (run L). Jitter transfer and
deterministic jitter come from the final-gear model, built from a small fit of transistor decks
at the corner: the DCO's fine line, dither step and kp 3 step about the preset word, the divider
chain, the detector's balance, window and latency, the arrival of the fine word and the dither,
and the random sources of the noise estimate. The final-gear bench prints the same four figures
from the same fit and builder as project rows. The other rows take the model bench's full fit
of the block decks, which spans every band, temperature and supply. Jitter transfer and
deterministic jitter are the worst of 40 cases: lock points 0, 1/8, 1/4, 1/2, +-1/16, +-1/64 and
+-1/512 of a unit about a whole count on four mismatch draws of the units, each paired with its
own jitter-transfer seed. The drift margin is the smallest over both ramp directions at 10 C per
ms, four centre shifts across one band step and two seeds of the search's window phases, each
ramp on a mismatch draw with the random sources on, and the loss-of-lock events are counted by
the logic's own rule over the same ramps.

| Figure (model) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Jitter-transfer bandwidth, final gear | 1 to 4 MHz | 1.09 to 2.86 MHz | 1.08 to 2.37 MHz | 1.08 to 3.31 MHz |
| Jitter-transfer peaking | at most 2 dB | 2.89 dB | 3.44 dB | 3.64 dB |
| Deterministic jitter, final gear | at most 4 ps pp | 2.84 ps | 3.22 ps | 2.98 ps |
| Drift margin of the fine word | at least 10 % | 34.0 % | 22.2 % | 44.7 % |
| Loss-of-lock events over the drift ramps | none | 0 | 0 | 0 |
| Random jitter, 1 to 125 MHz (estimate) | at most 1.5 ps rms | 0.111 ps | 0.145 ps | 0.102 ps |
| Lock time, worst of 4 phases and 3 centre shifts | at most 20 us | 21.6 us | 37.7 us | 19.5 us |
| Relock after a 2 us reference loss (stretch) | at most 5 us | 8.2 us | 6.1 us | 10.2 us |

Peaking misses at every corner and is listed in signoff/pending. Every case above 2 dB but one
lies on or within 1/512 of a unit of a whole count; the one is at slow, 2.11 dB at lock 1/2 on
draw 2 with seed 2, where the other three draws and seeds read 1.18 to 1.39 dB, so away from a
count the peaking at slow depends on the draw and seed and missed on one of four. Near a count
the modulator's bit fires at most once in 256 clocks and the phase that it leaves ramps by 2.2 ps and wraps, which the loop follows with long
runs of equal decisions instead of dithering about the balance
(doc/notes/model-exact-carry.rst, section 6). In run H, before the exact carry, both peaking and
deterministic jitter missed at every corner at lock fraction 0 (2.04 to 3.85 dB and 4.51 to
4.84 ps pp): the full fit that printed these rows before was piecewise linear over fine words 0,
16, 32, 48 and 63, and the forced fractions sat on its corner at word 32, where its fine unit
jumps by 5 %, so its loop never locked at fraction 0. The small fit follows the DCO's own curve
about the preset word, and there the idle dither at a whole count
(doc/notes/model-fraction-zero.rst) set both figures (doc/notes/final-gear-fraction-zero.rst).

Lock misses its limit at tt and slow and is listed in signoff/pending. The causes (the
acquisition gear's limit cycle after the two-unit term is removed, and a band search 0.5 us over
its budget) are in doc/notes/rtl-logic-lock-time.rst. Relock passes through the acquisition and
middle gears with their blanking, so it misses the stretch row. A model test shows the phase
error of a temperature ramp, which makes the loop carry often, growing with the skew between the
count and the modulator's bit by one to two times the skew times a unit's step over the DCO's
frequency (about 1.1 ps for each nanosecond of skew at 8.8 MHz a unit).

The random-jitter estimate splits into 0.092, 0.039, 0.013 and 0.040 ps rms from the DCO, the
dividers, the detector and the reference at tt (a run of `jasil.noise` as a bench of its own on
2026-12-20, before the estimate moved into the model bench), against budgets
of 0.3, 0.3, 0.3 and 0.2 ps. The DCO's phase noise is -106.5 dBc/Hz at 1 MHz at tt. The figure
below is that run.

![Output phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

`make drift` repeated the drift run at 1 C per ms on the tt fit and gave a margin of 31.97 %
(runs/drift_tt.txt).

### 2.4 Logic

The logic bench runs the RTL in Icarus under cocotb around the model's plant. In run L it ran 14
cases with no failed check and no unknown output after reset. The cases are: reset outputs,
cold start, target midway between two bands both ways, a band search that cannot succeed, a dead
loop clock, a gear shift under reference modulation, a dropout inside a search window and in the
final gear, a 5 ps and a 20 ps reference step, hold and relock, the drift flags both ways, every
register read and written, the loop core against the model's bit-true twin for 1388 loop edges
with carries both ways, and a band search over 25 centre shifts from -1.5 to +1.5 band steps at 4
window phases each. That last case counts the starts that end in band_error although a band
covers the target: 0 of 100 in run L (project row logic_false_band_errors), against 2 of 100 with
the earlier search (doc/notes/rtl-logic-false-band-error.rst). Every search window is now 512
reference cycles, and the search takes 2250 reference cycles. The logic launches fine[63:0] on
the rising fb edge midway between loop edges, and the array takes it at the next falling edge.
`jasil_logic` synthesises to about 4150 Yosys generic cells with about 925 flops and no latch.

### 2.5 The exact carry (run I)

The modulator's bit drives the thermometer unit just above the count through an AOI21 beside
each unit, and the logic passes the fraction's top byte with no dither below it
(doc/notes/carry-fraction-feed.rst, doc/notes/array-exact-carry.rst). The block figures of the
array with the exact carry are given below.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Lowest / highest band frequency (dco) | 7.8 / 8.2 GHz | 7.395 / 8.682 GHz | not run | 7.405 / 8.633 GHz |
| Smallest band overlap (dco) | at least 1 MHz | 436 MHz | not run | 483 MHz |
| Proportional step at kp 3 (pstep) | 100 to 260 kHz | 154 kHz | 147 kHz | not run |
| Fine unit less dithered unit arrival (arrival) | within 250 ps | -40 ps | -67 ps | -31 ps |
| Latest change of fine[] still taken (arrival) | at least 2.0 ns | 2.22 ns | 2.31 ns | 2.14 ns |
| Duty of the dithered unit's control node less its word (sdm1) | within 0.1 LSB | +0.067 LSB | +0.079 LSB | +0.077 LSB |
| Step of unit 4 / unit 53 (units) | | 7.82 / 9.03 MHz | 8.11 MHz (smallest) | 8.33 MHz (smallest) |
| Bit's step over the step of unit 37 (units) | 0.97 to 1.03 | 1.018 | 1.008 | 1.045 |
| Unit step sigma, 20 fixed seeds (units, `make units`) | | 0.0116 pooled | | |
| Budget of fine[] / frac[] / load / sdm_rst_b (arrival) | at least 4 ns | 2.01 / 3.63 / 1.40 / 4.65 ns | 1.97 / 3.55 / 1.12 / 4.43 ns | 1.97 / 3.80 / 1.56 / 4.69 ns |

The arrival rows at slow and fast and the sdm1 row at tt and slow were read with the exact carry
before the budget measures were merged in, and the budgets at slow and fast with the budget
measures before the exact carry was merged in (the budgets of frac[], load and sdm_rst_b do not
pass through the array). The bit's step exceeds the unit's because it weakens the AOI21's
pull-up of every unit above the count; section 2.6 gives the attempt to mend it, which was taken
back.

The final-gear model on its small transistor fit gave the figures below. The model bench's
figures at fast come from the sign-off run started at 22:06, whose model benches had ended when
these lines were written. Each is the worst of 40
cases: lock points 0, 1/8, 1/4, 1/2, +-1/16, +-1/64 and +-1/512 of a unit about a count on four
mismatch draws paired with four seeds.

| Figure (bench, model) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Jitter-transfer bandwidth (final_gear) | 1 to 4 MHz | 1.13 to 3.03 MHz | 0.96 to 2.28 MHz | 1.09 to 3.47 MHz |
| Jitter-transfer bandwidth (model) | 1 to 4 MHz | 1.09 to 2.77 MHz | 1.08 to 2.34 MHz | 1.08 to 3.31 MHz |
| Peaking (final_gear / model) | at most 2 dB | 3.07 / 2.87 dB | 3.57 / 3.44 dB | 2.92 / 3.64 dB |
| Deterministic jitter (final_gear / model) | at most 4 ps pp | 2.83 / 2.84 ps | 3.22 / 3.22 ps | 2.96 / 2.98 ps |
| Loss-of-lock events over the drift ramps (model) | none | 0 | 0 | 0 |
| Drift margin of the fine word (model) | at least 10 % | 34.0 % | 22.2 % | 44.7 % |
| Lock time (model) | at most 20 us | 21.6 us | 37.7 us | 19.5 us |

Every peaking above 2 dB and every bandwidth under 1.2 MHz lies on or within 1/512 of a unit of
a whole count, where the modulator at twice the reference rate shows the fraction to the detector
only as rare 2.1 ps steps. Elsewhere on the grid the peaking is at most 0.91 dB. The loop bench
at tt settled after 384 cycles with a residual of 2.36 ps pp, and the model from its own fit
agreed with the run within 6.4 % (limit 20 %) with a modulator offset of +6.8 kHz (limit
10 kHz). The ten-cycle run at tt counted 32 DCO cycles in every reference cycle with a
correction of 0.381 ps and 19.8 mW.

### 2.6 The model's start and the carry PMOS (run J)

The model compared with the settling run now starts from the fit's preset word with its
modulator running six cycles before the step, as the deck's runs before its record. After the
4000-cycle lock it had before, its integral word sat elsewhere within the byte that the modulator
takes, and at fast its first crossing came 25 cycles before the run's (20.3 % against at most
20 %, the CI run of the previous submission). On the records of the loop bench's runs of run J
(commit 11f2683, whose array this release ships) the model of this release reads 18.8 / 12.8 /
7.2 % at tt / slow / fast, where the long lock read 9.8 / 12.0 / 20.3 %; with its new start the
model's word at the step equals the run's to the last bit at every corner
(doc/notes/loop-model-agreement.rst, section 7). Those runs settled after 400 / 448 / 368 cycles
with residuals of 2.59 / 1.81 / 3.21 ps pp and modulator offsets of +6.0 / +2.9 / +0.1 kHz. The
figure of one record against one model record moves by several percent with the start state
alone: leads of 2 to 4000 cycles gave 7 to 46 % at tt on the same record.

The final-gear bench at slow on that commit read a bandwidth of 1.08 to 2.34 MHz, so the row on
its low end is met at every corner, 3.44 dB of peaking and 3.22 ps pp of deterministic jitter.

A carry PMOS of 6.0 um in two fingers instead of 2.0 um, with the dither path trimmed again on
the sdm1 bench, brought the bit's step to 1.002 / 1.001 / 1.010 of its unit's at tt / slow / fast
and kept the dithered unit's duty within 0.085 LSB. It moved the loop fit's lock fraction at
fast to 0.983 of a unit, near a whole count, and there the model comparison read 35.0 % (33.2 % at
slow), so it was taken back until the model agrees with the settling run near a count
(doc/notes/array-exact-carry.rst, section 8).

### 2.7 The sign-off run on the exact carry (run K)

Run K ran every bench at every corner on the array that this release ships. Its figures are
given below; where only the worst over the corners is given, the bench's row takes the worst.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Jitter-transfer bandwidth, final gear (model) | 1 to 4 MHz | 1.09 to 2.86 MHz | 1.08 to 2.37 MHz | 1.08 to 3.31 MHz |
| Jitter-transfer peaking (model) | at most 2 dB | 2.89 dB | 3.44 dB | 3.64 dB |
| Deterministic jitter, final gear (model) | at most 4 ps pp | 2.84 ps | 3.22 ps | 2.98 ps |
| Random jitter, 1 to 125 MHz (model, estimate) | at most 1.5 ps rms | 0.111 ps | 0.145 ps | 0.102 ps |
| Drift margin of the fine word (model) | at least 10 % | 34.0 % | 22.2 % | 44.7 % |
| Loss-of-lock events over the drift ramps (model) | none | 0 | 0 | 0 |
| Lock time (model) | at most 20 us | 21.6 us | 37.7 us | 19.5 us |
| Relock after a 2 us reference loss (model, stretch) | at most 5 us | 8.17 us | 6.13 us | 10.22 us |
| Cycles to settle (loop) | | 400 | 448 | 368 |
| Model against the settling run on the 5 ps step (loop) | at most 20 % | 18.81 % | 12.79 % | 7.19 % |
| Modulator's dither above its word, as a frequency (loop) | within 10 kHz | +6.03 kHz | +2.86 kHz | +0.10 kHz |
| DCO cycles in each reference cycle (ten_cycle) | 32 | 32 in all 10 | 32 in all 10 | 32 in all 10 |
| Correction per reference cycle, kp 31 (ten_cycle) | at least 0.1 ps | 0.391 ps | 0.342 ps | 0.393 ps |
| Supply power (ten_cycle) | at most 90 mW at tt | 19.76 mW | 13.84 mW | 29.07 mW |

The final-gear bench printed the same jitter-transfer and deterministic-jitter figures as the
model bench, from the same fit and builder. Over the three corners the smallest fine unit step
was 7822 kHz (units), the bit's step over its unit's at most 1.045 at fast (units, limit 0.97 to
1.03), the proportional step at kp 3 at least 146.5 kHz (pstep) and the kp groups' spread at most
1.12 % (pstep). The smallest budgets of the paths into the analog were 1.97 ns for fine[],
3.55 ns for frac[], 1.12 ns for load and 4.43 ns for sdm_rst_b (arrival, limit 4 ns). The rows
that missed are all in signoff/pending: lock time, peaking on both the model and final-gear
benches, the bit's step at fast, the three budgets under 4 ns and the six flow rows, which wait
for the flow.

## 3. Running it

The project needs the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog 13,
Verilator, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item
is on the list in signoff/pending.

The two loop benches at the typical corner, then the project's tests, `signoff run` on every
configuration in signoff/ side by side, and the open list:

    make loop CORNER=tt
    make test

Every target that runs Python first builds a virtual environment under build/venv when it is
missing (the model package is installed into it from model/), and puts it first on the PATH of
its commands. `make venv` builds it afresh.

One block bench at one corner runs with `make bench BLOCK=dco CORNER=tt` (corners tt, ss or
slow, ff or fast). `make fit CORNER=tt` runs the model bench at that corner and keeps its fit
file, the model's parameters, as build/fit/tt.json (it goes on when a model row misses, and stops
only when the bench wrote no fit), and `make drift CORNER=tt` ramps the
temperature at 1 C per ms in the model on that fit and records the result in runs/. The targets
layout and datasheet are not built yet.

## 4. Loop model

The model (`jasil.model`, numpy and numba) steps the loop edge by edge with the logic carried bit
for bit, and is meant for a chip team's own cocotb benches as well as for the figures above. It
is a package of its own under model/, with no simulator code, and installs into a cocotb
environment with `pip install ./model` from a clone of this repository. Its main names are listed
below, and doc/model.rst gives the equations and every argument.

| Name | Use |
|---|---|
| `LoopParameters.from_fit(path)` | parameters from a fit file of `make fit` |
| `LoopParameters.plain(...)` | a loop that is not this one, from reference, division, DCO centre and unit, proportional step, kp, ki_shift, latency, detector jitter and DCO phase noise. The division may be any even ratio of 8 or more. The latency is 0 to 4 whole reference cycles of decision pipeline before the proportional pair plus the detector's own latency, above 0 and under half a cycle. Any other value raises ParameterError naming it and its range. |
| `Plant(params, seed)` | the analog side for a cocotb bench: `apply` takes the logic's outputs, `advance(t_end_s, ref_edges_s)` returns the fb and dec events |
| `twin.LoopTwin` | bit-true twin of the loop core, one step per loop edge |
| `core.simulate(params, cycles, ...)` | the numba loop with records, reference modulation, steps, noise and a temperature ramp |
| `figures.final_gear(params)` | jitter-transfer bandwidth and peaking and deterministic jitter, worst over ten lock points on both sides of a count and four unit mismatch draws |
| `figures.drift_margin(params)` | drift margin of the fine word, loss-of-lock events and largest phase error over the ramp cases |
| `figures.phase_step(params)` | per-cycle record of a phase step in the final gear |
| `figures.settled_step(params)` | the same record, its first edge a given error late of the loop's settled phase |
| `gear.final_gear_parameters(fit)` | the final gear's parameters from the small fit of the final-gear bench (gear_fit.json) |
| `linear` | closed forms of the linearised bang-bang loop |

The control logic's ports, registers and start-up sequence are described in
doc/notes/rtl-logic.rst.

## 5. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, jasil_analog.spice as the parent, behavioural/ for the phase-domain DCO and dividers of the settling deck |
| bench/ | ngspice deck bodies of every bench |
| rtl/ | control logic, one module a file |
| bench/jasil_bench/ | bench drivers beside their decks, fit tables, measurements, noise estimate, logic bench runner |
| model/ | the loop model package (`jasil.model`), installable with pip on its own |
| tests/ | pytest, Icarus testbenches, the cocotb logic bench, cases/, fixtures/, faults/ |
| runs/ | records of the long runs |
| signoff/ | configuration, locked limits, open list |
| doc/ | design review table, model description, design notes and plots |

## 6. Simulation cost

The table gives the CPU and wall time of each bench run in run L, with the rest of that run
beside it (eight runs at once on eight cores). Each run is one ngspice process on one core,
except that the loop, model and final-gear benches run the independent decks of their fits at
once, at most three at a time in CI, each as a single-threaded process, so their CPU can exceed
their wall time. Each bench's time limit in signoff/jasil.toml is more than three times its
slowest run in run L, but the loop bench took up to 3766 s in the run of 04:08 on a slower day,
and three times that would exceed CI's own 120 minutes (listed under ci_time). The buffer, pstep
and units rows give the nominal runs; their 20 mismatch samples at
tt took 952 s, 846 s and 2292 s of CPU in all, 39 to 57 s, 39 to 48 s and 98 to 128 s each. The
units bench's samples joined sign-off after run K.

| Bench | tt CPU / wall | slow CPU / wall | fast CPU / wall | Limit |
|---|---|---|---|---|
| loop (small fit, detector sweeps, settled record, model comparison) | 1650 s / 1670 s | 1693 s / 1618 s | 1622 s / 1567 s | 115 min |
| ten_cycle (T/50) | 832 s / 1166 s | 929 s / 1150 s | 933 s / 936 s | 115 min |
| model (full fit, small fit, noise estimate, model figures, lock grid) | 1001 s / 785 s | 1030 s / 795 s | 1027 s / 754 s | 110 min |
| final_gear (small fit, model figures) | 711 s / 384 s | 729 s / 382 s | 718 s / 289 s | 45 min |
| arrival | 370 s / 500 s | 347 s / 482 s | 370 s / 487 s | 45 min |
| dco | 342 s / 489 s | 316 s / 420 s | 320 s / 435 s | 60 min |
| sdm1 | 266 s / 352 s | 274 s / 377 s | 273 s / 351 s | 40 min |
| logic (no corners) | 114 s / 115 s | | | 15 min |
| units | 108 s / 108 s | 104 s / 104 s | 108 s / 108 s | 15 min |
| bbpd | 62 s / 62 s | 65 s / 65 s | 62 s / 62 s | 15 min |
| buffer | 43 s / 44 s | 43 s / 43 s | 41 s / 42 s | 10 min |
| pstep | 42 s / 42 s | 50 s / 51 s | 41 s / 41 s | 10 min |
| div_cml | 40 s / 40 s | 37 s / 38 s | 40 s / 40 s | 10 min |
| cml2cmos | 20 s / 20 s | 19 s / 20 s | 20 s / 20 s | 8 min |
| div_tspc | 9 s / 9 s | 9 s / 9 s | 9 s / 10 s | 5 min |
| bias | 1 s / 1 s | 1 s / 1 s | 1 s / 1 s | 5 min |
| coil | 0.2 s / 0.2 s | | | 2 min |

The whole of `.ci/run` took 55 minutes in run L: 84 s for the tests, 2712 s for the spec checks
and 494 s for the three planted faults after them. The spec benches ran 20,934 s of CPU, which
takes 44 minutes on eight cores even when perfectly packed. Run K, without the units' samples,
took 54 minutes with 20,500 s of CPU. The loop bench's settled record took about 3.0 s of CPU a
cycle at fast in run K, against about 6.9 s a cycle in the clean-clone run of 2026-12-22 at 04:08
on the same circuit, which took about 110 minutes; the circuit did not change between them, so
the machine's own speed or load differed between the two days, and CPU figures from different
days compare only with that caveat (doc/notes/ci-time.rst, sections 7 and 8).

The settled record took 400, 448 and 368 cycles at tt, slow and fast. Its length is the final
gear's own response to the 5 ps step: during the first hundred or so late decisions the integral
word winds up, and it then unwinds while most decisions are early, and the record ends only once
the word has stopped trending. The whole run stays past the 35 minutes asked of it and the 30
that CI aims at, which is listed in signoff/pending. The divider bench is not run by sign-off,
since no row uses it.

The retiming added 140 devices to the array and the clock buffer 4, so the analog top had 1291
devices against 1147 before the retiming; the exact carry's gates added 254 more, so it has 1553
(doc/notes/array-exact-carry.rst, section 5). Before the carry, a
2 ns transient of the whole analog top at tt with a 0.625 ps maximum step took 117.2 s for 3217
time points against 102.1 s before the retiming, 15 % more CPU a time point (two development runs
at once beside other simulations, doc/notes/varactor-retiming.rst). The ten-cycle run at fast
took 1473 s of CPU in run H, including a second try at the operating point of two of its runs.

The ten-cycle run steps at most a DCO period over 50. At tt its correction (0.3666 ps) lay within
0.2 % of a run at T/200 (0.3672 ps), which took 4051 s of CPU against 1236 s (development runs of
the same deck, doc/notes/ten-cycle-step.rst).
