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
