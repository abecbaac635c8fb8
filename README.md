# JASIL

JASIL is an 8.0 GHz bang-bang digital PLL for the forwarded clock of a die-to-die link, built
on the IHP SG13G2 kit. It multiplies a 250 MHz reference by 32 and ships as IP: SPICE netlists
of every analog block, the loop logic in SystemVerilog, and (in later releases) a Python loop
model for cocotb benches and a datasheet.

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

The figures below come from the schematic (no layout is drawn yet) in the sign-off run of
2026-12-20: `.ci/run` on a clean clone of this release with an empty HOME, which ran
`signoff run signoff/jasil.toml` at the corners of the specification, tt (1.20 V, 27 C), slow
(ss, 1.14 V, 125 C, passives wcs) and fast (ff, 1.26 V, -40 C, passives bcs). The exceptions are
marked (a) in the table. The loop rows that need the Python model are open
and listed in signoff/pending. The settling run uses the phase-domain DCO and dividers fitted at
its corner; the ten-cycle run has every analog block on transistors. Neither run includes
device noise, so no figure here is random jitter.

| Figure (bench, source) | Limit | tt | slow | fast |
|---|---|---|---|---|
| Lowest band frequency (dco, schematic) | at most 7.8 GHz | 7.389 GHz | 7.289 GHz | 7.399 GHz |
| Highest band frequency (dco, schematic) | at least 8.2 GHz | 8.683 GHz | 8.698 GHz | 8.633 GHz |
| Smallest band overlap (dco, schematic) | at least 1 MHz | 442 MHz | 452 MHz | 489 MHz |
| Fine range, 64 units (dco, schematic) | | 541 MHz | 553 MHz | 581 MHz |
| Drift of band 8, -40 to 125 C (dco, schematic) | | 60 MHz | 113 MHz | 7 MHz |
| Proportional step at kp 31 (pstep, schematic) | positive | 1573 kHz | 1502 kHz | 1627 kHz |
| Proportional step at kp 3 (pstep, schematic) | | 144 kHz | 134 kHz | 153 kHz |
| Output duty cycle (buffer, schematic) | 48 to 52 % | 50.00 % | 50.00 % | 50.00 % |
| Detector balance point, fb minus ref at the pins (bbpd, schematic) | | -19.6 ps | -29.5 ps | -13.7 ps |
| Detector threshold spread, after early less after late calls (bbpd, schematic) | | 0.10 ps | 0.08 ps | 0.05 ps |
| Detector window (bbpd, schematic) | at most 1 ps | 0.19 ps | 0.22 ps | 0.19 ps |
| Detector clock to q at 5 ps, slower direction (bbpd, schematic) | | 434 ps | 636 ps | 306 ps |
| Reference edge to proportional units at 5 ps, slower direction (bbpd, schematic) | at most 1 ns | 612 ps | 882 ps | 434 ps |
| Modulator settling after the clock edge (sdm1, schematic, 442 devices) | at most 1.5 ns | 1.04 ns | 1.41 ns | 0.77 ns |
| Settling residual, last 32 cycles of the settled record (loop) | at most 4 ps pp | 1.25 ps pp | 1.80 ps pp | 1.90 ps pp |
| Cycles to settle, early share of the last 64 decisions (loop) | share 40 to 60 % | 368, 59.4 % | 208, 56.3 % | 368, 59.4 % |
| DCO cycles in each reference cycle (ten_cycle, every block on transistors, T/50) | 32 | 32 in all 10 | 32 in all 10 (a) | 32 in all 10 |
| Late and early decisions (ten_cycle) | both present | 3 and 7 | 1 and 9 (a) | 3 and 7 |
| Correction per reference cycle, kp 31 (ten_cycle) | at least 0.1 ps | 0.374 ps | 0.282 ps (a) | 0.382 ps |
| Supply power (ten_cycle) | at most 90 mW at tt | 19.7 mW | 13.8 mW (a) | 29.0 mW |

(a) The ten-cycle run at slow of the sign-off run stopped with an error: its decision at the
tenth reference edge landed inside the detector's metastability window, and the latch was still
between the rails when the bench read it 1 ns after the edge. The bench now reads each decision
just before the next reference edge. The slow figures above are that run's waveform measured
again with the corrected bench, and a whole run of the corrected bench at slow afterwards (`signoff
sim signoff/jasil.toml ten_cycle --corner slow`, 1644 s of CPU) gave the same figures
(doc/notes/ten-cycle-metastable-read.rst).

Under mismatch (20 fixed-seed samples) the duty cycle stays within 49.30 to 50.69 % at plus and minus 3
sigma, and the proportional step at kp 31 keeps its sign with a sigma over mean of 0.0073.

The settling record runs in chunks of 16 reference cycles until the early share of the last 64
decisions lies within 40 to 60 % and the integral word has stopped trending, and the bench
fails after 512 cycles without that. The ten-cycle run starts from the bias and tank state of
its own settle run, sets 32 f_ref at its measured early frequency plus 0.2 of the kp 31 step
that it measures by .ac, and places the first divided edge 1.5 ps late of the detector bench's
balance point at that corner. At every corner its first decision came out early although fb
was 0.7 to 1.4 ps late of that balance, and every later decision followed the balance. This is
listed in signoff/pending.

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
slow, ff or fast). The targets fit, drift, layout and datasheet are not built yet.

## 4. Layout of the repository

The folders are listed below.

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, jasil_analog.spice as the parent, behavioural/ for the phase-domain DCO and dividers of the settling deck |
| bench/ | ngspice deck bodies of every bench |
| rtl/ | loop logic, one module a file |
| model/jasil/ | bench scripts, fit, measurements |
| tests/ | pytest, Icarus testbenches, cases/, fixtures/, faults/ |
| signoff/ | configuration, locked limits, open list |
| doc/ | design review table and design notes |

## 5. Simulation cost

The table gives the CPU and wall time of each bench run of the sign-off run named above, on one
core for each run with the rest of that run beside it (about eight runs at once on eight cores,
plus one or two development runs of the loop benches). Each bench's time limit in signoff/jasil.toml is at least three
times its slowest run.

| Bench | Budget | tt CPU / wall | slow CPU / wall | fast CPU / wall | Limit |
|---|---|---|---|---|---|
| loop (fit, detector sweeps, settled record) | 30 min | 2692 s / 2926 s | 1654 s / 1841 s | 3106 s / 3349 s | 180 min |
| ten_cycle (T/50) | 40 min | 1351 s / 1499 s | 1577 s / 1740 s (a) | 1817 s / 1963 s | 110 min |
| dco | 4 min | 287 s / 335 s | 265 s / 304 s | 271 s / 310 s | 40 min |
| sdm1 | | 259 s / 278 s | 224 s / 227 s | 263 s / 271 s | 20 min |
| bbpd | | 181 s / 219 s | 171 s / 201 s | 171 s / 190 s | 15 min |
| div_cml | | 106 s / 109 s | 96 s / 99 s | 100 s / 102 s | 10 min |
| cml2cmos | | 50 s / 50 s | 47 s / 47 s | 55 s / 55 s | 8 min |
| buffer | 1 min a sample | 38 s / 42 s | 39 s / 45 s | 40 s / 46 s | 10 min |
| pstep | | 16 s / 23 s | 14 s / 18 s | 17 s / 21 s | 5 min |
| div_tspc | | 17 s / 17 s | 21 s / 21 s | 24 s / 24 s | 5 min |
| bias | | 3 s / 3 s | 3 s / 3 s | 3 s / 4 s | 5 min |
| coil | | 1 s / 1 s | | | 2 min |

The whole of `.ci/run` took 3681 s, of which the loop bench's runs at tt and fast set about
56 minutes. The settled record is about 80 % of the loop bench, at 5 to 9 s of CPU a reference
cycle, and settling took 208 (slow) to 368 (tt, fast) cycles. The divider bench is not run by
sign-off, since no row uses it. A 2 ns transient of the whole analog top at tt with a 0.625 ps
maximum step took 144 s for 3217 time points, 45 ms a point, with the 442-device modulator
(1147 devices in the top) against 261 s with the earlier 1012-device modulator (a development
run beside one other simulation).

The ten-cycle run steps at most a DCO period over 50. At tt its correction (0.3666 ps) lay within
0.2 % of a run at T/200 (0.3672 ps), which took 4051 s of CPU against 1236 s (development runs of
the same deck, doc/notes/ten-cycle-step.rst).
