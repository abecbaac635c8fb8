# ==============================================================================
# core.py  Long-run loop core in numba
# ==============================================================================

import math
import time
from dataclasses import dataclass

import numpy as np
from numba import njit

from jasil.model.parameters import BANDS, FINE_UNITS
from jasil.model.twin import RESET_DECISIONS, fraction_feed, integrate

INFINITY = 1e300
PIPELINE_SLOTS = 8

# Events
EVENT_TAP = 0
EVENT_DIVIDED = 1
EVENT_SAMPLE = 2
EVENT_SWITCH = 3
EVENT_RESET = 4
EVENT_FINE = 5
EVENT_DITHER = 6

# Record columns
RECORD_FB = 0
RECORD_PHASE = 1
RECORD_DECISION = 2
RECORD_WORD = 3
RECORD_DITHER = 4
RECORD_TEMP = 5
RECORD_COLUMNS = 6

# Loss of lock
LOSS_WINDOW_DECISIONS = 128
LOSS_RUN_WINDOWS = 3
SLIP_CYCLES = 2


# ------------------------------------------------------------------------------
# Edge loop
# ------------------------------------------------------------------------------

@njit(cache=True)
def _band_frequency(tables, temps, temp, coarse, count):
    last = temps.size - 1
    index = 0
    while index < last - 1 and temp > temps[index + 1]:
        index += 1
    weight = (temp - temps[index]) / (temps[index + 1] - temps[index])
    return ((1.0 - weight) * tables[index, coarse, count]
            + weight * tables[index + 1, coarse, count])


@njit(cache=True)
def run_edges(tables, temps, dither_ratio, pstep_hz, shift_hz,
              delay_s, delay_tc_s_per_k, delay_temp_c,
              offset_s, window_s, latency_s, fine_delay_s, dither_delay_s,
              reference_s, division, pipeline_cycles, modulation_s, modulation_hz, step_cycle, step_s,
              step_hz, reset_at_step, detector_sigma_s, reference_sigma_s, frequency_sigma_hz,
              temp_start_c, temp_rate_c_per_s, temp_stop_c,
              coarse, kp, ki_shift, integral, word_start, phase_start_s,
              cycles, settle_cycles, record_every, seed):
    np.random.seed(seed)
    records = np.zeros((cycles // record_every + 1, RECORD_COLUMNS))
    nominal_hz = division / reference_s
    tap_cycles = division // 2
    reference_start = 2e-9

    # temperature and tank
    temp = temp_start_c
    delay = delay_s + delay_tc_s_per_k * (temp - delay_temp_c)
    frequency_noise = 0.0

    # logic
    word = word_start
    frac = fraction_feed(word & 0xFFFF)
    thermometer = word >> 16
    decisions = RESET_DECISIONS
    loop_clock = 0
    load = 0
    dec = 0
    latch = 0
    pd_q = 0

    # decision pipeline to the proportional pair, reset early
    pipeline = np.zeros(PIPELINE_SLOTS, dtype=np.int64)
    switch_drive = 0

    # modulator, register loaded with the starting fraction
    accumulator = 0
    register = frac
    strobe = 0
    dither = 0
    dither_input = 0

    tank_count = thermometer
    tank_dither = 0
    fine_time = INFINITY
    dither_time = INFINITY

    base = _band_frequency(tables, temps, temp, coarse, tank_count)
    carry_hz = dither_ratio * (_band_frequency(tables, temps, temp, coarse, tank_count + 1) - base)
    frequency = (base + shift_hz[kp] + (pd_q - 0.5) * kp * pstep_hz)

    # DCO phase with fb edge 0 at the balance point of reference edge 0 plus the start error
    t = 0.0
    theta = -(reference_start + offset_s + phase_start_s - delay) * base
    next_edge = int(math.ceil(theta / tap_cycles))
    fb = 1 if (next_edge - 1) % 2 == 0 else 0
    last_rise = -INFINITY
    last_fall = -INFINITY
    rise_index = 0

    divided_time = np.full(4, INFINITY)
    divided_edge = np.zeros(4, dtype=np.int64)
    divided_head = 0
    divided_count = 0

    # first reference edge
    reference_index = 0
    reference_time = reference_start + reference_sigma_s * np.random.standard_normal()
    sample_time = reference_time + offset_s + detector_sigma_s * np.random.standard_normal()
    pending_reference = reference_time
    switch_time = INFINITY
    switch_value = 0
    switch_reference = 0.0
    switch_index = 0
    reset_time = INFINITY
    stepped_hz = 0.0

    dither_phase = 0.0
    dither_at_rise = 0.0
    tie_low = INFINITY
    tie_high = -INFINITY
    word_low = 1 << 22
    word_high = -1
    half_window = 0.5 * window_s

    # loss of lock by the logic's rule, and the largest phase error
    window_early = 0
    window_decisions = 0
    side_last = 0
    side_run = 0
    loss_events = 0
    slip_events = 0
    slip_base = INFINITY
    phase_worst = 0.0

    while True:
        dco_time = t + (tap_cycles * next_edge - theta) / frequency
        divided_next = divided_time[divided_head] if divided_count > 0 else INFINITY
        sample_next = sample_time + half_window
        when = dco_time
        kind = EVENT_TAP
        if divided_next < when:
            when = divided_next
            kind = EVENT_DIVIDED
        if sample_next < when:
            when = sample_next
            kind = EVENT_SAMPLE
        if switch_time < when:
            when = switch_time
            kind = EVENT_SWITCH
        if reset_time < when:
            when = reset_time
            kind = EVENT_RESET
        if fine_time < when:
            when = fine_time
            kind = EVENT_FINE
        if dither_time < when:
            when = dither_time
            kind = EVENT_DITHER
        if when < t:
            when = t

        # advance the phase
        span = when - t
        theta += frequency * span
        t = when

        if kind == EVENT_TAP:
            edge = next_edge
            next_edge += 1
            slot = (divided_head + divided_count) % 4
            divided_time[slot] = t + delay
            divided_edge[slot] = edge
            divided_count += 1

        elif kind == EVENT_DIVIDED:
            edge = divided_edge[divided_head]
            divided_head = (divided_head + 1) % 4
            divided_count -= 1

            # Modulator at every tap edge. Its own phase is summed over nominal tap
            # periods, because the real ones shorten while the dither is set and
            # would bias the sum.
            dither_phase -= (dither - dither_input / 256.0) * carry_hz * 0.5 * reference_s / nominal_hz
            total = accumulator + register
            dither = total >> 8
            dither_input = register
            if load == 1 and strobe == 0:
                register = frac
            strobe = load
            accumulator = total & 255
            dither_time = t + dither_delay_s

            if edge % 2 == 0:
                fb = 1
                last_rise = t
                rise_index = edge // 2
                dither_at_rise = dither_phase
                if loop_clock == 0:
                    if integral:
                        word = integrate(word, decisions, ki_shift)
                    frac = fraction_feed(word & 0xFFFF)
                decisions = ((decisions << 1) | dec) & 3
                loop_clock ^= 1
            else:
                fb = 0
                last_fall = t
                dec = latch

                # The array retimes the count on the falling edge after the
                # midway edge, where the modulator above first adds the new
                # frac. The word has stood since the loop edge, so this is the
                # count that the logic launched at the midway edge.
                if loop_clock == 0:
                    thermometer = word >> 16
                    fine_time = t + fine_delay_s
                load = loop_clock

        elif kind == EVENT_SAMPLE:
            # detector decision, window resolved at random
            if sample_time - half_window < last_rise <= t:
                level = 1 if np.random.random() < 0.5 else 0
            elif sample_time < last_fall <= t:
                level = 1
            else:
                level = fb
            switch_value = 0 if level == 1 else 1
            pipeline[reference_index % PIPELINE_SLOTS] = switch_value
            switch_drive = pipeline[(reference_index + PIPELINE_SLOTS - pipeline_cycles) % PIPELINE_SLOTS]
            switch_time = max(pending_reference + latency_s, t)
            switch_reference = pending_reference
            switch_index = reference_index
            if reference_index == step_cycle:
                reset_time = max(pending_reference, t)

            # slow quantities once a reference cycle
            temp = temp_start_c + temp_rate_c_per_s * t
            if temp_rate_c_per_s > 0.0 and temp > temp_stop_c:
                temp = temp_stop_c
            if temp_rate_c_per_s < 0.0 and temp < temp_stop_c:
                temp = temp_stop_c
            delay = delay_s + delay_tc_s_per_k * (temp - delay_temp_c)
            frequency_noise = frequency_sigma_hz * np.random.standard_normal()

            # next reference edge
            reference_index += 1
            ideal = reference_start + reference_index * reference_s
            reference_time = (ideal + modulation_s * math.sin(2.0 * math.pi * modulation_hz * (ideal - reference_start))
                              + reference_sigma_s * np.random.standard_normal())
            if reference_index >= step_cycle:
                reference_time += step_s
            pending_reference = reference_time
            sample_time = reference_time + offset_s + detector_sigma_s * np.random.standard_normal()

        elif kind == EVENT_SWITCH:
            latch = switch_value
            pd_q = switch_drive
            switch_time = INFINITY
            n = switch_index
            if n % record_every == 0:
                row = n // record_every
                records[row, RECORD_FB] = last_rise - (reference_start + n * reference_s)
                records[row, RECORD_PHASE] = last_rise - switch_reference
                records[row, RECORD_DECISION] = switch_value
                records[row, RECORD_WORD] = word / 65536.0
                records[row, RECORD_DITHER] = dither_at_rise
                records[row, RECORD_TEMP] = temp
            if n >= settle_cycles:
                if word < word_low:
                    word_low = word
                if word > word_high:
                    word_high = word

                # Share windows of 64 loop cycles, three on one side in a row
                # being one event. The count is taken as slipped once the fb
                # edge has moved two reference cycles from where it settled,
                # the earliest that the watchdog's difference of two loop
                # edges can be reached. Fb rise k belongs to reference edge k,
                # so the phase error is unwrapped by their index difference.
                window_early += 1 - switch_value
                window_decisions += 1
                if window_decisions == LOSS_WINDOW_DECISIONS:
                    side = 0
                    if window_early * 5 < LOSS_WINDOW_DECISIONS:
                        side = 1
                    elif window_early * 5 > 4 * LOSS_WINDOW_DECISIONS:
                        side = 2
                    if side == 0:
                        side_run = 0
                    elif side != side_last:
                        side_run = 1
                    else:
                        side_run += 1
                    if side_run == LOSS_RUN_WINDOWS:
                        loss_events += 1
                    side_last = side
                    window_early = 0
                    window_decisions = 0
                error = last_rise - switch_reference - offset_s + (n - rise_index) * reference_s
                if abs(error) > abs(phase_worst):
                    phase_worst = error
                if slip_base == INFINITY:
                    slip_base = error
                if abs(error - slip_base) >= SLIP_CYCLES * reference_s:
                    slip_events += 1
                    slip_base += math.copysign(SLIP_CYCLES * reference_s, error - slip_base)
            if n >= cycles:
                break

        elif kind == EVENT_RESET:
            # reference edge of the step: the frequency step starts, and the
            # modulator restarts from an empty register where asked
            stepped_hz = step_hz
            if reset_at_step:
                accumulator = 0
                register = 0
                strobe = 0
                dither = 0
                dither_input = 0
                tank_dither = 0
                dither_time = INFINITY
                dither_phase = 0.0
                dither_at_rise = 0.0
            reset_time = INFINITY

        elif kind == EVENT_FINE:
            tank_count = thermometer
            fine_time = INFINITY

        else:
            tank_dither = dither
            dither_time = INFINITY

        # tank frequency and output time error after every event
        base = _band_frequency(tables, temps, temp, coarse, tank_count)
        carry_hz = dither_ratio * (_band_frequency(tables, temps, temp, coarse, tank_count + 1) - base)
        frequency = (base + tank_dither * carry_hz + shift_hz[kp] + (pd_q - 0.5) * kp * pstep_hz
                     + frequency_noise + stepped_hz)
        if reference_index > settle_cycles:
            tie = t - theta / nominal_hz
            if tie < tie_low:
                tie_low = tie
            if tie > tie_high:
                tie_high = tie

    return (records, tie_low, tie_high, word_low, word_high, loss_events, slip_events,
            phase_worst)


# ------------------------------------------------------------------------------
# Wrapper
# ------------------------------------------------------------------------------

@dataclass
class Run:
    fb_s: np.ndarray
    phase_s: np.ndarray
    decision: np.ndarray
    word: np.ndarray
    dither_s: np.ndarray
    temp_c: np.ndarray
    tie_pp_s: float
    word_low: float
    word_high: float
    cpu_s: float
    loss_events: int = 0
    slip_events: int = 0
    phase_error_s: float = 0.0


def simulate(params, cycles, word, coarse=8, kp=None, ki_shift=None, reference_hz=None,
             modulation_s=0.0, modulation_hz=0.0, step_cycle=-1, step_s=0.0, noise=True,
             temp_start_c=None, temp_rate_c_per_s=0.0, temp_stop_c=None, phase_start_s=0.0,
             settle_cycles=0, record_every=1, seed=1, shift_hz=0.0, step_hz=0.0, reset_at_step=True,
             integral=True):
    """Run the loop from a preset word (with fraction) for a number of reference cycles.

    At the reference edge of step_cycle the reference steps late by step_s, the
    DCO's frequency steps by step_hz, and the modulator is reset where
    reset_at_step is set. integral=False holds the word at its preset, as the
    logic's fraction hold does, which leaves the proportional path alone in the
    loop. The decision column records the detector's own decision of each
    reference edge, ahead of any pipeline.
    """
    if not 0 <= word <= FINE_UNITS - 2 ** -16:
        raise ValueError(f"word {word} is outside the fine range")
    params.check_runnable(reference_hz)
    if not 0 <= coarse < BANDS:
        raise ValueError(f"coarse {coarse} is not 0 to 15")
    kp = params.kp if kp is None else int(kp)
    ki_shift = params.ki_shift if ki_shift is None else int(ki_shift)
    reference_hz = params.reference_hz if reference_hz is None else reference_hz
    temp_start_c = params.temp_c if temp_start_c is None else temp_start_c
    temp_stop_c = temp_start_c if temp_stop_c is None else temp_stop_c
    temps = np.asarray(params.temps_c, dtype=float)
    if temps.size == 1:
        temps = np.array([temps[0], temps[0] + 1.0])
    tables = np.stack([params.band_table(temp, params.vdd, shift_hz) for temp in temps])

    if noise:
        detector_sigma = params.detector_jitter_total_s()
        reference_sigma = params.reference_jitter_s()
        frequency_sigma = params.target_hz * math.sqrt(params.dco_jitter_rate() * reference_hz)
    else:
        detector_sigma = reference_sigma = frequency_sigma = 0.0

    start = time.process_time()
    (records, tie_low, tie_high, word_low, word_high, loss_events, slip_events,
     phase_worst) = run_edges(
        tables, temps, params.dither_ratio, params.pstep_hz, np.asarray(params.pstep_shift_hz, float),
        params.divider_delay_s, params.divider_delay_tc_s_per_k, params.temp_c,
        params.detector_offset_s, params.detector_window_s, params.detector_latency_s,
        params.fine_delay_s, params.dither_delay_s, 1.0 / reference_hz, params.division,
        params.pipeline_cycles, modulation_s, modulation_hz, step_cycle, step_s,
        float(step_hz), bool(reset_at_step), detector_sigma, reference_sigma, frequency_sigma,
        temp_start_c, temp_rate_c_per_s, temp_stop_c,
        coarse, kp, ki_shift, bool(integral), int(round(word * 65536)), phase_start_s,
        int(cycles), int(settle_cycles), int(record_every), int(seed))
    cpu = time.process_time() - start
    if word_high < 0:
        word_low = word_high = math.nan
    return Run(records[:, RECORD_FB], records[:, RECORD_PHASE],
               records[:, RECORD_DECISION].astype(int), records[:, RECORD_WORD],
               records[:, RECORD_DITHER], records[:, RECORD_TEMP],
               tie_high - tie_low, word_low / 65536.0, word_high / 65536.0, cpu,
               int(loss_events), int(slip_events), float(phase_worst))
