Sign-off run over its 60 minutes
================================

1. Failure
----------

The whole of ``.ci/run`` took 73.5 minutes on a clean clone of this machine
(sign-off run of 2026-12-20 at 20:37) and 4457 s where it landed, against an
aim of 60 minutes on eight cores.

2. Cause
--------

Two parts ran one after the other and each was long.

* The spec checks took 3316 s. Their last bench was the loop bench at fast,
  3052 s of wall time: 317 s of fit, 99 s of detector runs and 2578 s for a
  settled record of 448 cycles, at about 5.7 s of CPU a cycle. The record was
  long because the modulator started from an empty register at the step and
  added 4 to 7 ps to the 5 ps step (see the note on the model agreement).
* The planted faults run after the spec checks. The circuit fault
  (proportional_series_cap.patch) was aimed at jtf_bandwidth_high, which only
  the model bench prints, so it reran the model bench at the three corners,
  two at a time, and the faults took 969 s.

3. Fix
------

* The settling deck releases the modulator six cycles before the step under
  the held phase, so the record starts from the 5 ps step alone. At fast it
  settled after 352 cycles in 1825 s of CPU (development run, see the note on
  the model agreement).
* The loop bench's fit runs its independent ngspice points at once, each a
  single-threaded process: the two fine-word ends, the preset word and its
  dither point, then the two kp 31 points with the four .ac points and the
  divider chain, and the two detector sweeps. Only the band search, the edge
  match and the alignment still run one after another.
* The circuit fault is aimed at a new project row, pstep_kp3, the final gear's
  step from the pstep bench (about 15 s a corner). Its bounds, 100 to
  260 kHz, are the step range over which the model's bandwidth per kHz of step
  keeps the jitter-transfer rows within 1 to 4 MHz. The planted fault gives
  415 kHz at tt (``signoff sim`` of the pstep bench on a patched copy), and in
  the sign-off run of 20:37 the same patch took the model's bandwidth to 3.45
  to 6.79 MHz.

4. Result
---------

The sign-off run of 2026-12-21 at 00:41 (``.ci/run`` on a clean clone with an
empty HOME, no other simulation beside it) ended SIGNOFF OPEN in 48.3 minutes.
The spec checks took 2694 s, set again by the loop bench at fast (2426 s of
wall time), and the faults 109 s, with all three caught. The settled records
took 336 / 304 / 352 cycles at tt / slow / fast and 1915 / 1614 / 2013 s of
CPU. With every core busy at the start of the run, running the fit's points at
once brought the record's start at fast from 418 s to 376 s after the bench
began, a smaller saving than the record's.

5. Later runs
-------------

With sdm1's offset balanced at the dither unit, the settled record was
expected to end near 200 cycles. The sign-off run of 2026-12-21 at 11:43 still
took 368 / 256 / 336 cycles, and the whole run 47.0 minutes. The record's
length is the final gear's own step response. At tt the integral word rose
from 2280288 to 2280704 over the 112 cycles of mostly late decisions before the
first crossing, and then fell back to 2280344 at a net 2 LSB a cycle while
about three decisions in four were early. The bench stops only once the word
has stopped trending over the last 64 cycles. The model's record on the same
step shows the same wind-up, with its word's peak at cycles 90 to 102 and a
late share of 0.29 from cycle 150 to 250, so no deck setting shortens it short
of another final gear.

The sign-off run of 2026-12-21 at 15:17 (``.ci/run`` on a clean clone with an
empty HOME and a plain PATH, no other simulation beside it) ended SIGNOFF OPEN
in 56 minutes, with spec checks of 2804 s and faults of 457 s.

=====================================  ==========  ===========================
Part                                   CPU (s)     Note
=====================================  ==========  ===========================
loop, three corners                    6470        settled records 3863 s
ten_cycle, three corners               3565
model, three corners                   2797        about 300 s a corner for the
                                                   small fit
final_gear, three corners              2102        new
sdm1, three corners                    1189
buffer and pstep with 20 samples each  1691
every other bench                      1813
=====================================  ==========  ===========================

The spec benches' 19,600 s of CPU take 41 minutes on eight cores even if
perfectly packed, so no order of the runs reaches 35 minutes. In this run the
benches started in the order of the specification's rows: the DCO and buffer
benches with the buffer's samples first, then the model, loop and ten-cycle
benches. The ten-cycle run at fast found its slot only when the model bench
at tt ended, 19 minutes in, and ended the spec checks 28 minutes later, 4.3
minutes after the loop bench at fast. The planted
fault on the final-gear bench reruns that bench at three corners two at a time
(453 s, against about 60 s for the pstep bench it was aimed at before).
Cutting the run to 35 minutes needs a shorter settled record (a final gear
whose integral path winds up less on the 5 ps step), a modulator with fewer
than its 442 devices, or fewer ten-cycle settle runs. None of them is made, and
ci_time stays listed.

6. The exact carry
------------------

The array's carry gates add 254 devices, and every deck that holds the array runs longer. In
development runs of 2026-12-21, one bench at one corner with up to four other benches beside it,
the loop bench took 3756 s of CPU at tt, the model bench 2207 and 2265 s at tt and slow, the
final-gear bench 1294 to 1485 s, the ten-cycle run 1818 s at tt, the dco bench 614 s at fast and
the arrival bench, with its new budget measures, 771 s at tt. The spec benches then need about
35,000 s of CPU, some 80 minutes on eight cores if perfectly packed. A sign-off run started on a
clean clone with every bench's decks unlimited reached a load of 24 on eight cores 20 minutes
in. At that load the long single runs of the loop and ten-cycle benches get about a third of a
core each, so the run was estimated to end past CI's 120 minutes, and it was stopped. Three changes followed: the loop bench's small fit leaves out the noise
decks, which its noiseless comparison never read; the units bench's 20 mismatch samples run in
``make units`` and not in CI; and ``.ci/run`` sets JASIL_JOBS to 3, so that no bench runs more
than three ngspice at once. The carry gates, the settled record's 384 cycles and the arrival
budgets' sweeps remain the places where time can be won.

A sign-off run on a clean clone with JASIL_JOBS at 2, started at 22:06, had its loop benches'
small fits take about 25 minutes before their settled records began, and its records were
near 290 cycles 62 minutes in, which put its end near 115 minutes. The limit was raised to 3, so
that the fits, which lie on the run's longest path, finish sooner; the session ended before a
run with that setting could be made.

7. Operating points, bias points and the model's fit
----------------------------------------------------

The clean-clone sign-off run of 2026-12-22 at 04:08 (03d8890) took about 110 minutes, and a
submission of the same benches passed CI in 6345 s, 106 of its 120 minutes. Its spec checks took
5231 s and its three faults 1232 s. Three causes were read from that run's logs and the benches'
code.

* The ten-cycle bench at fast ran each of its three transistor decks (settle0, settle1,
  ten_cycle) three times. The default operating-point search and the gminsteps retry both failed,
  since nodes inside the carry gates' stacks float in DC. Only the third try, with a 10 Gohm shunt
  from every node, succeeded. That bench started 2162 s into the run, when a slot came free, and
  took 3069 s, so it ended the spec checks. Fix: every ten-cycle deck takes the shunt
  (0.12 nA at the supply) from its first try. The searches without it stay behind it as
  fallbacks. The shunt stays in the transient. At tt, where the plain search succeeds, a run with
  the plain search first (development run of 2026-12-22, schematic) read a correction of
  0.381 ps against 0.391 ps with the shunt in the sign-off run of 20:22, with the same counts of
  32, the same six early and four late decisions and the same power within 0.01 %; its first
  settle run ended 197 kHz higher. In ``signoff sim`` of the ten-cycle bench alone at fast (2026-12-22, schematic)
  each deck found its operating point at the first try, every row was met (correction
  0.393 ps, counts of 32, 29.1 mW), and the bench took 1393 s of CPU and 1395 s of wall time.
* The noise estimate in the final-gear and model benches runs three decks one after another:
  the period run, the impulse-sensitivity run and the bias points. The 24 bias points were one
  deck. Fix: they now run as three decks of eight points at once. In ``signoff sim`` of the
  final-gear bench alone at fast, the three decks took 41 to 45 s of CPU each. The bench took
  386 s of wall time and 1040 s of CPU, against 574 to 654 s of wall time for each of the
  fault's reruns in the run of 04:08. That fault reruns this bench at three corners, so the
  saving counts about twice in the faults' time.
* The model bench ran its fit's decks one after another: nine DCO grid decks, then the divider,
  detector and arrival decks. The arrival deck also ran twice, since ``tables.build`` asked for
  the logic delays both before and after the DCO grid. Fix: those decks now run at once, within
  the bench's three ngspice, and the arrival deck runs once. In ``signoff sim`` of the model
  bench alone at fast, the bench took 1426 s of CPU and 605 s of wall time.

The three single runs had at most two other benches beside them, so their wall times are shorter
than in a full sign-off run, where every core is busy. The CPU figures are those benches' own.

Each deck's CPU is now read from the ngspice process's own rusage (``wait4``). The earlier "cpu
NAME" lines took the change in the bench process's RUSAGE_CHILDREN, so decks that ran at the same
time were counted in each other's figures. They were lines of the noise estimate, the divider and
arrival runs and the fit's detector run.

The spec checks are still bound by CPU: with every core busy, their total CPU over eight cores
sets their length. The carry gates' 254 devices, the modulator's 442 in the settled record (about
6.9 s of CPU a cycle) and the record's length remain the places where CPU can be won.

8. The run after those changes
------------------------------

The clean-clone sign-off run of 2026-12-22 at 17:59 (812e69e, ``.ci/run`` with an empty HOME
and no other simulation beside it) took 3234 s, 54 minutes: 90 s for the tests, 2617 s for the
spec checks and 513 s for the three planted faults. It ended SIGNOFF OPEN. The spec benches ran
about 20,500 s of CPU. The slowest bench run was the loop bench at slow, 1880 s of CPU and
1892 s of wall time, so each limit is now more than three times its bench's slowest run. The
README's section on simulation cost gives every bench's figures.

The loop bench's settled record took about 3.0 s of CPU a cycle at fast, against about 6.9 s a
cycle in the run of 04:08 on the same circuit. The circuit and deck did not change between the
two, so most of that difference is the machine: its speed, or the load of other work on it,
differed between the two days. Figures of CPU time from different days are compared here only
with that caveat.

The units bench's 20 fixed-seed mismatch samples at tt came back into sign-off after this run.
In ``signoff sim`` of that bench alone at tt with six runs at once (2026-12-22 at 19:28,
schematic) the samples took 92 to 110 s of CPU each and 2121 s in all, with the nominal run at
97 s. Both rows were met: the smallest unit step 7647 kHz and a mean per-die unit sigma of
0.0110 against the model's 0.0116. The clean-clone sign-off run of 2026-12-22 at 20:22
(4c4cc40) carried them and took 55 minutes: 84 s for the tests, 2712 s for the spec checks with
20,934 s of CPU (2292 s for the samples, 98 to 128 s each) and 494 s for the faults.

CI's time still misses the 35 minutes asked of it and stays listed (ci_time in the open list).
