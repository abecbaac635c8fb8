# ==============================================================================
# test_bench_units.py  Fine unit step measurement
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from jasil_bench import fit, unit_spread, units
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


def point_wave(frequency, phase, drift=2e15, step=STEP_S):
    """One point's tank wave over its run, with the start's drift in Hz per second."""
    steps = uniform_steps(units.WINDOW_START_S + units.WINDOW_S, step)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    omega = 2 * math.pi * (frequency + drift * t[:-1])
    angle = np.concatenate([[phase], phase + np.cumsum(2 * np.arctan(0.5 * omega * steps))])
    return t, 0.9 * np.sin(angle) + 0.04 * np.sin(3 * angle + 0.7)


def test_window_frequency_resolves_a_unit_step():
    # a unit step and a step 0.2 % larger must read apart, at any phase of either point
    start, stop = units.WINDOW_START_S, units.WINDOW_START_S + units.WINDOW_S
    for step in (UNIT_HZ, 1.002 * UNIT_HZ):
        for phase in (0.0, 1.1, 2.5):
            low = units.window_frequency(*point_wave(F0_HZ, phase), start, stop)
            high = units.window_frequency(*point_wave(F0_HZ + step, 0.7 * phase + 0.4), start, stop)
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
# Points and steps
# ------------------------------------------------------------------------------

def test_points_hold_each_pair_and_the_dither():
    chosen = units.points()
    for unit in units.PAIRS:
        for count in (unit, unit + 1, unit + 2):
            assert chosen[f"count{count}"]["fine"] == count
            assert chosen[f"count{count}"]["dither"] == 0
    assert chosen["dither"]["fine"] == units.DITHER_COUNT and chosen["dither"]["dither"] == 1
    assert len({level["c3"] * 8 + level["c2"] * 4 + level["c1"] * 2 + level["c0"] for level in chosen.values()}) == 1
    assert 2 * len(units.PAIRS) >= 8


def test_steps_of_known_answer_under_a_common_drift():
    # every point reads the same start drift, which the differences remove
    chosen = units.points()
    found = {label: F0_HZ + 2e6 + 1e6 * level["fine"] * (1 + 0.01 * level["fine"]) + 0.97e6 * level["dither"]
             for label, level in chosen.items()}
    steps, dither = units.steps_of(found)
    assert sorted(steps) == sorted(unit + offset for unit in units.PAIRS for offset in (0, 1))
    for unit, value in steps.items():
        assert value == pytest.approx(1e6 * (1 + 0.01 * (2 * unit + 1)), abs=1.0)
    assert dither == pytest.approx(0.97e6, abs=1.0)


def test_steps_of_keep_the_sign():
    found = {label: F0_HZ for label in units.points()}
    found["count5"] = F0_HZ - UNIT_HZ
    steps, _ = units.steps_of(found)
    assert steps[4] == pytest.approx(-UNIT_HZ) and steps[5] == pytest.approx(UNIT_HZ)


def test_steps_of_fail_on_a_missing_point():
    found = {label: F0_HZ for label in units.points()}
    del found["dither"]
    with pytest.raises(KeyError):
        units.steps_of(found)


@pytest.mark.parametrize("chosen, dither_count", [((4, 20), 36), ((4, 4, 36), 36), ((4, 36, 63), 36),
                                                 ((4, 6, 36), 36)])
def test_points_refuse_bad_pairs(chosen, dither_count):
    with pytest.raises(ValueError):
        units.points(pairs=chosen, dither_count=dither_count)


def test_window_ends_within_the_run():
    t, v = trapezoid_wave([F0_HZ], [0.0], uniform_steps(units.WINDOW_START_S + units.WINDOW_S))
    start = units.WINDOW_START_S
    assert units.window_frequency(t, v, start, t[-1]) == pytest.approx(F0_HZ, abs=RESOLUTION_HZ)


# ------------------------------------------------------------------------------
# Model constants from the samples
# ------------------------------------------------------------------------------

CASE = Path(__file__).parent / "cases" / "units_sample.txt"


def sample(sigma, worst, smallest=8.0e3):
    return {"unit_sigma": sigma, "pair_worst": worst, "step_min_khz": smallest}


def test_read_figures_known_answer():
    figures = unit_spread.read_figures(CASE)
    assert figures["unit_sigma"] == pytest.approx(0.0151)
    assert figures["pair_worst"] == pytest.approx(1.0213)
    assert figures["step_min_khz"] == pytest.approx(8012.5)


@pytest.mark.parametrize("change", [
    ("unit_sigma = 0.0151", ""),
    ("pair_worst = 1.0213", "pair_worst = 1.02x3"),
    ("unit_sigma = 0.0151", "unit_sigma = nan"),
    ("step_min_khz = 8012.5", "step_min_khz = 8012.5\nstep_min_khz = 8012.5"),
])
def test_read_figures_fail_on_missing_or_garbled_lines(tmp_path, change):
    path = tmp_path / "command.log"
    path.write_text(CASE.read_text().replace(*change))
    with pytest.raises(MeasureError):
        unit_spread.read_figures(path)


def test_read_figures_fail_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        unit_spread.read_figures(tmp_path / "command.log")


def test_sample_logs_in_seed_order(tmp_path):
    for seed in (10, 2, 1):
        folder = tmp_path / "spec" / "units" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(CASE.read_text())
    (tmp_path / "spec" / "units" / "tt").mkdir()
    logs = unit_spread.sample_logs(tmp_path)
    assert [path.parent.name for path in logs] == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_constants_known_answer():
    found = unit_spread.constants([sample(0.01, 1.02), sample(0.02, 0.99)], expected=2)
    assert found["pooled"] == pytest.approx(math.sqrt((0.01 ** 2 + 0.02 ** 2) / 2))
    assert found["sigma"] == pytest.approx(0.0159)
    assert found["sigma"] >= found["pooled"]


@pytest.mark.parametrize("low, high, expected", [(0.95, 1.03, 0.95), (0.98, 1.04, 1.04)])
def test_constants_worst_in_both_orders(low, high, expected):
    for order in ((low, high), (high, low)):
        samples = [sample(0.015, ratio) for ratio in order]
        assert unit_spread.constants(samples, expected=2)["worst"] == pytest.approx(expected)


def test_constants_fail_on_a_short_run_or_a_fold():
    with pytest.raises(MeasureError):
        unit_spread.constants([sample(0.015, 1.02)] * 19)
    with pytest.raises(MeasureError):
        unit_spread.constants([sample(0.015, 1.02)] * 19 + [sample(0.015, 1.02, smallest=-10.0)])


def test_module_text_names_its_run_and_reads_back():
    text = unit_spread.module_text({"sigma": 0.0166, "worst": 0.9612}, "run X")
    names = {}
    exec(compile(text, "mismatch.py", "exec"), names)
    assert names["UNIT_STEP_SIGMA"] == pytest.approx(0.0166)
    assert names["UNIT_RATIO_WORST"] == pytest.approx(0.9612)
    assert "run X" in text and "Generated" in text
