# ==============================================================================
# test_model_carry.py  Exact carry, unit mismatch and loss of lock
# ==============================================================================

import dataclasses
import json
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from jasil.model import gear
from jasil.model import mismatch
from jasil.model.core import simulate
from jasil.model.figures import _reference_for, deterministic_jitter
from jasil.model.parameters import FINE_UNITS, MID_BAND, ParameterError, unit_step_sigma

GEAR_FIT = Path(__file__).resolve().parent / "cases" / "gear_fit.json"
LIMIT_PS = 4.0


@pytest.fixture(scope="module")
def params():
    return gear.final_gear_parameters(json.loads(GEAR_FIT.read_text()))


def with_ratio(params, ratio):
    return dataclasses.replace(params, dither_ratio=ratio)


def gap_jitter_ps(params, ratio):
    """Deterministic jitter with the reference in the middle of the gap below
    count 32 that a ratio under 1 leaves."""
    params = with_ratio(params, ratio)
    table = params.band_table()[MID_BAND]
    gap = (1 - ratio) * (table[32] - table[31])
    reference_hz = (table[32] - 0.5 * gap) / params.division
    run = simulate(params, 85536, 32 - 2 ** -10, reference_hz=reference_hz, noise=False,
                   settle_cycles=20000)
    return run.tie_pp_s * 1e12


# ------------------------------------------------------------------------------
# Carry
# ------------------------------------------------------------------------------

def test_fitted_ratio_is_the_dither_over_the_local_unit(params):
    fit = json.loads(GEAR_FIT.read_text())["dco"]
    unit = fit["unit_hz"] + fit["unit_curve_hz"] * (2 * fit["word"] + 1)
    assert params.dither_ratio == pytest.approx(fit["dither_hz"] / unit, rel=1e-9)
    table = params.band_table()[MID_BAND]
    assert params.carry_step_hz(MID_BAND, 40) == pytest.approx(params.dither_ratio * (table[41] - table[40]))


def test_gap_at_a_count_breaks_the_jitter_limit_and_ratio_one_removes_it(params):
    """A dither step 5 % under the unit leaves a 5 % gap below each count, and a
    reference inside it gives 6.4 ps pp. The same point at ratio 1 lies on
    count 32 itself. The plain feed hides smaller gaps: the smallest that breaks
    the limit is about 3 % (4.09 ps pp), and a 2 % gap gives 2.96 ps pp."""
    assert gap_jitter_ps(params, 0.95) > 1.5 * LIMIT_PS
    assert gap_jitter_ps(params, 0.97) > LIMIT_PS
    assert gap_jitter_ps(params, 0.98) < LIMIT_PS
    assert gap_jitter_ps(params, 1.0) < 0.25 * LIMIT_PS

    # forced just below the count on the tank's own map
    below = {ratio: deterministic_jitter(with_ratio(params, ratio), -1 / 512) * 1e12 for ratio in (0.95, 1.0)}
    assert below[0.95] > 1.2 * LIMIT_PS
    assert below[1.0] < 0.7 * LIMIT_PS


@pytest.mark.parametrize("draw", [1, 2, 3, 7])
def test_exact_carry_is_continuous_for_any_draw(params, draw):
    drawn = with_ratio(params, 1.0).drawn(draw)
    table = drawn.band_table()[MID_BAND]
    for count in range(FINE_UNITS - 1):
        unit = table[count + 1] - table[count]
        below = drawn.frequency(MID_BAND, count + 255 / 256)
        above = drawn.frequency(MID_BAND, count + 1)
        assert above - below == pytest.approx(unit / 256, rel=1e-6)

    # the fitted ratio adds its own departure from 1 and no more
    drawn = params.drawn(draw)
    table = drawn.band_table()[MID_BAND]
    units = np.diff(table)[:FINE_UNITS - 1]
    gaps = [drawn.frequency(MID_BAND, count + 1) - drawn.frequency(MID_BAND, count + 255 / 256)
            for count in range(FINE_UNITS - 1)]
    assert np.all(np.abs(gaps) <= units * (1 / 256 + abs(1 - params.dither_ratio)) * (1 + 1e-9))


def test_core_tank_follows_the_drawn_carry(params):
    """Open loop (kp 0, word held) at 255/256 of count 31: the mean tank must sit
    where the drawn map puts it, so the fb edge does not walk off. The draw takes
    a sigma of its own, so that the drawn tank lies clearly off the nominal one
    whatever the units bench last measured."""
    drawn = params.drawn(3, sigma=0.0166)
    word = 31 + 255 / 256
    reference_hz = drawn.frequency(MID_BAND, word) / drawn.division
    run = simulate(drawn, 100000, word, kp=0, integral=False, noise=False, reference_hz=reference_hz)
    walk_hz = -(run.fb_s[-1] - run.fb_s[1000]) / ((run.fb_s.size - 1001) / reference_hz) * drawn.target_hz
    unit = drawn.band_table()[MID_BAND, 32] - drawn.band_table()[MID_BAND, 31]
    assert abs(walk_hz) < 0.003 * unit

    # the nominal map is a different tank at this draw
    nominal_hz = params.frequency(MID_BAND, word) / params.division
    assert abs(nominal_hz - reference_hz) * params.division > 0.01 * unit


# ------------------------------------------------------------------------------
# Unit mismatch
# ------------------------------------------------------------------------------

def test_draw_scales_each_unit_step_by_its_own_normal(params):
    drawn = params.drawn(5, sigma=0.02)
    z = np.random.default_rng(5).standard_normal(FINE_UNITS)
    nominal = np.diff(params.band_table(), axis=1)
    steps = np.diff(drawn.band_table(), axis=1)
    assert steps == pytest.approx(nominal * (1 + 0.02 * z)[None, :], rel=1e-9)
    assert drawn.band_table()[:, 0] == pytest.approx(params.band_table()[:, 0])
    assert np.array_equal(params.drawn(5).band_table(), params.drawn(5).band_table())
    assert not np.array_equal(params.drawn(5).band_table(), params.drawn(6).band_table())
    assert drawn.dither_ratio == params.dither_ratio


def test_shipped_sigma_is_read():
    assert unit_step_sigma() == mismatch.UNIT_STEP_SIGMA
    assert 0 < unit_step_sigma() < 0.2


@pytest.mark.parametrize("source", [
    types.SimpleNamespace(),
    types.SimpleNamespace(UNIT_STEP_SIGMA="0.0166"),
    types.SimpleNamespace(UNIT_STEP_SIGMA=float("nan")),
    types.SimpleNamespace(UNIT_STEP_SIGMA=-0.0166),
    types.SimpleNamespace(UNIT_STEP_SIGMA=0.0),
    types.SimpleNamespace(UNIT_STEP_SIGMA=1.66),
    types.SimpleNamespace(UNIT_STEP_SIGMA=True),
    types.SimpleNamespace(UNIT_STEP_SIGMA=None),
], ids=["missing", "text", "nan", "negative", "zero", "percent", "bool", "none"])
def test_missing_or_garbled_sigma_fails(source):
    with pytest.raises(ParameterError):
        unit_step_sigma(source)


def test_missing_mismatch_file_fails_a_draw(params, monkeypatch):
    monkeypatch.setitem(sys.modules, "jasil.model.mismatch", None)
    with pytest.raises(ParameterError, match="missing"):
        params.drawn(1)


def test_garbled_shipped_sigma_fails_a_draw(params, monkeypatch):
    monkeypatch.setattr(mismatch, "UNIT_STEP_SIGMA", float("inf"))
    with pytest.raises(ParameterError):
        params.drawn(1)
    with pytest.raises(ParameterError):
        params.drawn(-1)


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step_s, events", [(5e-12, 0), (-5e-12, 0), (20e-12, 1), (-100e-12, 1)])
def test_one_sided_windows_count_as_the_logic_counts_them(params, step_s, events):
    """Proportional path alone, so the slew back has no overshoot. A 5 ps step
    fills under three windows from one side, and 20 ps over three."""
    word = 32.25
    run = simulate(params, 12000, word, reference_hz=_reference_for(params, word), step_cycle=4000,
                   step_s=step_s, noise=False, integral=False)
    assert (run.loss_events, run.slip_events) == (events, 0)
    assert abs(run.phase_error_s) == pytest.approx(abs(step_s), abs=5e-12)


@pytest.mark.parametrize("step_hz", [1e6, -1e6])
def test_frequency_step_past_the_proportional_range_slips(params, step_hz):
    """The fb edge walks at the whole step, because the detector then samples
    fb high and low in turn and the proportional pair averages out. Every two
    reference cycles of walk is one slip, and every half fb period one more
    one-sided run of windows."""
    word = 32.25
    cycles = 104000
    run = simulate(params, cycles, word, reference_hz=_reference_for(params, word), step_cycle=4000,
                   step_hz=step_hz, noise=False, integral=False)
    walk_s = abs(step_hz) / params.target_hz * (cycles - 4000) / params.reference_hz
    period_s = 1 / params.reference_hz
    assert run.slip_events == math.floor(walk_s / (2 * period_s))
    assert abs(run.loss_events - 2 * walk_s / period_s) <= 2
    assert math.copysign(1, run.phase_error_s) == -math.copysign(1, step_hz)


def test_locked_loop_with_noise_has_no_event(params):
    run = simulate(params, 100000, 32.25, reference_hz=_reference_for(params, 32.25), seed=3)
    assert (run.loss_events, run.slip_events) == (0, 0)
    assert 0.5e-12 < abs(run.phase_error_s) < 5e-12


# ------------------------------------------------------------------------------
# Workers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, count", [(None, 1), ("", 1), ("2", 2), (" 3 ", 3)])
def test_workers_follow_jasil_jobs(monkeypatch, value, count):
    from jasil.model.figures import jobs

    if value is None:
        monkeypatch.delenv("JASIL_JOBS", raising=False)
    else:
        monkeypatch.setenv("JASIL_JOBS", value)
    assert jobs() == count


@pytest.mark.parametrize("value", ["two", "0", "-1", "1.5"])
def test_garbled_jasil_jobs_fails(monkeypatch, value):
    from jasil.model.figures import jobs

    monkeypatch.setenv("JASIL_JOBS", value)
    with pytest.raises(ValueError, match="JASIL_JOBS"):
        jobs()


def test_workers_give_the_cases_of_one_process(params):
    from jasil.model.figures import final_gear

    options = dict(fractions=(0.25, -1 / 512), frequencies_mhz=(0.5, 2.0, 8.0), draws=(1, 2), seeds=(1, 2))
    alone = final_gear(params, workers=1, **options)
    pooled = final_gear(params, workers=2, **options)
    for first, second in zip(alone["cases"], pooled["cases"]):
        assert (first["draw"], first["fraction"], first["gains_db"], first["dj_pp_ps"]) == (
            second["draw"], second["fraction"], second["gains_db"], second["dj_pp_ps"])
