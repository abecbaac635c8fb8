# JASIL

JASIL is an 8.0 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link, built
on the IHP SG13G2 kit. It multiplies a 250 MHz reference by 32 and ships as IP: SPICE netlists
of every analog block, the control logic in SystemVerilog, and a Python loop model for a chip
team's own cocotb benches. A datasheet follows in a later release.

The detector's early/late latch drives a small capacitor pair in the DCO tank directly, with no
synthesised logic in between. The proportional units switch 0.43 ns (fast), 0.61 ns (tt) and
0.88 ns (slow) after the reference edge, early in the same reference cycle. The integral path
runs through a 6.16 accumulator at 125 MHz, a 64-unit thermometric varactor array and a
first-order sigma-delta modulator clocked at 500 MHz. The array retimes the thermometer word on
the falling edge of the divided clock, the 500 MHz edge at which the modulator takes a new
fraction, and delays the dither to match, so the fine word and the dither reach their units
within 16 ps of each other.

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
- F, the sign-off run of this release on 2026-12-21 at 07:06, `.ci/run` on a clean clone with an
  empty HOME and no other simulation beside it, which ended SIGNOFF FAIL in 45.9 minutes only
  because its open list did not yet hold the modulator offset's miss at slow; every other failing
  row was listed and the three planted faults were caught.

The settling run uses the phase-domain DCO and dividers fitted at its corner, and the ten-cycle
run has every analog block on transistors. Neither includes device noise. Random jitter is an
estimate from .noise at the DCO's bias points and an impulse sensitivity function, never a noise
simulation.

### 2.1 Blocks

The block benches gave the figures in the table below (run F).

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Lowest band frequency (dco) | at most 7.8 GHz | 7.381 GHz | 7.280 GHz | 7.392 GHz |
| Highest band frequency (dco) | at least 8.2 GHz | 8.670 GHz | 8.683 GHz | 8.622 GHz |
| Smallest band overlap (dco) | at least 1 MHz | 441 MHz | 451 MHz | 488 MHz |
| Fine range, 64 units (dco) | | 539 MHz | 551 MHz | 579 MHz |
| Drift of band 8, -40 to 125 C (dco) | | 60 MHz | 113 MHz | 7 MHz |
| Proportional step at kp 31 (pstep) | positive | 1576 kHz | 1508 kHz | 1627 kHz |
| Proportional step at kp 3 (pstep) | 100 to 260 kHz (project row) | 153 kHz | 145 kHz | 158 kHz |
| Spread of the kp groups' step per unit pair about their mean (pstep) | at most 5 % (project row) | 0.02 % | 0.80 % | 1.12 % |
| Output duty cycle (buffer) | 48 to 52 % | 50.00 % | 50.00 % | 50.00 % |
| Detector balance point, fb minus ref at the pins (bbpd) | | -19.6 ps | -29.5 ps | -13.7 ps |
| Detector threshold spread, after early less after late calls (bbpd) | | 0.10 ps | 0.08 ps | 0.05 ps |
| Detector window (bbpd) | at most 1 ps | 0.19 ps | 0.22 ps | 0.19 ps |
| Reference edge to proportional units at 5 ps, slower direction (bbpd) | at most 1 ns | 613 ps | 884 ps | 434 ps |
| Modulator settling after the clock edge (sdm1, 442 devices) | at most 1.5 ns | 1.04 ns | 1.41 ns | 0.77 ns |
| Dither duty less its word, mean of both divider phases, worst of 4 words (sdm1) | within 0.25 LSB (project row) | +0.19 LSB | -0.13 LSB | +0.09 LSB |
| Dither duty less its word at either divider phase (sdm1) | within 0.25 LSB (project row) | +1.73 LSB (a) | -1.86 LSB (a) | +0.43 LSB (a) |
| Duty of the dither unit's control node less its word (sdm1) | | +1.19 LSB (a) | +0.74 LSB (a) | +1.22 LSB (a) |
| Fine unit less dither unit arrival after the same 500 MHz edge (arrival) | within 250 ps (project row) | +16 ps | -6 ps | +14 ps |
| Fine word's arrival after the divided edge at the detector (arrival) | | 356 ps | 505 ps | 254 ps |
| Dither's arrival after the divided edge at the detector (arrival) | | 344 ps | 501 ps | 248 ps |
| Latest change of fine[] after the rising fb edge still taken (arrival) | at least 2.0 ns (project row) | 2.19 ns | 2.28 ns | 2.14 ns |
| Earliest change of fine[] after the rising fb edge held (arrival) | | 0.22 ns | 0.31 ns | 0.17 ns |

(a) Listed in signoff/pending. The 250 MHz divider loads the modulator's clock differently on
alternate edges, so a short-period word's duty moves with the divider's phase
(doc/notes/sdm1-clock-alternation.rst), and the array's dither stages and driver do not pass
both edges alike (doc/notes/dither-driver-skew.rst).

The array retimes the fine word with one transmission gate a bit, open while fb is low, and
delays the dither by two long-channel stages, which adds 140 devices to the array
(doc/notes/varactor-retiming.rst). Group 0 of the proportional path is four units at half the
step, one on each tank node in each half, so the groups' steps agree (doc/notes/dco-kp-group0.rst).
Under mismatch (20 fixed-seed samples at tt) the duty cycle stays within 49.58 to 50.30 % at plus
and minus 3 sigma, and the proportional step at kp 31 keeps its sign with a sigma over mean of
0.0074 (run F).

### 2.2 Closed loop in ngspice

The loop benches gave the figures below (run F).

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Settling residual, last 32 cycles of the settled record (loop) | at most 4 ps pp | 1.60 ps pp | 2.00 ps pp | 1.80 ps pp |
| Cycles to settle, early share of the last 64 decisions (loop) | share 40 to 60 % | 336, 59.4 % | 208, 56.2 % | 304, 57.8 % |
| Integral word's trend over the last 64 cycles (loop) | at most 2 | 1.89 | 1.63 | 1.13 |
| Model against the settling run on the 5 ps step (loop) | at most 20 % | 8.7 % | 8.7 % | 3.2 % |
| Modulator's dither above its word, as a frequency (loop) | within 10 kHz (project row) | -7.5 kHz | -15.1 kHz (a) | -6.7 kHz |
| DCO cycles in each reference cycle (ten_cycle, T/50) | 32 | 32 in all 10 | 32 in all 10 | 32 in all 10 |
| Late and early decisions (ten_cycle) | both present | 5 and 5 | 4 and 6 | 5 and 5 |
| Correction per reference cycle, kp 31 (ten_cycle) | at least 0.1 ps | 0.360 ps | 0.358 ps | 0.383 ps |
| Supply power (ten_cycle) | at most 90 mW at tt | 19.8 mW | 13.8 mW | 29.1 mW |

(a) Listed in signoff/pending. The settling deck's phase-domain model follows the level of
sdm1's output, whose rise into the array's first long-channel stage is slower than its fall, so
the level's average sits below the duty that the crossings give (doc/notes/loop-dither-mean.rst).

The settling record runs in chunks of 16 reference cycles until the early share of the last 64
decisions lies within 40 to 60 % and the integral word has stopped trending, and the bench fails
after 512 cycles without that. The logic releases the modulator six cycles before the step while
the deck still holds the DCO's excess phase, so the record starts from the step alone with the
modulator running. The deck's stand-in for the array takes the fine word at the falling fb edge
and shows it one fine delay later, from the arrival bench at the corner, and the model compared
with the run carries both arrival delays. The model still takes the deck's modulator offset, read
from the slope of the dither contribution, as a frequency step at the step's edge, which is
listed in signoff/pending (doc/notes/loop-model-agreement.rst).
The ten-cycle run starts from the bias and tank state of its own settle run, sets 32 f_ref at its
measured early frequency plus 0.2 of the kp 31 step that it measures by .ac, and places the first
divided edge 1.5 ps late of the detector bench's balance point at that corner. Its first decision
came out early at every corner, which is listed in signoff/pending.

### 2.3 Loop model

The model rows are printed by the model bench from its own fit of the block decks at each
corner (run F). The fit carries the arrival of the fine word and the dither at their units from
the arrival bench. Jitter transfer and deterministic jitter are the worst over the forced lock
fractions 0, 1/8, 1/4 and 1/2, and the drift margin is the smallest over both ramp directions at
10 C per ms, four centre shifts across one band step and two seeds of the search's window phases.

| Figure (model) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Jitter-transfer bandwidth, final gear | 1 to 4 MHz | 1.66 to 2.14 MHz | 1.46 to 1.73 MHz | 1.66 to 2.39 MHz |
| Jitter-transfer peaking | at most 2 dB | 1.32 dB | 1.66 dB | 1.01 dB |
| Deterministic jitter, final gear | at most 4 ps pp | 2.58 ps | 2.87 ps | 2.77 ps |
| Drift margin of the fine word | at least 10 % | 34.4 % | 19.1 % | 43.3 % |
| Random jitter, 1 to 125 MHz (estimate) | at most 1.5 ps rms | 0.110 ps | 0.146 ps | 0.101 ps |
| Lock time, worst of 4 phases and 3 centre shifts | at most 20 us | 21.1 us | 38.7 us | 24.1 us |
| Relock after a 2 us reference loss (stretch) | at most 5 us | 12.3 us | 15 us (a) | 6.6 us |

(a) The relock run stops at 15 us, so this is a lower bound.

Lock misses its limit at every corner and is listed in signoff/pending. The causes (the
acquisition gear's limit cycle after the two-unit term is removed, and a band search 0.5 us over
its budget) are in doc/notes/rtl-logic-lock-time.rst. Relock passes through the acquisition and
middle gears with their blanking, so it misses the stretch row. A model test shows the
deterministic jitter at lock fraction 0 growing with the skew between the fine word and the
dither (4.84, 5.46 and 7.60 ps pp at 0, 0.5 and 1.5 ns on the model's test fit).

The random-jitter estimate splits into 0.092, 0.039, 0.013 and 0.040 ps rms from the DCO, the
dividers, the detector and the reference at tt (a run of `jasil.noise` as a bench of its own on
2026-12-20, before the estimate moved into the model bench), against budgets
of 0.3, 0.3, 0.3 and 0.2 ps. The DCO's phase noise is -106.5 dBc/Hz at 1 MHz at tt. The figure
below is that run.

![Output phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

`make drift` repeated the drift run at 1 C per ms on the tt fit and gave a margin of 31.97 %
(runs/drift_tt.txt).

### 2.4 Logic

The logic bench runs the RTL in Icarus under cocotb around the model's plant. In run F it ran 14
cases with no failed check and no unknown output after reset. The cases are: reset outputs,
cold start, target midway between two bands both ways, a band search that cannot succeed, a dead
loop clock, a gear shift under reference modulation, a dropout inside a search window and in the
final gear, a 5 ps and a 20 ps reference step, hold and relock, the drift flags both ways, every
register read and written, the loop core against the model's bit-true twin for 1388 loop edges
with carries both ways, and a band search over 25 centre shifts from -1.5 to +1.5 band steps at 4
window phases each. That last case counts the starts that end in band_error although a band
covers the target: 0 of 100 in run F (project row logic_false_band_errors), against 2 of 100 with
the earlier search (doc/notes/rtl-logic-false-band-error.rst). Every search window is now 512
reference cycles, and the search takes 2250 reference cycles. The logic launches fine[63:0] on
the rising fb edge midway between loop edges, and the array takes it at the next falling edge.
`jasil_logic` synthesises to about 4150 Yosys generic cells with about 925 flops and no latch.

## 3. Running it

The project needs the tools of this machine image: ngspice 45 with d_cosim, Icarus Verilog 13,
Verilator, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the project's sign-off command.
Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means every failing item
is on the list in signoff/pending.

Set up the Python packages, then run the two loop benches at the typical corner:

    python3 -m pip install -r requirements.txt
    make loop CORNER=tt

The project's tests, then `signoff run` on every configuration in signoff/, then the open list:

    make test

One block bench at one corner runs with `make bench BLOCK=dco CORNER=tt` (corners tt, ss or
slow, ff or fast). `make fit CORNER=tt` runs the model bench's block decks at that corner and
writes the model's parameters to build/fit/tt.json, and `make drift CORNER=tt` ramps the
temperature at 1 C per ms in the model on that fit and records the result in runs/. The targets
layout and datasheet are not built yet.

## 4. Loop model

The model (`jasil.model`, numpy and numba) steps the loop edge by edge with the logic carried bit
for bit, and is meant for a chip team's own cocotb benches as well as for the figures above. Its
main names are listed below, and doc/model.rst gives the equations and every argument.

| Name | Use |
|---|---|
| `LoopParameters.from_fit(path)` | parameters from a fit file of `make fit` |
| `LoopParameters.plain(...)` | a loop that is not this one, from reference, division, DCO centre and unit, proportional step, kp, ki_shift, latency, detector jitter and DCO phase noise |
| `Plant(params, seed)` | the analog side for a cocotb bench: `apply` takes the logic's outputs, `advance(t_end_s, ref_edges_s)` returns the fb and dec events |
| `twin.LoopTwin` | bit-true twin of the loop core, one step per loop edge |
| `core.simulate(params, cycles, ...)` | the numba loop with records, reference modulation, steps, noise and a temperature ramp |
| `figures.final_gear(params)` | jitter-transfer bandwidth and peaking and deterministic jitter, worst over four lock fractions |
| `figures.drift_margin(params)` | drift margin of the fine word over the ramp cases |
| `figures.phase_step(params)` | per-cycle record of a phase step in the final gear |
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
| model/jasil/ | bench scripts, fit tables, measurements, noise estimate, logic bench runner |
| model/jasil/model/ | loop model |
| tests/ | pytest, Icarus testbenches, the cocotb logic bench, cases/, fixtures/, faults/ |
| runs/ | records of the long runs |
| signoff/ | configuration, locked limits, open list |
| doc/ | design review table, model description, design notes and plots |

## 6. Simulation cost

The table gives the CPU and wall time of each bench run in run F, with the rest of that run
beside it (about eight runs at once on eight cores). Each run is one ngspice process on one
core, except that the loop bench runs the independent points of its fit and its two detector
sweeps at once, each as a single-threaded process, so its CPU can exceed its wall time. Each
bench's time limit in signoff/jasil.toml is at least three times its slowest run.

| Bench | Budget | tt CPU / wall | slow CPU / wall | fast CPU / wall | Limit |
|---|---|---|---|---|---|
| loop (fit, detector sweeps, settled record, model comparison) | 30 min | 2203 s / 2106 s | 1622 s / 1516 s | 2207 s / 2111 s | 165 min |
| model (fit, noise estimate, model figures, lock grid) | 12 min | 644 s / 783 s | 658 s / 788 s | 684 s / 813 s | 50 min |
| logic (no corners) | 3 min | 179 s / 186 s | | | 15 min |
| ten_cycle (T/50) | 40 min | 1203 s / 1306 s | 1399 s / 1512 s | 1524 s / 1541 s | 110 min |
| dco | 4 min | 280 s / 282 s | 251 s / 253 s | 273 s / 274 s | 40 min |
| sdm1 | | 274 s / 277 s | 257 s / 260 s | 281 s / 284 s | 20 min |
| bbpd | | 111 s / 112 s | 121 s / 122 s | 126 s / 130 s | 15 min |
| arrival | | 83 s / 83 s | 76 s / 77 s | 77 s / 77 s | 15 min |
| div_cml | | 66 s / 67 s | 66 s / 67 s | 71 s / 71 s | 10 min |
| cml2cmos | | 39 s / 39 s | 34 s / 34 s | 35 s / 36 s | 8 min |
| buffer | 1 min a sample | 50 s / 50 s | 46 s / 46 s | 51 s / 52 s | 10 min |
| pstep | | 40 s / 41 s | 40 s / 42 s | 43 s / 44 s | 5 min |
| div_tspc | | 14 s / 14 s | 16 s / 16 s | 20 s / 20 s | 5 min |
| bias | | 2 s / 2 s | 2 s / 2 s | 2 s / 2 s | 5 min |
| coil | | 0.3 s / 0.2 s | | | 2 min |

The whole of `.ci/run` took 45.9 minutes in run F, against 48.3 minutes in run D. Its spec
checks took 2492 s, set by the loop bench at fast, and the three planted faults ran for 164 s
after them. The settled record took 336, 208 and 304 cycles at tt, slow and fast, against 336,
304 and 352 in run D, so removing sdm1's offset shortened it only at slow and fast. The loop bench
still runs past the 30 minutes that its plan gave it (25 to 35 minutes of wall time), and the
whole run past the 30 minutes that CI aims at, which is listed in signoff/pending. The arrival
bench is new, and the pstep bench now runs the five groups' .ac points as well. The divider bench
is not run by sign-off, since no row uses it.

The retiming adds 140 devices to the array, so the analog top has 1287 devices against 1147. A
2 ns transient of the whole analog top at tt with a 0.625 ps maximum step took 117.2 s for 3217
time points against 102.1 s before the retiming, 15 % more CPU a time point (two development runs
at once beside other simulations, doc/notes/varactor-retiming.rst). The ten-cycle run at fast
took 1524 s of CPU against 1540 s in run D.

The ten-cycle run steps at most a DCO period over 50. At tt its correction (0.3666 ps) lay within
0.2 % of a run at T/200 (0.3672 ps), which took 4051 s of CPU against 1236 s (development runs of
the same deck, doc/notes/ten-cycle-step.rst).
