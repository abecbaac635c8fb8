# JASIL

JASIL is an 8.0 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link, built
on the IHP SG13G2 kit. It multiplies a 250 MHz reference by 32 and ships as IP: SPICE netlists
of every analog block, the control logic in SystemVerilog, and a Python loop model for a chip
team's own cocotb benches. A datasheet follows in a later release.

The detector's early/late latch drives a small capacitor pair in the DCO tank directly, with no
synthesised logic in between. The proportional units switch 0.43 ns (fast), 0.61 ns (tt) and
0.88 ns (slow) after the reference edge, early in the same reference cycle. The integral path
runs through a 6.16 accumulator at 125 MHz, a 64-unit thermometric varactor array and a
first-order sigma-delta modulator clocked at 500 MHz.

## 1. Block diagram

```
 ref_clk ──► bbpd ──pd_q/pd_qb──────────────────► proportional pairs ─┐
 250 MHz      ▲   └─► dec ─► deserialiser ─► integrator ─┬─► thermometer ─► 64 varactors ─┤ tank ─► cml_buffer ─► out_p/out_n
              │                             (125 MHz)    └─► frac[7:0] ─► sdm1 ─► dither ─┤  ▲        150 fF each
              │                                              coarse[3:0] ─► cmim bank ────┤  │ coil (pi model)
              └── div_tspc ◄─ div_tspc ◄─ div_tspc ◄─ cml2cmos ◄─ div_cml ◄─ div_cml ◄─────── dco_core
                  250 MHz     500 MHz to sdm1                  2 GHz      4 GHz
```

## 2. Results

Every figure below comes from the schematic, since no layout is drawn yet, and names its run.
The corners are those of the specification, tt (1.20 V, 27 C), slow (ss, 1.14 V, 125 C,
passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). The runs are:

- S, the sign-off run of 2026-12-20 at 15:32, `.ci/run` on a clean clone with an empty HOME;
- C, the sign-off run of 2026-12-20 at 20:37, `.ci/run` on a clean clone with an empty HOME and
  no other simulation beside it, which ended SIGNOFF OPEN in 73.5 minutes;
- D, the sign-off run of this release on 2026-12-21 at 00:41, `.ci/run` on a clean clone with an
  empty HOME and no other simulation beside it, which ended SIGNOFF OPEN in 48.3 minutes.

The settling run uses the phase-domain DCO and dividers fitted at its corner, and the ten-cycle
run has every analog block on transistors. Neither includes device noise. Random jitter is an
estimate from .noise at the DCO's bias points and an impulse sensitivity function, never a noise
simulation.

### 2.1 Blocks

The block benches gave the figures in the table below (run S; run D gave the same).

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Lowest band frequency (dco) | at most 7.8 GHz | 7.389 GHz | 7.289 GHz | 7.399 GHz |
| Highest band frequency (dco) | at least 8.2 GHz | 8.683 GHz | 8.698 GHz | 8.633 GHz |
| Smallest band overlap (dco) | at least 1 MHz | 442 MHz | 452 MHz | 489 MHz |
| Fine range, 64 units (dco) | | 541 MHz | 553 MHz | 581 MHz |
| Drift of band 8, -40 to 125 C (dco) | | 60 MHz | 113 MHz | 7 MHz |
| Proportional step at kp 31 (pstep) | positive | 1573 kHz | 1502 kHz | 1627 kHz |
| Proportional step at kp 3 (pstep) | 100 to 260 kHz (project row) | 144 kHz | 134 kHz | 153 kHz |
| Output duty cycle (buffer) | 48 to 52 % | 50.00 % | 50.00 % | 50.00 % |
| Detector balance point, fb minus ref at the pins (bbpd) | | -19.6 ps | -29.5 ps | -13.7 ps |
| Detector threshold spread, after early less after late calls (bbpd) | | 0.10 ps | 0.08 ps | 0.05 ps |
| Detector window (bbpd) | at most 1 ps | 0.19 ps | 0.22 ps | 0.19 ps |
| Reference edge to proportional units at 5 ps, slower direction (bbpd) | at most 1 ns | 612 ps | 882 ps | 434 ps |
| Modulator settling after the clock edge (sdm1, 442 devices) | at most 1.5 ns | 1.04 ns | 1.41 ns | 0.77 ns |

Under mismatch (20 fixed-seed samples) the duty cycle stays within 49.30 to 50.69 % at plus and
minus 3 sigma, and the proportional step at kp 31 keeps its sign with a sigma over mean of 0.0073.

### 2.2 Closed loop in ngspice

The loop benches gave the figures below. The settling rows come from run D and the ten-cycle
rows from run S. Runs C and D gave the same ten-cycle counts, corrections and power.

| Figure (bench) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Settling residual, last 32 cycles of the settled record (loop) | at most 4 ps pp | 1.21 ps pp | 2.03 ps pp | 1.78 ps pp |
| Cycles to settle, early share of the last 64 decisions (loop) | share 40 to 60 % | 336, 59.4 % | 304, 53.1 % | 352, 56.2 % |
| Integral word's trend over the last 64 cycles (loop) | at most 2 | 1.26 | 1.13 | 1.67 |
| Model against the settling run on the 5 ps step (loop) | at most 20 % | 16.9 % | 12.0 % | 3.9 % |
| Modulator's dither above its word, as a frequency (loop) | | 51.9 kHz | 23.9 kHz | 16.2 kHz |
| DCO cycles in each reference cycle (ten_cycle, T/50) | 32 | 32 in all 10 | 32 in all 10 (a) | 32 in all 10 |
| Late and early decisions (ten_cycle) | both present | 3 and 7 | 1 and 9 (a) | 3 and 7 |
| Correction per reference cycle, kp 31 (ten_cycle) | at least 0.1 ps | 0.374 ps | 0.282 ps (a) | 0.382 ps |
| Supply power (ten_cycle) | at most 90 mW at tt | 19.7 mW | 13.8 mW (a) | 29.0 mW |

(a) The ten-cycle run at slow of run S stopped with an error: its decision at the tenth
reference edge landed inside the detector's metastability window, and the latch was still between
the rails when the bench read it 1 ns after the edge. The bench now reads each decision just
before the next reference edge, and a whole run of the corrected bench at slow (`signoff sim
signoff/jasil.toml ten_cycle --corner slow`, 1644 s of CPU) gave the figures above
(doc/notes/ten-cycle-metastable-read.rst).

The settling record runs in chunks of 16 reference cycles until the early share of the last 64
decisions lies within 40 to 60 % and the integral word has stopped trending, and the bench fails
after 512 cycles without that. The logic releases the modulator six cycles before the step while
the deck still holds the DCO's excess phase, so the record starts from the step alone with the
modulator running. The model runs its modulator through the step and takes the deck's modulator
offset, read from the slope of the dither contribution, as a frequency step at the step's edge.
In run C, with the modulator reset at the step in both, the comparison read 28.5 to 56.1 %
(doc/notes/loop-model-agreement.rst). The offset itself comes from sdm1's dither falling later
after its clock edge than it rises, and it is listed in signoff/pending
(doc/notes/loop-dither-mean.rst).
The ten-cycle run starts from the bias and tank state of its own settle run, sets 32 f_ref at its
measured early frequency plus 0.2 of the kp 31 step that it measures by .ac, and places the first
divided edge 1.5 ps late of the detector bench's balance point at that corner. Its first decision
came out early at every corner, which is listed in signoff/pending.

### 2.3 Loop model

The model rows are printed by the model bench from its own fit of the block decks at each
corner (run D; run C gave the same). Jitter transfer and deterministic jitter
are the worst over the forced lock fractions 0, 1/8, 1/4 and 1/2, and the drift margin is the
smallest over both ramp directions at 10 C per ms, four centre shifts across one band step and
both count-rounding outcomes.

| Figure (model) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Jitter-transfer bandwidth, final gear | 1 to 4 MHz | 1.65 to 2.15 MHz | 1.37 to 1.69 MHz | 1.59 to 2.21 MHz |
| Jitter-transfer peaking | at most 2 dB | 1.85 dB | 1.44 dB | 1.31 dB |
| Deterministic jitter, final gear | at most 4 ps pp | 2.67 ps | 2.65 ps | 2.88 ps |
| Drift margin of the fine word | at least 10 % | 32.0 % | 19.6 % | 43.0 % |
| Random jitter, 1 to 125 MHz (estimate) | at most 1.5 ps rms | 0.111 ps | 0.146 ps | 0.102 ps |
| Lock time, worst of 4 phases and 3 centre shifts | at most 20 us | 22.8 us | over 40 us (a) | 20.2 us |
| Relock after a 2 us reference loss (stretch) | at most 5 us | 6.7 us | 6.1 us | 6.7 us |

(a) At slow one start of the grid (0.75 T, half a band step up) had not locked after 40 us, so
the bench prints 40 us as a lower bound. The next worst start took 38.6 us. Lock misses its
limit at every corner, and the causes (the acquisition gear's limit cycle after the two-unit term
is removed, and a band search 0.6 us over its budget) are in doc/notes/rtl-logic-lock-time.rst.
Relock passes through the acquisition and middle gears with their blanking, so it misses the
stretch row.

The random-jitter estimate splits into 0.092, 0.039, 0.013 and 0.040 ps rms from the DCO, the
dividers, the detector and the reference at tt (a run of `jasil.noise` as a bench of its own on
2026-12-20, before the estimate moved into the model bench), against budgets
of 0.3, 0.3, 0.3 and 0.2 ps. The DCO's phase noise is -106.5 dBc/Hz at 1 MHz at tt. The figure
below is that run.

![Output phase noise by source at tt, estimate](doc/plots/phase_noise_tt.png)

`make drift` repeated the drift run at 1 C per ms on the tt fit and gave a margin of 31.97 %
(runs/drift_tt.txt).

### 2.4 Logic

The logic bench runs the RTL in Icarus under cocotb around the model's plant. In run D it ran 13 cases
with no failed check and no unknown output after reset. The cases are: reset outputs,
cold start, target midway between two bands both ways, a band search that cannot succeed, a dead
loop clock, a gear shift under reference modulation, a dropout inside a search window and in the
final gear, a 5 ps and a 20 ps reference step, hold and relock, the drift flags both ways, every
register read and written, and the loop core against the model's bit-true twin for 1388 loop
edges with carries both ways. `jasil_logic` synthesises to about 3800 Yosys generic cells with
about 860 flops and no latch.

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

The table gives the CPU and wall time of each bench run in run D, with the rest of that run
beside it (about eight runs at once on eight cores). Each run is one ngspice process on one
core, except that the loop bench runs the independent points of its fit and its two detector
sweeps at once, each as a single-threaded process, so its CPU can exceed its wall time. Each
bench's time limit in signoff/jasil.toml is at least three times its slowest run.

| Bench | Budget | tt CPU / wall | slow CPU / wall | fast CPU / wall | Limit |
|---|---|---|---|---|---|
| loop (fit, detector sweeps, settled record, model comparison) | 30 min | 2402 s / 2299 s | 2089 s / 1986 s | 2516 s / 2426 s | 165 min |
| model (fit, noise estimate, model figures, lock grid) | 12 min | 518 s / 662 s | 552 s / 698 s | 544 s / 679 s | 50 min |
| logic (no corners) | 3 min | 118 s / 119 s | | | 10 min |
| ten_cycle (T/50) | 40 min | 1192 s / 1282 s | 1351 s / 1441 s | 1540 s / 1546 s | 110 min |
| dco | 4 min | 281 s / 283 s | 242 s / 242 s | 264 s / 266 s | 40 min |
| sdm1 | | 228 s / 229 s | 194 s / 195 s | 255 s / 257 s | 20 min |
| bbpd | | 128 s / 128 s | 131 s / 132 s | 143 s / 143 s | 15 min |
| div_cml | | 91 s / 92 s | 98 s / 99 s | 103 s / 104 s | 10 min |
| cml2cmos | | 52 s / 52 s | 49 s / 50 s | 52 s / 53 s | 8 min |
| buffer | 1 min a sample | 41 s / 41 s | 42 s / 42 s | 38 s / 38 s | 10 min |
| pstep | | 11 s / 11 s | 11 s / 11 s | 11 s / 11 s | 5 min |
| div_tspc | | 23 s / 23 s | 23 s / 23 s | 27 s / 27 s | 5 min |
| bias | | 3 s / 3 s | 2 s / 2 s | 3 s / 3 s | 5 min |
| coil | | 1 s / 1 s | | | 2 min |

The whole of `.ci/run` took 48.3 minutes in run D, against 73.5 minutes in run C. Its spec
checks took 2694 s, set by the loop bench at fast, and the three planted faults ran for 109 s
after them. In run C the faults took 969 s, because the circuit fault was aimed at a model row
and reran the model bench at three corners; it is now aimed at the project row pstep_kp3 on the
final gear's step (doc/notes/ci-time.rst). The loop bench still runs past the 30 minutes that
its plan gave it (33 to 40 minutes of wall time). The settled record is about 80 % of the loop bench,
at 5 to 6 s of CPU a reference cycle, and settling took 304 to 352 cycles in run D against 432
to 448 in run C, since the modulator no longer starts at the step. A coarser maximum step and a
looser voltage tolerance saved no CPU within the
machine's load noise (doc/notes/loop-settle-cpu-step.rst). The divider bench is not run by
sign-off, since no row uses it. A 2 ns transient of the whole analog top at tt with a 0.625 ps
maximum step took 144 s for 3217 time points, 45 ms a point, with the 442-device modulator
(1147 devices in the top) against 261 s with the earlier 1012-device modulator (a development
run beside one other simulation).

The ten-cycle run steps at most a DCO period over 50. At tt its correction (0.3666 ps) lay within
0.2 % of a run at T/200 (0.3672 ps), which took 4051 s of CPU against 1236 s (development runs of
the same deck, doc/notes/ten-cycle-step.rst).
