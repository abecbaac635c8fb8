# ==============================================================================
# test_model_gear.py  Final-gear parameters from the small fit
# ==============================================================================

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from jasil.model import figures, gear

CASE = Path(__file__).resolve().parent / "cases" / "gear_fit.json"


@pytest.fixture
def gear_fit():
    return json.loads(CASE.read_text())


def fitted_frequency(dco, word):
    return dco["f_base"] + dco["unit_hz"] * word + dco["unit_curve_hz"] * word * word


# ------------------------------------------------------------------------------
# Builder
# ------------------------------------------------------------------------------

def test_the_preset_word_sits_at_the_middle_of_the_fitted_band(gear_fit):
    params = gear.final_gear_parameters(gear_fit)
    dco = gear_fit["dco"]
    table = params.band_table()[8]
    assert table[32] == pytest.approx(fitted_frequency(dco, 34), rel=1e-12)
    assert table[33] - table[32] == pytest.approx(fitted_frequency(dco, 35) - fitted_frequency(dco, 34),
                                                 rel=1e-9)
    # the curvature is kept: the unit one word up is larger by twice the curve term
    assert (table[33] - table[32]) - (table[32] - table[31]) == pytest.approx(2 * dco["unit_curve_hz"],
                                                                            rel=1e-6)


def test_every_value_goes_to_its_own_field(gear_fit):
    params = gear.final_gear_parameters(gear_fit)
    assert params.pstep_hz == pytest.approx(155886.058 / 3)
    assert (params.kp, params.ki_shift) == (3, 14)
    assert params.dither_hz == pytest.approx(8456449.68)
    assert params.divider_delay_s == pytest.approx(8.77286235e-10)
    assert params.detector_offset_s == pytest.approx(-19.578e-12, abs=1e-15)
    assert params.detector_window_s == pytest.approx(0.227e-12, abs=1e-15)
    assert params.detector_latency_s == pytest.approx(615.17e-12, abs=1e-14)
    assert (params.fine_delay_s, params.dither_delay_s) == pytest.approx((356.79e-12, 227.97e-12), abs=1e-14)
    assert params.dco_dbc_hz_1mhz == pytest.approx(-106.448, abs=1e-3)
    assert (params.detector_jitter_s, params.divider_jitter_s) == pytest.approx((0.1404e-12, 0.3333e-12),
                                                                                abs=1e-16)
    assert (params.temp_c, params.vdd, params.corner) == (27.0, 1.2, "tt")


def test_a_measured_carry_ratio_wins_over_the_transient_dither_step(gear_fit):
    """The fit's .ac ratio, where present, sets the modulator's step; without it the
    transient dither step over the fitted unit does."""
    plain = gear.final_gear_parameters(gear_fit)
    dco = gear_fit["dco"]
    unit = dco["unit_hz"] + dco["unit_curve_hz"] * (2 * dco["word"] + 1)
    assert plain.dither_ratio == pytest.approx(dco["dither_hz"] / unit, rel=1e-6)
    measured = copy.deepcopy(gear_fit)
    measured["dco"]["dither_ratio"] = 1.0004
    assert gear.final_gear_parameters(measured).dither_ratio == 1.0004
    measured["dco"]["dither_ratio"] = -1.0
    with pytest.raises(gear.GearError):
        gear.final_gear_parameters(measured)


def test_twice_the_kp3_step_widens_the_bandwidth(gear_fit):
    base = gear.final_gear_parameters(gear_fit)
    doubled_fit = copy.deepcopy(gear_fit)
    doubled_fit["dco"]["pstep_hz"] *= 2
    doubled = gear.final_gear_parameters(doubled_fit)
    assert doubled.pstep_hz == pytest.approx(2 * base.pstep_hz)

    widths = [figures.final_gear(params, fractions=(0.25,))["jtf_bw_high_mhz"] for params in (base, doubled)]
    assert 1.0 < widths[0] < 4.0
    assert widths[1] > 1.4 * widths[0]


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("section, key", [
    ("", "noise"), ("dco", "pstep_hz"), ("dco", "word"), ("detector", "latency_s"),
    ("logic", "dither_delay_s"), ("noise", "dco_dbc_hz_1mhz"), ("", "reference_hz"),
])
def test_a_missing_value_is_refused(gear_fit, section, key):
    (gear_fit[section] if section else gear_fit).pop(key)
    with pytest.raises(gear.GearError, match=key):
        gear.final_gear_parameters(gear_fit)


@pytest.mark.parametrize("section, key, value", [
    ("dco", "unit_hz", math.nan), ("detector", "offset_s", "late"), ("noise", "detector_jitter_s", None),
    ("", "vdd", math.inf),
])
def test_a_garbled_value_is_refused(gear_fit, section, key, value):
    (gear_fit[section] if section else gear_fit)[key] = value
    with pytest.raises(gear.GearError, match=key):
        gear.final_gear_parameters(gear_fit)


@pytest.mark.parametrize("key, value", [("word", 64), ("word", 33.5), ("pstep_hz", -150e3), ("delay_fb", 0.0)])
def test_an_impossible_dco_value_is_refused(gear_fit, key, value):
    gear_fit["dco"][key] = value
    with pytest.raises(gear.GearError, match=key):
        gear.final_gear_parameters(gear_fit)


def test_a_falling_fine_line_is_refused(gear_fit):
    gear_fit["dco"]["unit_hz"] = -gear_fit["dco"]["unit_hz"]
    with pytest.raises(gear.GearError, match="rise"):
        gear.final_gear_parameters(gear_fit)


def test_a_latency_past_half_a_reference_period_is_refused(gear_fit):
    gear_fit["detector"]["latency_s"] = 2.1e-9
    with pytest.raises(gear.GearError, match="latency"):
        gear.final_gear_parameters(gear_fit)


def test_a_missing_or_garbled_file_is_refused(tmp_path):
    with pytest.raises(gear.GearError, match="cannot read"):
        gear.load(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text('{"corner": "tt", ')
    with pytest.raises(gear.GearError, match="not JSON"):
        gear.load(broken)


def test_a_whole_file_loads(gear_fit):
    assert gear.load(CASE)["dco"]["word"] == 34


# ------------------------------------------------------------------------------
# Step about the settled phase
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("error_s", [5e-12, -3e-12])
def test_settled_step_starts_exactly_off_the_settled_phase(gear_fit, error_s):
    params = gear.final_gear_parameters(gear_fit)
    record = figures.settled_step(params, error_s=error_s, cycles=40, fraction=0.79, lock_cycles=800,
                                  hold_cycles=64)
    first = record["phase_error_s"][0] - record["dither_s"][0] - record["settled_s"]
    assert first == pytest.approx(error_s, abs=1e-15)
    assert len(record["phase_error_s"]) == 40


def test_settled_phase_is_the_held_mean_less_the_dither(gear_fit):
    params = gear.final_gear_parameters(gear_fit)
    held = figures.phase_step(params, 0.0, 64, 0.79, lock_cycles=800, reset_modulator=False)
    record = figures.settled_step(params, cycles=8, fraction=0.79, lock_cycles=800, hold_cycles=64)
    expected = np.mean(held["phase_error_s"] - held["dither_s"])
    assert record["settled_s"] == pytest.approx(expected, abs=1e-16)
    assert record["settled_s"] != pytest.approx(params.detector_offset_s, abs=0.05e-12)
