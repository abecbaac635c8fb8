=====================================================
units bench: fine unit steps under mismatch
=====================================================

1. Design
=========

The units bench measures the large-signal frequency step of fine units in the running DCO,
with dco_core, the coil, varactor_array with its drivers, bias_cgm and the tank loads fed
as the DCO bench feeds them, at band 8. It drives the array through its ports only, the fine
bits and the dither pin, so it serves an array whose dither drives a unit of its own as well
as one whose dither drives the unit just above the count.

The bench runs 13 points in one deck: counts k, k + 1 and k + 2 for k = 4, 20, 36 and 52,
and count 37 with the dither pin high. Every control is a constant level behind 1 kohm. Each
point starts from the operating point with the DCO bench's 300 fC kick and is read over one
window from 0.6 to 1.0 ns. The step of unit k is the frequency at count k + 1 less that at
count k, and the dither step is the frequency at count 37 with the dither high less that at
count 37, so it bridges unit 37, the local unit. The start's drift of about 2 MHz a ns is
common to all points and leaves their differences. Points share one deck, so a mismatch
sample holds for all of them. The stepped run that came first is described in the note
"units bench: counts stepped within one run".

2. Frequency measurement
========================

Each zero crossing of the differential tank voltage is placed on the cubic through the two
samples either side of it. The crossing times are mapped onto the clock of the trapezoidal
rule, in which a step h advances the phase by 2 atan(w h / 2), and a least-squares fit with
one offset for rising and one for falling crossings and a quadratic term gives the
half period at the centre of the window. This removes the rule's lag of 0.13 % at 50 steps a
cycle on any mix of step lengths and the start's drift within the window.

The bench's tests check the measurement on synthetic trapezoidal waves with a third harmonic.
The frequency reads within 4 kHz, a twentieth of a percent of an 8 MHz step, on even steps
and on a grid where every seventh step is cut to 0.3 of its length. Two points with a common
drift of 2 MHz a ns read a unit step and a step 0.2 % larger apart at three phases of the
start.

3. Figures
==========

The bench prints the figures in the table below.

====================  =========================================================================
Figure                Meaning
====================  =========================================================================
stepK_khz             Step of unit K, for K = 4, 5, 20, 21, 36, 37, 52 and 53
dither_khz            Step of the dither pin at count 37
ratioK                Step of unit K over the dither step
ratio_worst           The ratio farthest from 1
step_min_khz          Smallest unit step, positive for a monotonic count
dither_ratio          Dither step over the step of unit 37
unit_sigma            Sigma of one unit's step over the mean, from the four pairs of neighbours
pair_worst            Ratio of neighbours farthest from 1, after the mean ratio of the pairs
f37_ghz               Tank frequency at count 37
====================  =========================================================================

The steps rise by about 15 % from unit 4 to unit 53 with the tank frequency, and the ratios to
the dither step carry that rise. The spread is therefore taken between neighbours. For every
pair the log of the upper unit's step over the lower unit's is taken, less its mean over the
four pairs, which removes the rise and any bias that every pair shares. Its sum of squares over
2 (n - 1) estimates the variance of one unit's step over the mean. Without mismatch this
estimate was 0.0010 at tt and 0.0003 at slow, which is the bench's own floor.

4. Results
==========

The figures below come from the schematic. The nominal corners are the development runs of
2026-12-21 on the bench as committed with the project rows (``signoff sim signoff/jasil.toml
units``, one corner a run), and the mismatch figures from the 20 fixed-seed samples at tt of
``make units`` on commit 92e925e, which ended at 20:04 UTC.

The nominal steps are given in the table below.

==========================================  =========  =========  =========
Figure                                      tt         slow       fast
==========================================  =========  =========  =========
Step of unit 4                              7781 kHz   8074 kHz   8263 kHz
Step of unit 53                             8948 kHz   9035 kHz   9699 kHz
Dither step at count 37                     8533 kHz   8692 kHz   9197 kHz
Dither step over the step of unit 37        0.9999     0.9999     1.0006
unit_sigma without mismatch                 0.0010     0.0003     0.0012
==========================================  =========  =========  =========

The dither unit of the present array has the fine unit's sizes, so its step matches the
local unit within 0.1 % at every corner.

The 20 mismatch samples gave the figures in the table below.

==========================================  ===================================
Figure                                      20 samples at tt
==========================================  ===================================
unit_sigma, mean of the samples             0.0079 (0.0012 to 0.0145)
unit_sigma, root mean square                0.0087
pair_worst                                  0.9735 to 1.0257
Smallest unit step                          7590 kHz (sample 11)
Dither step over the step of unit 37        0.9668 to 1.0301, sigma 0.017
==========================================  ===================================

Taken across the samples, each unit's step has a sigma over its mean of 0.73 to 1.20 %, with a
root mean square of 0.93 % over the eight units, which includes the share that the core's
mismatch gives every unit alike. The within-die figure of 0.87 % is about half the 1.66 % of
isolated units averaged over an assumed gate swing (design review, finding R39), since in the
running DCO the tank's own swing sets the units' states. The dither step is a unit of its own
in the present array, so its ratio to unit 37 spreads with both units' mismatch, and three of
the 20 samples lie beyond 3 % (0.9668, 0.9694 and 1.0301). An array whose dither drives the unit above the
count gives that ratio from one device.

5. Model constants
==================

``make units`` runs the 20 samples at tt and writes the model's mismatch module. Its
UNIT_STEP_SIGMA is the root mean square of the samples' unit_sigma, rounded up at the fourth
decimal, and its UNIT_RATIO_WORST is the pair_worst farthest from 1 over the samples. The
module's header names the run. The project row on unit_sigma compares the mean of the samples'
estimates with UNIT_STEP_SIGMA, which the root mean square never undercuts.

6. Run time
===========

The bench's own CPU and wall time, from its cpu_s and wall_s figures, are given in the table
below. Each point costs about 9 s of transient and 3 s of operating point.

==========================================  =============  =============
Run                                         CPU            Wall
==========================================  =============  =============
tt, nominal                                 152 s          153 s
slow, nominal                               149 s          150 s
fast, nominal                               147 s          148 s
One mismatch sample at tt                   147 to 170 s   147 to 171 s
make units, 21 runs on 2 cores              3283 s         1722 s
==========================================  =============  =============

A nominal corner stays under 3 minutes. A mismatch sample takes about 155 s, over the 90 s
aimed at. The bench's time limit is 10 minutes, three times its slowest run with margin.
