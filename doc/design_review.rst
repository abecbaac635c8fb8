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
       own short DCO runs, steps at most a DCO period over 200 and reports half the difference of
       phase advance after late and after early decisions.
     - fault swap_pd on the pstep sign row; ten_cycle rows lock_count_min, lock_count_max and
       lock_correction at every corner, with decisions of both signs in every run
   * - R2
     - Four search steps can keep a band a whole step plus a count away, leaving a false
       band_error or a fine word near a rail after the temperature ramp.
     - high
     - Fifth 512-cycle count on the neighbouring band, nearer band kept, band_error on the kept
       band's own count.
     - open: sequencer, logic_bench, model
   * - R3
     - The tuning table did not add up, and the slow corner's drift margin fell to 8 %.
     - high
     - Band step from the span (about 51 MHz), drift allowance 120 MHz at the slow corner, drift
       measured by the DCO bench at every corner.
     - dco bench figures drift_mhz and band_step_mhz at each corner; drift row open: model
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
     - RTL testbench tb_fraction; model rows open: model
   * - R6
     - With ki of 2^-13 and a low proportional step, peaking reaches 2.24 dB at the fast corner.
     - high
     - ki of 2^-14 in the final gear.
     - final gear in the settling run uses ki_shift 14; jtf_peaking open: model
   * - R7
     - A handover error above 90 kHz trips loss of lock at the shift to the final gear, and
       parked pairs in one state add up to 700 kHz.
     - high
     - Deselected groups park their halves in opposite states; middle gear; blanking after each
       shift.
     - pstep bench figure center_shift_khz; gears and blanking open: sequencer, logic_bench
   * - R8
     - The loop bench with fit, settling and ten-cycle runs needs 30 to 50 minutes on one core.
     - high
     - Ten-cycle run in its own bench; settling deck with a phase-domain DCO and dividers; minutes
       set per bench; PSP evaluation timed.
     - CPU times in the README; the loop benches exceed their budgets and stay out of sign-off
       until a whole run finishes (open: sdm1_size)
   * - R9
     - The model comparison is dominated by dither and by one cycle of integral latency.
     - medium
     - Modulator reset at the same reference edge in deck and model; recorded dither removed
       from both records; RTL latency checked against the twin.
     - open: model, logic_bench
   * - R10
     - The fraction reaches the 500 MHz modulator while it samples, and a decoded fine word
       glitches.
     - medium
     - sdm1 loads its input register once per 125 MHz cycle on the midway 500 MHz edge;
       fine[63:0] comes from flops.
     - sdm1 bench figures load_once and settle_ns; RTL testbench tb_thermometer; flow open
   * - R11
     - A dead DCO or divider stalls band search, and an APB read stalls the host.
     - medium
     - Handshake time-out, loop_clock_dead, APB answering from its own copies.
     - open: sequencer, register_block, logic_bench
   * - R12
     - A reference dropout inside a search window ends in band_error, and a 1 us dropout trips a
       false loss of lock.
     - medium
     - Window repeated and count difference cleared on the reference's return.
     - open: hold, logic_bench
   * - R13
     - The lock-time budget had no margin.
     - medium
     - Fine word preset from the kept band's count error; lock window of 128 loop cycles.
     - open: sequencer, model

2. Cases from the second review
===============================

A second reading of the plan, again without simulation, raised the cases below. Each is kept
with its result.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Result
   * - 1
     - The acquisition gear corrects a 1.9 ns starting phase error at only 0.39 ps a cycle, so
       lock takes about 33 us.
     - high
     - The acquisition gear also adds each decision to the fine word as a proportional term of
       about two units, removed before handover; lock time is reported for the worst starting
       phase and frequency error.
     - not built yet (sequencer, model)
   * - 2
     - Integer and fraction reached the tank 4 ns apart, kicking the phase by 3.75 ps at each
       carry.
     - high
     - The thermometer flops update on the divided-clock edge midway between loop-clock edges,
       which is the 500 MHz edge at which sdm1 loads the new fraction.
     - fixed in the RTL (tb_thermometer); the model part is not built yet
   * - 3
     - A 5 ps phase step in the final gear puts 86 % of 128 decisions on one side and drops
       lock.
     - high
     - Loss of lock from the share only after three successive windows outside the limits on
       one side; count slips stay immediate; a 5 ps step after blanking in the logic bench.
     - not built yet (loss_of_lock_detector, logic_bench)
   * - 4
     - The drift row can pass because its one DCO happens to lock near mid-scale.
     - medium
     - Repeat the drift run with the centre shifted across one band step and both
       count-rounding outcomes, and report the smallest margin.
     - not built yet (model)
   * - 5
     - The drawn DCO core left out the fine and dither varactors that its sign-off row judges.
     - medium
     - The drawn core contains varactor_array with its drivers, and core_coverage is taken from
       that extracted netlist with only the coil outside.
     - not built yet (layout)
