# ==============================================================================
# figures.py  Final-gear, drift and phase-step figures of the model
# ==============================================================================

import math
import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from jasil.model.analysis import corner_frequency, peaking_db, sine_response, worst_case
from jasil.model.core import simulate
from jasil.model.parameters import BANDS, FINE_UNITS, MID_BAND, MID_WORD

# Lock points as offsets from a whole count, both sides of it
LOCK_FRACTIONS = (0.0, 0.125, 0.25, 0.5, -1 / 16, -1 / 64, -1 / 512, 1 / 512, 1 / 64, 1 / 16)
MISMATCH_DRAWS = (1, 2, 3, 4)
TRANSFER_SEEDS = (1, 2, 3, 4)
JOBS = "JASIL_JOBS"
MODULATION_S = 0.25e-12
MODULATION_MHZ = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0, 11.0, 16.0, 20.0)
TRANSFER_SETTLE_CYCLES = 4000
TRANSFER_CYCLES = 65536
JITTER_SETTLE_CYCLES = 20000
JITTER_CYCLES = 65536

SEARCH_WINDOW = 512
SEARCH_TRIALS = 4
SEARCH_WORD = MID_WORD
SEARCH_SEEDS = (1, 2)
HALF_BAND_COUNTS = 7 / 8
DRIFT_RATE_C_PER_MS = 10.0
DRIFT_ENDS_C = (-40.0, 125.0)
CENTRE_SHIFTS = (0.0, 0.25, 0.5, 0.75)
DRIFT_RECORD_EVERY = 1000

STEP_LOCK_CYCLES = 4000
SETTLED_CYCLES = 256


def _reference_for(params, word, coarse=MID_BAND, temp_c=None):
    """Reference that puts the locked mean word at word."""
    frequency = params.frequency(coarse, word, kp=params.kp, pd_q=0.5, temp_c=temp_c)
    return frequency / params.division


# ------------------------------------------------------------------------------
# Final gear
# ------------------------------------------------------------------------------

def jobs():
    """Worker processes allowed by JASIL_JOBS, one when it is unset."""
    value = os.environ.get(JOBS, "").strip()
    if not value:
        return 1
    try:
        count = int(value)
    except ValueError:
        raise ValueError(f"{JOBS}={value!r} is not a whole number") from None
    if count < 1:
        raise ValueError(f"{JOBS}={value!r} must be 1 or more")
    return count


def jitter_transfer(params, fraction, seed=1, frequencies_mhz=MODULATION_MHZ,
                    cycles=TRANSFER_CYCLES, settle_cycles=TRANSFER_SETTLE_CYCLES):
    """Gain (dB) of the fb edge time against a sinusoidal reference phase, random
    sources on, at one forced lock point MID_WORD + fraction (negative below the
    count). Each modulation frequency runs on its own seed, 1000 seed + index."""
    word = MID_WORD + fraction
    reference_hz = _reference_for(params, word)
    gains = []
    for index, frequency_mhz in enumerate(frequencies_mhz):
        frequency = frequency_mhz * 1e6
        periods = max(1, round(cycles * frequency / reference_hz))
        length = round(periods * reference_hz / frequency)
        run = simulate(params, settle_cycles + length, word, reference_hz=reference_hz,
                       modulation_s=MODULATION_S, modulation_hz=frequency, noise=True,
                       seed=1000 * seed + index)
        record = run.fb_s[settle_cycles:settle_cycles + length]
        amplitude, _ = sine_response(record, 1 / reference_hz, frequency)
        gains.append(20 * math.log10(amplitude / MODULATION_S))
    return np.array(gains)


def deterministic_jitter(params, fraction, cycles=JITTER_CYCLES, settle_cycles=JITTER_SETTLE_CYCLES):
    """Peak-to-peak output time error with every random source off."""
    word = MID_WORD + fraction
    run = simulate(params, settle_cycles + cycles, word, reference_hz=_reference_for(params, word),
                   noise=False, settle_cycles=settle_cycles)
    return run.tie_pp_s


def gear_case(params, draw, seed, fraction, frequencies_mhz=MODULATION_MHZ):
    """One lock point of one mismatch draw: jitter transfer on seed, and the
    deterministic jitter of a noiseless run. draw None keeps the nominal units."""
    start = time.process_time()
    drawn = params if draw is None else params.drawn(draw)
    frequencies = np.asarray(frequencies_mhz) * 1e6
    gains = jitter_transfer(drawn, fraction, seed, frequencies_mhz)
    return {
        "draw": draw, "seed": seed, "fraction": fraction,
        "jtf_bw_mhz": corner_frequency(frequencies, gains) / 1e6,
        "jtf_peaking_db": peaking_db(gains),
        "dj_pp_ps": deterministic_jitter(drawn, fraction) * 1e12,
        "gains_db": gains.round(3).tolist(),
        "cpu_s": time.process_time() - start,
    }


def final_gear(params, seed=None, fractions=LOCK_FRACTIONS, frequencies_mhz=MODULATION_MHZ,
               draws=MISMATCH_DRAWS, seeds=TRANSFER_SEEDS, workers=None):
    """Worst jitter transfer and deterministic jitter over every lock point of
    every mismatch draw, draw i taking jitter-transfer seed i.

    seed, when given, runs the nominal units alone on that seed. The cases run in
    up to workers processes (JASIL_JOBS when not given), and cpu_s sums the CPU
    of each case in its own process.
    """
    if seed is not None:
        draws, seeds = (None,), (seed,)
    if len(draws) != len(seeds):
        raise ValueError(f"{len(draws)} mismatch draws and {len(seeds)} seeds do not pair")
    workers = jobs() if workers is None else int(workers)
    start = time.monotonic()
    calls = [(params, draw, pair_seed, fraction, frequencies_mhz)
             for draw, pair_seed in zip(draws, seeds) for fraction in fractions]
    if workers > 1:
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=min(workers, len(calls)), mp_context=context) as pool:
            cases = list(pool.map(gear_case, *zip(*calls)))
    else:
        cases = [gear_case(*call) for call in calls]

    low = worst_case(cases, "jtf_bw_mhz", largest=False)
    high = worst_case(cases, "jtf_bw_mhz", largest=True)
    peaking = worst_case(cases, "jtf_peaking_db")
    jitter = worst_case(cases, "dj_pp_ps")

    # the bandwidth furthest from the middle of 1 to 4 MHz on a log scale
    middle = math.log(2.0)
    widest = max((low, high), key=lambda case: abs(math.log(case["jtf_bw_mhz"]) - middle))
    result = {
        "jtf_bw_mhz": widest["jtf_bw_mhz"], "jtf_bw_low_mhz": low["jtf_bw_mhz"],
        "jtf_bw_high_mhz": high["jtf_bw_mhz"], "jtf_peaking_db": peaking["jtf_peaking_db"],
        "dj_pp_ps": jitter["dj_pp_ps"],
        "frequencies_mhz": list(frequencies_mhz), "cases": cases, "workers": workers,
        "cpu_s": sum(case["cpu_s"] for case in cases), "wall_s": time.monotonic() - start,
    }

    # where each worst case lies
    for name, case in (("jtf_bw", widest), ("jtf_bw_low", low), ("jtf_bw_high", high),
                       ("jtf_peaking", peaking), ("dj", jitter)):
        result[f"{name}_fraction"] = case["fraction"]
        result[f"{name}_draw"] = case["draw"]
    return result


def case_line(case):
    """One printed line of a final-gear case."""
    draw = "nominal" if case["draw"] is None else f"draw {case['draw']}"
    return (f"{draw} seed {case['seed']} lock {case['fraction']:+.6f}: {case['jtf_bw_mhz']:.3f} MHz, "
            f"{case['jtf_peaking_db']:.2f} dB, {case['dj_pp_ps']:.2f} ps pp")


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def band_search(params, temp_c, shift_hz=0.0, seed=1, phases=None):
    """Coarse code and fine preset from four successive-approximation counts, with a
    fifth on band 0 when every trial reads above the target.

    The divided clock halved (f / 2N) is counted over whole reference windows. Each
    window's count is floor(ticks + phase), with its phase drawn from a generator
    seeded by seed, or taken in order from phases.
    """
    table = params.band_table(temp_c, params.vdd, shift_hz)[:, SEARCH_WORD]
    rising = table[-1] > table[0]
    if phases is None:
        phases = np.random.default_rng(seed).random(SEARCH_TRIALS + 1)
    phases = [float(phase) for phase in phases]
    if len(phases) < SEARCH_TRIALS + 1 or not all(0.0 <= phase < 1.0 for phase in phases):
        raise ValueError(f"band search needs {SEARCH_TRIALS + 1} window phases in [0, 1), not {phases}")
    drawn = iter(phases)
    target = SEARCH_WINDOW / 2

    def count(band):
        ticks = table[band] / (2 * params.division) * SEARCH_WINDOW / params.reference_hz
        return math.floor(ticks + next(drawn))

    # A count equal to the target reads as above, and the code rises towards
    # the target while its trials read below
    code, kept, rejected = 0, None, None
    for bit in reversed(range(SEARCH_TRIALS)):
        trial = code | (1 << bit)
        error = count(trial) - target
        if (error < 0) == rising:
            code, kept = trial, error
        else:
            rejected = error
    windows = SEARCH_TRIALS
    if kept is None:
        kept = count(code) - target
        windows += 1

    chosen, error = code, kept
    if rejected is not None and abs(rejected) < abs(kept):
        chosen, error = code + 1, rejected

    count_hz = 2 * params.division * params.reference_hz / SEARCH_WINDOW
    bands = params.band_table(temp_c, params.vdd, shift_hz)
    unit = (bands[chosen, FINE_UNITS - 1] - bands[chosen, 0]) / (FINE_UNITS - 1)
    preset = int(np.clip(SEARCH_WORD - round(error * count_hz / unit), 0, FINE_UNITS - 1))
    return {
        "coarse": chosen, "searched": code, "count_error": error, "preset": preset,
        "band_error": abs(error) > HALF_BAND_COUNTS + 1, "windows": windows,
        "phases": phases[:windows],
    }


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

def _word_for(params, coarse, temp_c, shift_hz):
    """Locked mean word, straight beyond either end of the band."""
    table = params.band_table(temp_c, params.vdd, shift_hz)[coarse] + params.pstep_shift_hz[params.kp]
    words = np.arange(FINE_UNITS + 1, dtype=float)
    target = params.target_hz
    if target < table[0]:
        return (target - table[0]) / (table[1] - table[0])
    if target > table[-1]:
        return FINE_UNITS + (target - table[-1]) / (table[-1] - table[-2])
    return float(np.interp(target, table, words))


def drift_case(params, start_c, stop_c, shift_hz, search_seed, rate_c_per_ms=DRIFT_RATE_C_PER_MS,
               seed=1, draw=None, noise=True):
    """One temperature ramp from a band search at start_c, random sources on.

    draw names the units' mismatch draw (None keeps the nominal units). The run
    starts in lock, so loss of lock is counted by the logic's rule from its first
    cycle on.
    """
    start = time.process_time()
    drawn = params if draw is None else params.drawn(draw)
    search = band_search(drawn, start_c, shift_hz, seed=search_seed)
    case = {"start_c": start_c, "stop_c": stop_c, "shift_hz": shift_hz, "search_seed": search_seed,
            "draw": draw, "seed": seed, **search}
    word = _word_for(drawn, search["coarse"], start_c, shift_hz)
    if not 0 <= word < FINE_UNITS:
        # the loop cannot lock in the kept band, so the margin is taken at lock
        margin = min(word, FINE_UNITS - word) / FINE_UNITS * 100
        case.update(word_start=word, word_low=word, word_high=word, margin_pct=margin,
                    loss_events=0, slip_events=0, phase_error_ps=math.nan, locked=False,
                    cpu_s=time.process_time() - start)
        return case

    rate = math.copysign(rate_c_per_ms * 1e3, stop_c - start_c)
    ramp_s = abs(stop_c - start_c) / abs(rate)
    cycles = int(math.ceil(ramp_s * drawn.reference_hz)) + 4 * DRIFT_RECORD_EVERY
    run = simulate(drawn, cycles, word, coarse=search["coarse"], noise=noise,
                   temp_start_c=start_c, temp_rate_c_per_s=rate, temp_stop_c=stop_c,
                   record_every=DRIFT_RECORD_EVERY, seed=seed, shift_hz=shift_hz)
    margin = min(run.word_low, FINE_UNITS - run.word_high) / FINE_UNITS * 100
    case.update(word_start=word, word_low=run.word_low, word_high=run.word_high,
                margin_pct=margin, loss_events=run.loss_events, slip_events=run.slip_events,
                phase_error_ps=run.phase_error_s * 1e12, locked=True,
                cpu_s=time.process_time() - start)
    return case


def drift_margin(params, seed=1, shifts=CENTRE_SHIFTS, rate_c_per_ms=DRIFT_RATE_C_PER_MS,
                 draws=MISMATCH_DRAWS, workers=None):
    """Smallest distance of the fine word from a rail, in % of its range, over
    both ramp directions, centre shifts across one band step and two draws of
    the band search's window phases, each case on one mismatch draw, with the
    loss-of-lock events and the largest phase error over the same runs."""
    workers = jobs() if workers is None else int(workers)
    start = time.monotonic()
    mid = params.band_table()[:, MID_WORD]
    band_step = abs(mid[MID_BAND + 1] - mid[MID_BAND])
    # The draws rotate with the centre shift, so every draw meets both ramp
    # directions and both search seeds.
    calls = []
    for shift_index, shift in enumerate(shifts):
        ramps = [(ends, search_seed) for ends in (DRIFT_ENDS_C, DRIFT_ENDS_C[::-1])
                 for search_seed in SEARCH_SEEDS]
        for index, ((start_c, stop_c), search_seed) in enumerate(ramps):
            draw = draws[(shift_index + index) % len(draws)]
            calls.append((params, start_c, stop_c, shift * band_step, search_seed, rate_c_per_ms, seed, draw))
    if workers > 1:
        context = multiprocessing.get_context("spawn")
        with ProcessPoolExecutor(max_workers=min(workers, len(calls)), mp_context=context) as pool:
            cases = list(pool.map(drift_case, *zip(*calls)))
    else:
        cases = [drift_case(*call) for call in calls]

    worst = worst_case(cases, "margin_pct", largest=False)
    locked = [case for case in cases if case["locked"]]
    phase = max((abs(case["phase_error_ps"]) for case in locked), default=math.nan)
    events = sum(case["loss_events"] + case["slip_events"] for case in cases)
    return {"drift_margin_pct": worst["margin_pct"], "worst": worst, "cases": cases,
            "drift_lol_events": events, "drift_phase_error_ps": phase,
            "band_step_hz": band_step, "cpu_s": sum(case["cpu_s"] for case in cases),
            "wall_s": time.monotonic() - start, "workers": workers}


def drift_line(case):
    """One printed line of a drift case."""
    draw = "nominal" if case["draw"] is None else f"draw {case['draw']}"
    return (f"{case['start_c']:>6.0f} C to {case['stop_c']:>4.0f} C  shift {case['shift_hz'] / 1e6:6.2f} MHz  "
            f"search seed {case['search_seed']}  {draw}  coarse {case['coarse']:>2}  "
            f"word {case['word_low']:6.2f} to {case['word_high']:6.2f}  margin {case['margin_pct']:6.2f} %  "
            f"phase {case['phase_error_ps']:6.2f} ps  loss {case['loss_events']}  slip {case['slip_events']}")


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def phase_step(params, step_s=5e-12, cycles=512, fraction=None, coarse=MID_BAND, seed=1,
               lock_cycles=STEP_LOCK_CYCLES, step_hz=0.0, reset_modulator=True):
    """Reference step late by step_s in the final gear, random sources off.

    At the reference edge of the step the DCO's frequency also steps by step_hz,
    and the modulator is reset there unless reset_modulator is cleared. Records
    start at that edge: phase error (fb minus ref, s), decision (1 late),
    integral word (fine units) and the dither's own contribution to the fb edge
    time (s).
    """
    if fraction is None:
        word = params.fine_for(params.target_hz, coarse, params.kp)
        reference_hz = params.reference_hz
    else:
        if not 0 <= fraction < 1:
            raise ValueError(f"fraction {fraction} is not in [0, 1)")
        word = MID_WORD + fraction
        reference_hz = _reference_for(params, word, coarse)
    run = simulate(params, lock_cycles + cycles, word, coarse=coarse, reference_hz=reference_hz,
                   step_cycle=lock_cycles, step_s=step_s, noise=False, seed=seed, step_hz=step_hz,
                   reset_at_step=reset_modulator)
    window = slice(lock_cycles, lock_cycles + cycles)
    return {
        "phase_error_s": run.phase_s[window], "decision": run.decision[window],
        "word": run.word[window], "dither_s": run.dither_s[window],
        "balance_s": params.detector_offset_s, "reference_hz": reference_hz, "cpu_s": run.cpu_s,
    }


def settled_step(params, error_s=5e-12, cycles=512, fraction=None, coarse=MID_BAND, seed=1,
                 lock_cycles=STEP_LOCK_CYCLES, hold_cycles=SETTLED_CYCLES):
    """phase_step whose first recorded edge lies error_s late of the loop's settled
    phase, with the modulator running through it.

    The settled phase is the mean phase error, less the dither's own contribution,
    over hold_cycles of the locked loop from the step's edge on. A first run
    without the step gives it and the error that edge would have had. Both runs
    are the same up to that edge, since every random source is off.
    """
    held = phase_step(params, 0.0, hold_cycles, fraction, coarse, seed, lock_cycles, reset_modulator=False)
    quiet = np.asarray(held["phase_error_s"]) - np.asarray(held["dither_s"])
    settled = float(quiet.mean())
    step = float(quiet[0]) - settled - error_s
    record = phase_step(params, step, cycles, fraction, coarse, seed, lock_cycles, reset_modulator=False)
    record["step_s"] = step
    record["settled_s"] = settled
    return record


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    import argparse

    from jasil.model.parameters import LoopParameters

    parser = argparse.ArgumentParser(prog="python -m jasil.model.figures")
    parser.add_argument("fit", help="fit file of one corner")
    parser.add_argument("--figure", choices=("final_gear", "drift_margin", "all"), default="all")
    parser.add_argument("--rate", type=float, default=DRIFT_RATE_C_PER_MS, help="drift ramp in C per ms")
    parser.add_argument("--seed", type=int, default=1)
    options = parser.parse_args(argv)
    params = LoopParameters.from_fit(options.fit)

    if options.figure in ("final_gear", "all"):
        result = final_gear(params)
        for case in result["cases"]:
            print(case_line(case))
        for name in ("jtf_bw_low_mhz", "jtf_bw_high_mhz", "jtf_peaking_db", "dj_pp_ps"):
            print(f"{name} = {result[name]:.4g}")
        print(f"final_gear_cpu_s = {result['cpu_s']:.1f}")
        print(f"final_gear_wall_s = {result['wall_s']:.1f}")

    if options.figure in ("drift_margin", "all"):
        result = drift_margin(params, options.seed, rate_c_per_ms=options.rate)
        for case in result["cases"]:
            print(drift_line(case))
        print(f"drift_margin_pct = {result['drift_margin_pct']:.2f}")
        print(f"drift_lol_events = {result['drift_lol_events']}")
        print(f"drift_phase_error_ps = {result['drift_phase_error_ps']:.2f}")
        print(f"drift_margin_cpu_s = {result['cpu_s']:.1f}")
        print(f"drift_margin_wall_s = {result['wall_s']:.1f}")


if __name__ == "__main__":
    main()
