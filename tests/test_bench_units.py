# ==============================================================================
# test_bench_units.py  Fine unit step measurement
# ==============================================================================

import math

import numpy as np
import pytest

from jasil_bench import fit, units
from jasil_bench.measure import MeasureError

STEP_S = 2.5e-12
F0_HZ = 8.0e9
UNIT_HZ = 8.0e6


def trapezoid_wave(frequencies, boundaries, steps, harmonic=0.04):
    """Differential tank voltage as trapezoidal integration shows it: each step h
    advances the phase by 2 atan(w h / 2). The frequency follows the given values
    between the boundaries, with the phase continuous."""
    t = np.concatenate([[0.0], np.cumsum(steps)])
    which = np.searchsorted(boundaries, t[:-1], side="right") - 1
    omega = 2 * math.pi * np.asarray(frequencies)[which]
    phase = np.concatenate([[0.3], 0.3 + np.cumsum(2 * np.arctan(0.5 * omega * steps))])
    return t, 0.9 * np.sin(phase) + harmonic * np.sin(3 * phase + 0.7)


def uniform_steps(stop, step=STEP_S):
    return np.full(int(round(stop / step)), step)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_known_answer():
    # a third harmonic in phase keeps the zeros at whole half periods
    omega = 2 * math.pi * F0_HZ
    t = np.arange(0.0, 1e-9, STEP_S) + 0.37 * STEP_S
    v = np.sin(omega * t) + 0.1 * np.sin(3 * omega * t)
    times, direction = units.crossings_cubic(t, v)
    count = np.round(times * 2 * F0_HZ)
    assert times.size >= 14
    assert np.max(np.abs(times - count / (2 * F0_HZ))) < 2e-5 / F0_HZ
    assert list(direction[:2]) == [-1, 1] or list(direction[:2]) == [1, -1]
    assert np.all(direction[count % 2 == 0] == 1)


def test_crossings_fail_on_garbled_input():
    t = np.arange(0.0, 1e-9, STEP_S)
    v = np.sin(2 * math.pi * F0_HZ * t)
    v[40] = np.nan
    with pytest.raises(MeasureError):
        units.crossings_cubic(t, v)
    with pytest.raises(MeasureError):
        units.crossings_cubic(t[::-1], np.sin(2 * math.pi * F0_HZ * t))


# ------------------------------------------------------------------------------
# Window frequency
# ------------------------------------------------------------------------------

# A tenth of the 0.5 % of a unit step that the bench must resolve
RESOLUTION_HZ = 0.1 * 0.005 * UNIT_HZ


def test_window_frequency_known_answer_on_even_steps():
    # the trapezoidal lag alone is 0.13 %, about 10 MHz, so it must be undone
    t, v = trapezoid_wave([F0_HZ], [0.0], uniform_steps(1.0e-9))
    assert units.window_frequency(t, v, 0.2e-9, 0.55e-9) == pytest.approx(F0_HZ, abs=RESOLUTION_HZ)


def test_window_frequency_known_answer_on_uneven_steps():
    steps = uniform_steps(1.0e-9)
    steps[::7] *= 0.3
    t, v = trapezoid_wave([F0_HZ], [0.0], steps)
    assert units.window_frequency(t, v, 0.2e-9, 0.55e-9) == pytest.approx(F0_HZ, abs=RESOLUTION_HZ)


def test_window_frequency_resolves_a_unit_step():
    # a unit step and a step 0.2 % larger must read apart
    windows = units.DWELL_S - units.SETTLE_S
    for step in (UNIT_HZ, 1.002 * UNIT_HZ):
        boundaries = [0.0, 0.5e-9]
        t, v = trapezoid_wave([F0_HZ, F0_HZ + step], boundaries, uniform_steps(1.0e-9))
        low = units.window_frequency(t, v, 0.5e-9 - windows, 0.5e-9)
        high = units.window_frequency(t, v, 1.0e-9 - windows, 1.0e-9 - STEP_S)
        assert high - low == pytest.approx(step, abs=RESOLUTION_HZ)


def test_window_frequency_swapped_sides_agree():
    t, v = trapezoid_wave([F0_HZ], [0.0], uniform_steps(1.0e-9))
    assert units.window_frequency(t, -v, 0.2e-9, 0.55e-9) == pytest.approx(
        units.window_frequency(t, v, 0.2e-9, 0.55e-9), abs=RESOLUTION_HZ)


def test_window_frequency_fails_without_oscillation():
    t = np.arange(0.0, 1e-9, STEP_S)
    with pytest.raises(MeasureError):
        units.window_frequency(t, np.full_like(t, 0.01), 0.2e-9, 0.55e-9)


def test_window_frequency_fails_outside_the_run():
    t, v = trapezoid_wave([F0_HZ], [0.0], uniform_steps(1.0e-9))
    with pytest.raises(MeasureError):
        units.window_frequency(t, v, 0.8e-9, 1.2e-9)


def test_window_frequency_fails_on_garbled_input():
    t, v = trapezoid_wave([F0_HZ], [0.0], uniform_steps(1.0e-9))
    v[100] = np.inf
    with pytest.raises(MeasureError):
        units.window_frequency(t, v, 0.2e-9, 0.55e-9)


# ------------------------------------------------------------------------------
# Unit figures
# ------------------------------------------------------------------------------

PAIRS = (4, 18, 32)


def pair_steps(upper_over_lower, slope=1.0, bias=1.0):
    """Steps of three pairs whose upper unit is the given share of the lower one,
    times a slope and a bias that every pair shares."""
    steps = {}
    for index, (unit, share) in enumerate(zip(PAIRS, upper_over_lower)):
        lower = UNIT_HZ * (1 + 0.01 * index)
        steps[unit] = lower
        steps[unit + 1] = lower * share * slope * bias
    return steps


def test_unit_figures_known_answer():
    shares = (1.02, 0.98, 1.0)
    figures = units.unit_figures(pair_steps(shares), UNIT_HZ, 33, PAIRS)
    logs = np.log(shares)
    expected = math.sqrt(np.sum((logs - logs.mean()) ** 2) / 4)
    assert figures["sigma"] == pytest.approx(expected, rel=1e-9)
    assert figures["ratios"][5] == pytest.approx(1.02)
    assert figures["dither_ratio"] == pytest.approx(1 / 1.02)
    assert figures["smallest"] == pytest.approx(UNIT_HZ * 1.01 * 0.98)


def test_unit_figures_spread_ignores_a_shared_slope_and_bias():
    shares = (1.02, 0.98, 1.0)
    plain = units.unit_figures(pair_steps(shares), UNIT_HZ, 33, PAIRS)
    tilted = units.unit_figures(pair_steps(shares, slope=1.005, bias=0.97), UNIT_HZ, 33, PAIRS)
    assert tilted["sigma"] == pytest.approx(plain["sigma"], rel=1e-9)
    assert tilted["pair_worst"] == pytest.approx(plain["pair_worst"], rel=1e-9)


def test_unit_figures_spread_doubles_with_the_mismatch():
    small = units.unit_figures(pair_steps((1.01, 0.99, 1.0)), UNIT_HZ, 33, PAIRS)["sigma"]
    large = units.unit_figures(pair_steps((1.02, 0.98, 1.0)), UNIT_HZ, 33, PAIRS)["sigma"]
    assert large / small == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("low, high, expected", [(0.95, 1.03, 0.95), (0.97, 1.05, 1.05)])
def test_unit_figures_worst_in_both_orders(low, high, expected):
    for order in ((low, high), (high, low)):
        steps = {unit: ratio * UNIT_HZ for unit, ratio in zip((4, 5, 18, 19), (1.0, 1.0) + order)}
        assert units.unit_figures(steps, UNIT_HZ, 5, (4, 18))["worst"] == pytest.approx(expected)


@pytest.mark.parametrize("low, high", [(0.96, 1.02), (0.98, 1.04)])
def test_unit_figures_pair_worst_in_both_orders(low, high):
    expected = {}
    for order in ((low, high), (high, low), (1.0, 1.0)):
        figures = units.unit_figures(pair_steps(order + (1.0,)), UNIT_HZ, 33, PAIRS)
        expected[order] = figures["pair_worst"]
    farthest = low if 1 - low > high - 1 else high
    logs = np.log([low, high, 1.0])
    centre = math.exp(logs.mean())
    assert expected[(low, high)] == pytest.approx(farthest / centre, rel=1e-9)
    assert expected[(high, low)] == pytest.approx(farthest / centre, rel=1e-9)
    assert expected[(1.0, 1.0)] == pytest.approx(1.0)


def test_unit_figures_smallest_in_both_orders():
    for values in ((7.0e6, 9.0e6), (9.0e6, 7.0e6)):
        steps = dict(zip((4, 5, 18, 19), values + (8.0e6, 8.0e6)))
        assert units.unit_figures(steps, UNIT_HZ, 5, (4, 18))["smallest"] == pytest.approx(7.0e6)


def test_unit_figures_keep_a_negative_step():
    # a fold must show as a negative smallest step, and leave the spread undefined
    steps = {4: 8.0e6, 5: -1.0e6, 18: 8.0e6, 19: 8.0e6}
    figures = units.unit_figures(steps, UNIT_HZ, 5, (4, 18))
    assert figures["smallest"] == pytest.approx(-1.0e6)
    assert math.isnan(figures["sigma"])


@pytest.mark.parametrize("steps, dither, local, pairs", [
    ({4: 8.0e6}, UNIT_HZ, 4, (4,)),
    ({4: 8.0e6, 5: 8.0e6, 18: 8.0e6, 19: 8.0e6}, UNIT_HZ, 20, (4, 18)),
    ({4: 8.0e6, 5: 8.0e6, 18: 8.0e6}, UNIT_HZ, 5, (4, 18)),
    ({4: 8.0e6, 5: 8.0e6, 18: 8.0e6, 19: 8.0e6}, UNIT_HZ, 5, (4,)),
    ({4: 8.0e6, 5: float("nan"), 18: 8.0e6, 19: 8.0e6}, UNIT_HZ, 5, (4, 18)),
    ({4: 8.0e6, 5: "8e6", 18: 8.0e6, 19: 8.0e6}, UNIT_HZ, 5, (4, 18)),
    ({4: 8.0e6, 5: True, 18: 8.0e6, 19: 8.0e6}, UNIT_HZ, 5, (4, 18)),
    ({4: 8.0e6, 5: 8.0e6, 18: 8.0e6, 19: 8.0e6}, -UNIT_HZ, 5, (4, 18)),
    ({4: 8.0e6, 5: 8.0e6, 18: 8.0e6, 19: 8.0e6}, 0.0, 5, (4, 18)),
    ([8.0e6, 8.0e6], UNIT_HZ, 0, (0,)),
])
def test_unit_figures_fail_on_missing_or_garbled_input(steps, dither, local, pairs):
    with pytest.raises(MeasureError):
        units.unit_figures(steps, dither, local, pairs)


# ------------------------------------------------------------------------------
# Arrival and reads
# ------------------------------------------------------------------------------

def run_wave(levels, delay, changes, drift=0.0, step=STEP_S):
    """A run's tank wave whose frequency follows the levels, each change reaching
    the tank delay after it, with a drift in Hz per second."""
    dwell = changes[-1] - changes[-2]
    steps = uniform_steps(changes[-1] + dwell + units.TAIL_S, step)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    which = np.searchsorted(np.array(changes[1:]) + delay, t[:-1], side="right")
    frequency = np.asarray(levels, dtype=float)[which] + drift * t[:-1]
    phase = np.concatenate([[0.3], 0.3 + np.cumsum(2 * np.arctan(math.pi * frequency * steps))])
    return t, 0.9 * np.sin(phase) + 0.04 * np.sin(3 * phase + 0.7)


def test_arrival_delay_known_answer():
    levels = [F0_HZ, F0_HZ + UNIT_HZ, F0_HZ + 2 * UNIT_HZ, F0_HZ, F0_HZ + UNIT_HZ]
    changes = units.fine_changes()
    for delay in (0.03e-9, 0.13e-9):
        t, v = run_wave(levels, delay, changes)
        centres, frequency = units.period_series(t, v)
        assert units.arrival_delay(centres, frequency, changes[1:], units.DWELL_S) == pytest.approx(delay, abs=5e-12)


def test_arrival_delay_fails_without_a_change():
    changes = units.fine_changes()
    t, v = run_wave([F0_HZ] * 5, 0.03e-9, changes)
    centres, frequency = units.period_series(t, v)
    with pytest.raises(MeasureError):
        units.arrival_delay(centres, frequency, changes[1:], units.DWELL_S)


def test_arrival_delay_fails_when_it_leaves_no_window():
    levels = [F0_HZ, F0_HZ + UNIT_HZ, F0_HZ + 2 * UNIT_HZ, F0_HZ, F0_HZ + UNIT_HZ]
    changes = units.fine_changes()
    t, v = run_wave(levels, 0.3e-9, changes)
    centres, frequency = units.period_series(t, v)
    with pytest.raises(MeasureError):
        units.arrival_delay(centres, frequency, changes[1:], units.DWELL_S)


def test_reads_known_answer_on_a_delayed_dither():
    levels = [F0_HZ, F0_HZ + UNIT_HZ, F0_HZ, F0_HZ + UNIT_HZ]
    changes = units.dither_changes()
    t, v = run_wave(levels, 0.35e-9, changes)
    centres, frequency = units.period_series(t, v)
    delay = units.arrival_delay(centres, frequency, changes[1:], units.DITHER_DWELL_S)
    assert delay == pytest.approx(0.35e-9, abs=5e-12)
    assert units.reads(t, v, changes, delay) == pytest.approx(levels, abs=RESOLUTION_HZ)


def test_reads_and_weights_give_the_steps_under_drift():
    # 2 MHz a ns of drift, about what the start leaves, must not reach the steps
    lower, upper = 7.9e6, 8.1e6
    counts = [F0_HZ, F0_HZ + lower, F0_HZ + lower + upper, F0_HZ, F0_HZ + lower]
    changes = units.fine_changes()
    t, v = run_wave(counts, 0.1e-9, changes, drift=2e15)
    found = units.reads(t, v, changes, 0.1e-9)
    steps, _ = units.steps_of({"pair4": found, "dither": [F0_HZ, F0_HZ + UNIT_HZ] * 2}, pairs=(4,))
    assert steps[4] == pytest.approx(lower, abs=RESOLUTION_HZ)
    assert steps[5] == pytest.approx(upper, abs=RESOLUTION_HZ)


# ------------------------------------------------------------------------------
# Runs and weights
# ------------------------------------------------------------------------------

def test_runs_read_each_pair_and_the_dither():
    chosen = {label: (counts, levels) for label, counts, levels, _ in units.runs()}
    for unit in units.PAIRS:
        assert chosen[f"pair{unit}"][0] == (unit, unit + 1, unit + 2, unit, unit + 1)
        expected = (0, 1, 0, 1) if unit == units.DITHER_PAIR else (0, 0, 0, 0)
        assert chosen[f"pair{unit}"][1] == expected
    assert units.DITHER_COUNT == units.DITHER_PAIR + 1
    assert 2 * len(units.PAIRS) >= 8


def test_runs_leave_room_for_every_read():
    fine, dither = units.fine_changes(), units.dither_changes()
    assert np.allclose(np.diff(fine), units.DWELL_S) and np.allclose(np.diff(dither), units.DITHER_DWELL_S)
    assert dither[1] >= fine[-1] + units.DWELL_S - 1e-15
    for label, _, levels, stop in units.runs():
        last = (dither if any(levels) else fine)[-1]
        assert stop >= last + 0.2e-9 + units.SETTLE_S + units.WINDOW_S - 1e-15


@pytest.mark.parametrize("order", [1, 2])
def test_weights_cancel_a_drift_up_to_its_square(order):
    ends = np.arange(5) * units.DWELL_S
    drift = 2e15 * ends + (order == 2) * 1e24 * ends ** 2
    counts = np.array([0, 1, 2, 0, 1])
    pair = F0_HZ + np.array([0.0, 7.9e6, 16.0e6])[counts] + drift
    ends = np.arange(4) * units.DITHER_DWELL_S
    dither = F0_HZ + 0.97 * UNIT_HZ * np.array([0, 1, 0, 1]) + 2e15 * ends + (order == 2) * 1e24 * ends ** 2
    steps, step = units.steps_of({"pair4": pair, "dither": dither}, pairs=(4,))
    assert steps[4] == pytest.approx(7.9e6, abs=1.0)
    assert steps[5] == pytest.approx(8.1e6, abs=1.0)
    assert step == pytest.approx(0.97 * UNIT_HZ, abs=1.0)


def test_steps_of_fail_on_a_missing_run():
    with pytest.raises(KeyError):
        units.steps_of({"pair4": [F0_HZ] * 5}, pairs=(4,))


@pytest.mark.parametrize("chosen, dither_pair", [((4, 20), 36), ((4, 4, 36), 36), ((4, 36, 63), 36),
                                                ((4, 6, 36), 36)])
def test_runs_refuse_bad_pairs(chosen, dither_pair):
    with pytest.raises(ValueError):
        units.runs(pairs=chosen, dither_pair=dither_pair)
