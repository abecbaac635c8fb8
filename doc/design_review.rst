====================
JASIL design review
====================

1. Findings on the architecture
===============================

The architecture was reviewed before any circuit was designed, by reviewers who saw only the
specification and the plan and worked concrete cases through it by hand. The table below keeps
each finding with the fix now in the design and the test or run that covers it. Where the part
that carries the fix is not built yet, the last column names the open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ten-cycle run at the final gear's step (0.038 ps a cycle) misses the 0.1 ps correction
       limit, and dither swamps the figure, so a dead or reversed path could pass.
     - high
     - The ten-cycle deck forces kp 31, holds the modulator in reset, presets the codes from its
       own short DCO runs and reports half the difference of phase advance after late and after
       early decisions. It steps at most a DCO period over 50, whose correction lay within 0.2 %
       of a run at T/200 at tt.
     - fault swap_pd on the pstep sign row; ten_cycle rows lock_count_min, lock_count_max and
       lock_correction at every corner, with decisions of both signs in every run
   * - R2
     - Four search steps can keep a band a whole step plus a count away, leaving a false
       band_error or a fine word near a rail after the temperature ramp.
     - high
     - Fifth 512-cycle count on the neighbouring band, nearer band kept, band_error on the kept
       band's own count.
     - logic bench case target_between_bands (both ways) and RTL testbench tb_logic_start; model
       drift row (both count-rounding outcomes)
   * - R3
     - The tuning table did not add up, and the slow corner's drift margin fell to 8 %.
     - high
     - Band step from the span (about 51 MHz), drift allowance 120 MHz at the slow corner, drift
       measured by the DCO bench at every corner.
     - dco bench figures drift_mhz and band_step_mhz at each corner; model row drift_margin at
       every corner
   * - R4
     - A width-offset varactor pair is swamped by mismatch and reverses the step on some dies.
     - high
     - Series-coupled proportional units only, with a shunt capacitor so the step and its
       mismatch scale by about 1/100.
     - project rows pstep_sign (every corner) and pstep_spread (20 mismatch samples)
   * - R5
     - Jitter transfer depends on the lock fraction because the modulator runs at twice the
       reference rate.
     - high
     - Seeded pseudo-random dither on the fraction's low bits; jitter rows at the worst of four
       forced fractions.
     - RTL testbench tb_fraction; model rows jtf_bandwidth_low, jtf_bandwidth_high, jtf_peaking and
       deterministic_jitter at the worst of the four fractions at every corner
   * - R6
     - With ki of 2^-13 and a low proportional step, peaking reaches 2.24 dB at the fast corner.
     - high
     - ki of 2^-14 in the final gear.
     - final gear in the settling run uses ki_shift 14; model row jtf_peaking at every corner
   * - R7
     - A handover error above 90 kHz trips loss of lock at the shift to the final gear, and
       parked pairs in one state add up to 700 kHz.
     - high
     - Deselected groups park their halves in opposite states; middle gear; blanking after each
       shift.
     - pstep bench figure center_shift_khz; logic bench case gear_shift; handover word preset
       (doc/notes/rtl-logic-handover.rst); model row lock_time
   * - R8
     - The loop bench with fit, settling and ten-cycle runs needs 30 to 50 minutes on one core.
     - high
     - Ten-cycle run in its own bench; settling deck with a phase-domain DCO and dividers; minutes
       set per bench; PSP evaluation timed.
     - CPU time of every bench at every corner in the README; loop and ten_cycle benches in
       sign-off at every corner
   * - R9
     - The model comparison is dominated by dither and by one cycle of integral latency.
     - medium
     - Modulator started six cycles before the step in the deck under the held phase and run
       through the step in the model, with the deck's modulator offset given to the model
       (doc/notes/loop-model-agreement.rst); recorded dither removed from both records; RTL
       latency checked against the twin.
     - model_agreement row of the loop bench at every corner; logic bench case
       twin_against_loop
   * - R10
     - The fraction reaches the 500 MHz modulator while it samples, and a decoded fine word
       glitches.
     - medium
     - sdm1 loads its input register once per 125 MHz cycle on the midway 500 MHz edge;
       fine[63:0] comes from flops.
     - sdm1 bench figures load_once and settle_ns; RTL testbench tb_thermometer; flow open
       (load_strobe_timing in signoff/pending)
   * - R11
     - A dead DCO or divider stalls band search, and an APB read stalls the host.
     - medium
     - Handshake time-out, loop_clock_dead, APB answering from its own copies.
     - logic bench cases dead_loop_clock and register_access; RTL testbenches tb_handshake and
       tb_logic_error
   * - R12
     - A reference dropout inside a search window ends in band_error, and a 1 us dropout trips a
       false loss of lock.
     - medium
     - Window repeated and count difference cleared on the reference's return.
     - logic bench cases dropout_in_search and dropout_in_final_gear; RTL testbench tb_logic_hold
   * - R13
     - The lock-time budget had no margin.
     - medium
     - Fine word preset from the kept band's count error; lock window of 128 loop cycles.
     - model row lock_time over the start grid (missed, listed in signoff/pending)

2. Findings of the second reading
=================================

A second reading of the plan, again without simulation, raised the cases below. The plan
carries each fix, and the last column names the test or run that covers it or the open item.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - The acquisition gear corrects a 1.9 ns starting phase error at only 0.39 ps a cycle, so
       lock takes about 33 us.
     - high
     - The acquisition gear also adds each decision to the fine word as a proportional term of
       about two units, removed before handover; lock time is reported for the worst starting
       phase and frequency error.
     - model row lock_time over 4 starting phases and 3 centre shifts (missed, listed in
       signoff/pending); the acquisition term in the RTL and the twin
   * - R15
     - Integer and fraction reached the tank 4 ns apart, kicking the phase by 3.75 ps at each
       carry.
     - high
     - sdm1 loads the new fraction on the 500 MHz edge midway between loop-clock edges and
       first adds it one 500 MHz clock later, so the thermometer's output flops take the new
       count on the falling fb edge after the midway edge, where that dither reaches the tank.
       The model applies each part at its own edge.
     - RTL testbench tb_thermometer; model tests of carries both ways in the twin and the plant
       (doc/notes/model-carry-step.rst); model row deterministic_jitter at every corner
   * - R16
     - A 5 ps phase step in the final gear puts 86 % of a 64-cycle window on one side and drops
       lock.
     - high
     - Loss of lock from the share only after three successive windows outside the limits on
       one side; count slips stay immediate.
     - logic bench case phase_step (5 and 20 ps); RTL testbench tb_loss_detector
   * - R17
     - The drift row can pass because its one DCO happens to lock near mid-scale.
     - medium
     - The drift run is repeated with the centre shifted across one band step and both
       count-rounding outcomes, and the smallest margin is reported.
     - model row drift_margin at every corner, and make drift at 1 C per ms (runs/drift_tt.txt)
   * - R18
     - The drawn DCO core left out the fine and dither varactors that its sign-off row judges.
     - medium
     - The drawn core contains varactor_array with its drivers, and core_coverage is taken from
       that extracted netlist with only the coil outside.
     - open: layout

3. Findings on the first loop
=============================

The first loop (every block as first-cut transistors and the two loop benches) was read with
its netlists, benches, notes and recorded figures. The findings and their cover are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - The ten-cycle deck placed the first reference edge from a coarse tt balance, set 32 f_ref
       only 775 kHz above the early frequency against a 1573 kHz step and read the DCO period
       while the core's bias still moved it, so the run saw decisions of one sign only.
     - high
     - Bias nodes started at their operating point by .ic from the bench's own settle run; the
       settled period read in the same deck at the same step; 32 f_ref at the early frequency
       plus 0.2 of the kp 31 step measured by the bench; first divided edge 1.5 ps late of the
       balance that the detector bench's measurement gives at that corner.
     - ten_cycle rows lock_count_min, lock_count_max and lock_correction at every corner; the
       bench prints both decision counts and fails with either at zero
   * - R20
     - The settling run took its residual while every decision was still early and the integral
       word was still unwinding.
     - high
     - The record runs in chunks until the early share of the last 64 decisions lies within 40
       to 60 % and the integral word has stopped trending, up to a cap in cycles, and fails
       otherwise; the residual is taken over the last 32 cycles of that record.
     - loop rows lock_settle at every corner and the project rows on the settled share and trend
   * - R21
     - sdm1 was 1012 kit transistors, 60 % of the top, so both loop runs overran the 30-minute
       run limit.
     - high
     - sdm1 redrawn in TSPC flops with reset, transmission-gate multiplexers and mirror adders,
       442 devices; bias nodes started by .ic; bench minutes set from runs at the slow corner.
     - sdm1 rows at every corner; CPU of every bench in the README
   * - R22
     - The detector bench drove fb from a kit inverter with 40 ps edges and loaded q and qb with
       gates that are not in the chip, and the phase-domain DCO left pd_qb unloaded.
     - medium
     - fb and fb_b come from the last two TSPC stages with the chip's loads, q and qb drive a
       dco_core instance, and the rows are graded about the measured balance; the detector's
       latch is buffered from the sampler, because its threshold followed the last decision by
       up to 2.8 ps; the phase-domain DCO loads both pins as dco_core does.
     - bbpd rows bbpd_sign, bbpd_window and bbpd_retime at every corner; the model bench's fit
       takes the detector's offset, window and latency from the same bench at its corner; the
       settling deck's own balance still differs by 2.6 to 3.5 ps (detector_offset in
       signoff/pending)
   * - R23
     - The README claimed that the correction lands about 150 ps after the reference edge, where
       the detector's clock-to-q alone is 303 ps at tt, and other figures did not match their
       runs.
     - medium
     - The latency from the reference edge to the proportional units is measured at every
       corner, and every README figure names the run that made it.
     - project row bbpd_latency (at most 1 ns) at every corner; README results table

4. Findings of the model and logic benches
==========================================

Building the loop model, the control logic and the logic bench raised the cases below. They
were found by the project's own benches and tests, not by an independent reading, and each
changed the design or stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R24
     - sdm1 adds a newly loaded fraction one 500 MHz clock after the thermometer takes the new
       count, so every carry of the integral word held the tank one unit off for 2 ns, about
       2.1 ps of phase (6.7 ps pp of deterministic jitter at lock fraction 0 on the model's test
       fit).
     - high
     - The thermometer's output flops take the count on the falling fb edge after the midway
       edge.
     - RTL testbench tb_thermometer; model tests of carries both ways; cosim trace re-recorded
   * - R25
     - The acquisition gear's integral word swings by up to half a fine unit within a balanced
       window, so the middle gear took over 2.5 MHz off, ran off during its blanking and fell
       back to acquisition, which put lock at 23 to 27 us.
     - high
     - At each shift to a finer gear the integral word is preset to its average over the last
       settled window (doc/notes/rtl-logic-handover.rst).
     - model row lock_time over the start grid; RTL testbench tb_loss_detector
   * - R26
     - The locked pin was a gate of flops from two clock domains and could glitch.
     - medium
     - The pin comes from one fb flop, cleared from the reference domain.
     - RTL testbench tb_logic_hold
   * - R27
     - The drift monitor saw the acquisition gear's leftover word at the first edge of the middle
       gear and cleared a drift flag wrongly.
     - medium
     - The drift monitor is blanked with the lock tests after each gear shift.
     - logic bench case drift_flag
   * - R28
     - sdm1's dither falls 22 to 40 ps later after its clock edge than it rises, so the dither
       unit runs 0.35 to 1.5 LSB above its word, which the sdm1 bench cannot see.
     - medium
     - The dither leaves a flop of its own whose qb pull-down is narrowed so that dither
       crosses mid-supply at the same delay after the clock on both edges. The array's dither
       path (two delay stages and the driver) is sized so that both edges reach the unit's
       control node at one delay, the 250 MHz divider stage is clocked through a buffer of its
       own so that its alternating load stays off sdm1's clock, and the sdm1 bench reads the
       duty at the mid-supply crossings of dither and of the unit's control node with a 20 ps
       step (doc/notes/loop-dither-mean.rst, doc/notes/dither-driver-skew.rst,
       doc/notes/sdm1-clock-alternation.rst, doc/notes/sdm1-bench-time-step.rst). The settling
       deck's model follows the unit's control node (doc/notes/loop-deck-dither-stages.rst).
     - project rows sdm1_dither_balance, sdm1_dither_duty, sdm1_unit_duty and
       loop_modulator_offset at every corner; a test of the decks that the sdm1 bench and the
       settling deck carry the array's dither path and that every deck holding the 250 MHz
       stage clocks it through its buffer
   * - R29
     - The kp 1 proportional group moves the frequency 10 to 27 % less per unit pair than the
       other groups, so the final gear's step is below the plan's.
     - medium
     - Group 0 is built as four units at half the step, one on each tank node in each half,
       so the displacement currents on each gate node cancel as in the other groups, and the
       fit takes the kp 31 step over 31 as one unit pair's step (doc/notes/dco-kp-group0.rst).
     - project row pstep_group_step at every corner; model rows jtf_bandwidth_low and
       jtf_peaking at every corner
   * - R30
     - The planted circuit fault was aimed at a row that only the model bench prints, so its
       three corners ran again after the spec checks, and the whole run took 73.5 minutes with
       the loop bench's 448-cycle record.
     - high
     - Project row pstep_kp3 on the final gear's step, bounded by the jitter-transfer rows at
       the model's bandwidth per kHz of step, as the fault's target; modulator started before
       the step in the settling deck; the loop fit's independent points run at once
       (doc/notes/ci-time.rst).
     - faults check with proportional_series_cap caught by pstep_kp3; pstep_kp3 at every
       corner; CPU and wall time of each bench in the README

5. Findings on the loop at every corner
=======================================

The loop at every corner (settling and ten-cycle runs, the model and its fit, the logic and its
bench) was read again by a reviewer with no part in it, who also ran the loop model with changed
inputs. The findings continue the numbering of the review of the architecture. Where a finding
is not fixed yet, the last column names its open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - The fine word left the logic's flops 1.35 ns (tt) to 2.0 ns (slow) after its fb edge
       while the dither left sdm1 a few hundred picoseconds after the same 500 MHz edge, and the
       fit took both delays as zero. A skew of 1.1 ns raised the deterministic jitter at lock
       fraction 0 from 4.86 to 6.37 ps pp on the model's test fit.
     - high
     - The logic launches fine[63:0] on the midway fb edge, and the array retimes it with one
       transmission gate a bit that is open while fb is low, so the word moves at the falling
       fb edge where sdm1 first adds the new fraction. The dither passes two long-channel stages
       to match (doc/notes/varactor-retiming.rst). The arrival bench measures both delays at
       every corner, and the fit's logic group carries them into every model row.
     - project rows arrival_skew and arrival_setup at every corner; model test of the
       deterministic jitter against the skew; model row deterministic_jitter at every corner;
       fine_launch_timing in signoff/pending for the flow's constraint
   * - R32
     - The model-agreement row compares the settling run with a model built from the plain
       parameter set and the modulator offset read from the run under judgement.
     - high
     - The loop bench compares its settling run with the final-gear model that prints the
       jitter-transfer and deterministic-jitter rows, built by the same builder
       (``jasil.model.gear``) from the same small fit of transistor decks at the corner: the
       loop bench's DCO points, one detector deck, one arrival deck and the noise decks. No value
       is read from the run. The modulator offset is no longer a model input
       (loop_modulator_offset stays a row on the run). The model's step is 5 ps about its own
       settled phase, and the deck's 5 ps late of the balance from its sweeps
       (doc/notes/loop-model-from-fit.rst). A first reading from the model's balance point read
       21.2 % at tt. The model starts from the fit's preset with its modulator running six cycles before
       the step, as the deck's runs before its record; after a 4000-cycle lock its integral
       word sat elsewhere within the modulator's byte and its crossing came 25 cycles early at
       fast (20.3 %, doc/notes/loop-model-agreement.rst, section 7).
     - model_agreement row at every corner, 15.9 / 7.7 / 14.3 % at tt / slow / fast in the
       sign-off run of 2026-12-21 at 15:17, and 18.8 / 12.8 / 7.2 % with the model's new start
       on the records of the loop bench's development runs of 2026-12-22 on the shipped array;
       tests of the model's step and of the refusal of a
       missing or garbled fit in tests/test_loop_measure.py and tests/test_model_gear.py
   * - R33
     - The first two search windows resolved 62.5 MHz a count, more than a band step, so a die
       whose band 8 sat 35 to 60 MHz below 8.0 GHz could end the search in a false band_error.
     - high
     - Every window is 512 reference cycles, the nearer of the last trial kept and the last
       rejected is kept on its own count, and the error limit is compared in eighths of a count
       (doc/notes/rtl-logic-false-band-error.rst). The model's search draws each window's phase.
     - logic bench case false_band_errors over 25 centre shifts and 4 window phases, project row
       logic_false_band_errors; the band search that cannot succeed in the logic bench
   * - R34
     - Group 0 of the proportional path had its two units on opposite tank nodes, so its step
       per unit pair was 9.5 to 26 % low (the project's R29).
     - medium
     - As R29.
     - project row pstep_group_step at every corner
   * - R35
     - The plain parameter set accepts any division ratio while the edge loop divides by 32, and
       it refuses latencies of half a reference period or more.
     - medium
     - The edge loop divides by the parameters' N (any even N of 8 or more), and the
       proportional decision passes through a pipeline of 0 to 4 reference cycles before the
       pair. Odd or smaller divisions, longer latencies, a detector share outside 0 to 0.5 of a
       cycle and a pipeline on the fit raise ParameterError. The fitted loop's figures are
       unchanged. A proportional-only loop with D cycles of pipeline settles into decision runs
       of 2D + 1 or 2D + 2, so its period is 2(2D + 1) or 4(D + 1) reference cycles, not
       2(D + 1); the tests hold the runs, the phase span and the share of start phases that
       reach the longer cycle (doc/model.rst, section 6).
     - tests/test_model_plain_loop.py at N = 24, 32 and 40 with D = 0 to 4, and the jitter
       transfer at N = 24 and 40 against the closed forms; refusals of N = 7, N = 0 and five
       cycles of latency in tests/test_model_parameters.py; test_test_fit_figures_are_held in
       tests/test_model_loop.py
   * - R36
     - The circuit fault that must move a model row is aimed at the project row pstep_kp3.
     - medium
     - A final-gear bench runs its own small fit at each corner and prints the
       jitter-transfer and deterministic-jitter figures of the final-gear model as project rows
       with the specification's limits. The locked rows keep their figures on the model bench,
       which prints them from the same small fit and builder. The small fit showed that the full
       fit's passes at lock fraction 0 rested on its table's corner at word 32
       (doc/notes/final-gear-fraction-zero.rst).
     - fault proportional_series_cap on final_gear_bandwidth_high, caught at every corner with
       4.71 to 9.08 MHz in the sign-off run of 2026-12-21 at 15:17; peaking and deterministic
       jitter at fraction 0 listed in signoff/pending
   * - R37
     - CI took 48 minutes against the 30 it aims at, most of it the settled record taking up
       sdm1's offset.
     - medium
     - sdm1's offset is balanced at the dither unit (R28), but the settled record still ends after
       368, 256 and 336 cycles at tt, slow and fast, because its length is the final gear's own
       unwinding of the integral word after the 5 ps step, which the model shows as well. The
       loop bench's fit runs its band search and its kp, .ac and divider points at once. The
       final-gear bench and its small fit in the model and loop benches added about 3,300 s of
       CPU and its fault 453 s, so CI took 56 minutes in the sign-off run of 2026-12-21 at 15:17
       (doc/notes/ci-time.rst). Not fixed.
     - ci_time in signoff/pending; CPU and wall time of each bench in the README
   * - R38
     - .ci/run installs with the interpreter's own pip, which a distribution's managed
       interpreter refuses.
     - low
     - ``make venv`` makes a virtual environment under build/, installs the packages of
       requirements.txt and the model package from model/ into it, and imports the model from
       outside the repository with an empty PATH. .ci/run calls it and puts the environment
       first on its PATH, and the README's set-up uses the same target.
     - .ci/run on a clean clone with a plain PATH, where python3 is the distribution's managed
       interpreter, and an empty HOME


6. Findings on the carry
========================

The array, the fraction feed and the model were read again before the DCO core is drawn, by a
reviewer with no part in them, who also reran the loop model with changed inputs. Where a finding
is not fixed yet, the last column names its open item in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R39
     - The tank frequency is not continuous across a whole count: a separate dither unit carries
       the fraction and thermometer unit n + 1 the count, and the units' mismatch moves every
       count's gap or fold. A sub-LSB dither in the fraction feed turns the modulator's residue
       at a count into a random walk.
     - high
     - The modulator's bit drives the thermometer unit just above the count, through an AOI21
       beside each unit that forms the select from the thermometer word, so the carry is exact
       under any mismatch, and the separate dither unit is gone. The fraction feed passes the
       top byte of the fraction with no dither below it and no clamp. The deterministic jitter
       then meets its limit at every lock fraction and mismatch draw. Within about 1/512 of a
       unit of a count the peaking stays above 2 dB and the bandwidth falls to about 1 MHz on
       some seeds after the attempts of doc/notes/carry-fraction-feed.rst. The bit weakens the
       AOI's pull-up of every unit above the count, and its large-signal step exceeds the unit's
       by 0.8 to 4.5 % at count 37 over the corners, which the model's .ac ratio does not carry.
       A 6.0 um carry PMOS mended that (1.002 to 1.010) but moved the loop fit's lock fraction
       near a count, where the model comparison missed (33 and 35 % at slow and fast), and was
       taken back (doc/notes/array-exact-carry.rst, section 8). The model's phase record across
       count 32 at slow with mismatch draw 4 shows no step where the count changes, only the
       modulator's 2.2 ps wraps (doc/notes/model-exact-carry.rst, section 6). Away from a count
       one case at slow also missed: 2.11 dB at lock 1/2 on draw 2 with seed 2, against 1.18 to
       1.39 dB on the other three (model bench, sign-off run of 2026-12-22 at 20:22).
     - units bench rows units_monotonic and units_dither at every corner, and
       units_monotonic_mismatch and units_sigma over 20 fixed-seed samples at tt; deterministic_jitter
       and the final-gear rows over the lock grid; jtf_peaking, final_gear_peaking,
       units_dither and carry_bit_pullup in signoff/pending
   * - R40
     - The model's figures follow how the DCO was fitted: a dither step constant in Hz, forced
       fractions that never sit in a carry's gap, and peaking judged on one seed.
     - high
     - The dither step is the fitted ratio times the local unit, the ratio taken by .ac
       susceptance at the fit's word with the bit set and at the next count (the transient
       steps of single units were off by up to 9 %). Each unit's step is drawn with the units
       bench's sigma (UNIT_STEP_SIGMA, generated by ``make units``). The final-gear figures are
       the worst over 0, 1/8, 1/4, 1/2, +-1/16, +-1/64 and +-1/512 of a unit about a count, each
       set on the drawn tank, over four mismatch draws paired with four jitter-transfer seeds,
       each case printed.
     - tests/test_model_carry.py (gap, continuity, draws, loss of lock); the final-gear and
       model benches' grid cases
   * - R41
     - sdm1's load and the array's fine[] have half-cycle budgets from the logic that the flow
       will miss at slow.
     - high
     - The arrival bench prints the budget of fine[], frac[], load and sdm_rst_b from their
       launching edges at every corner, with project rows at the architecture's 4 ns, and
       jasil_analog carries wire estimates on those ports. The circuit that forms the strobe
       and the window beside the blocks is proposed in doc/notes/logic-analog-paths.rst and not
       built.
     - arrival rows in signoff/pending
   * - R42
     - The drift row cannot show the loop losing lock across the counts of a temperature ramp.
     - medium
     - The drift runs carry the random sources and a mismatch draw each, and count loss-of-lock
       events by the logic's rule (three one-sided 64-cycle windows in a row, or a count slip),
       with the largest phase error printed.
     - project row drift_loss_of_lock at every corner
   * - R43
     - CI has no room for the extracted core: the loop bench's limit exceeded CI's, and the
       configurations ran one after another.
     - medium
     - Every bench's limit lies under CI's 120 minutes; ``make test`` runs the configurations
       side by side and builds the virtual environment when it is missing. The benches start
       in the order of the specification's rows, which the locked limits fix. The carry gates
       add 254 devices to the array, so every deck with the array runs longer. The ten-cycle
       decks take the node shunt at their first try, the noise estimate's bias points run as
       three decks at once, and the model bench's fit decks run at once with the arrival deck
       once. The clean-clone sign-off run of 2026-12-22 at 17:59 took 54 minutes, and the loop
       bench's slowest run 1892 s of wall time, under a third of its 115-minute limit; the run
       of 20:22 with the units' 20 mismatch samples back took 55 minutes. Not met: 55 minutes
       against the 35 asked.
     - ci_time in signoff/pending; CPU and wall time of each bench in the README
