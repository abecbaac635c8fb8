# ==============================================================================
# test_tables.py  Fit table assembly, interpolation and file checks
# ==============================================================================

import json
import math

import numpy as np
import pytest

from jasil_bench import tables
from jasil_bench.tables import TableError

COIL_H = 1.0e-9
FIXED_F = 300e-15
BAND_F = 3.2e-15
UNIT_F = 1.6e-15


def lc_frequency(capacitance):
    return 1.0 / (2 * math.pi * np.sqrt(COIL_H * np.asarray(capacitance, dtype=float)))


def tank(coarse, word):
    """Ideal tank: the coarse code and the fine word each remove capacitance."""
    return FIXED_F + BAND_F * (15 - np.asarray(coarse)) + UNIT_F * (63 - np.asarray(word))


def synthetic_fit():
    """A whole fit whose table is linear in temperature, supply and fine word."""
    temps = [-40.0, 27.0, 125.0]
    supplies = [1.14, 1.20, 1.26]
    points = [0, 16, 32, 48, 63]
    table = np.zeros((3, 3, 16, 5))
    for i, temp in enumerate(temps):
        for j, vdd in enumerate(supplies):
            for coarse in range(16):
                for k, word in enumerate(points):
                    table[i, j, coarse, k] = (7.4e9 + 50e6 * coarse + 7.5e6 * word
                                              - 0.4e6 * (temp - 27) - 50e6 * (vdd - 1.2))
    return {
        "corner": "tt", "vdd": 1.2, "temp_c": 27.0, "reference_hz": 250e6, "division": 32,
        "dco": {
            "temps_c": temps, "vdds_v": supplies, "fine_points": points, "freq_hz": table.tolist(),
            "dither_hz": 7.5e6, "pstep_hz": 50e3, "pstep_shift_hz": [0.0] * 32,
            "sources": {"freq_hz": "synthetic"},
        },
        "divider": {"delay_s": 820e-12, "delay_tc_s_per_k": 0.3e-12},
        "detector": {"offset_s": -20e-12, "window_s": 0.3e-12, "latency_s": 0.5e-9},
        "logic": {"fine_delay_s": 356e-12, "dither_delay_s": 340e-12, "fine_rise_delay_s": 352e-12,
                  "fine_fall_delay_s": 361e-12, "dither_rise_delay_s": 357e-12, "dither_fall_delay_s": 323e-12},
        "noise": {"dco_dbc_hz_1mhz": -110.0, "detector_jitter_s": 0.1e-12, "divider_jitter_s": 0.1e-12,
                  "reference_floor_dbc_hz": -150.0, "estimate": True},
        "notes": [],
    }


# ------------------------------------------------------------------------------
# Tank arithmetic
# ------------------------------------------------------------------------------

def test_band_and_fine_resonances_add_as_capacitance():
    bands = lc_frequency(tank(np.arange(16), 32))
    fine = lc_frequency(tank(8, np.array(tables.FINE_POINTS)))
    grid = tables.frequency_of(tables.small_signal_grid(bands, fine))
    expected = lc_frequency(tank(np.arange(16)[:, None], np.array(tables.FINE_POINTS)[None, :]))
    assert np.allclose(grid, expected, rtol=1e-12, atol=0)
    assert grid[0, 0] < grid[15, 0] and grid[0, 0] < grid[0, -1]


def test_small_signal_grid_rejects_a_short_band_list():
    with pytest.raises(TableError):
        tables.small_signal_grid(np.full(15, 8e9), np.full(5, 8e9))


def test_correction_recovers_offset_scale_and_unit_term():
    words = np.array([0, 32, 63, 32, 32])
    coarse = np.array([8, 8, 8, 0, 15])
    small = lc_frequency(tank(coarse, words))
    x = tables.squared_period(small)
    large = tables.frequency_of(0.02 + 0.97 * x - 0.0006 * words)
    offset, scale, per_unit, miss = tables.fit_correction(small, large, words)
    assert offset == pytest.approx(0.02, abs=1e-9)
    assert scale == pytest.approx(0.97, rel=1e-9)
    assert per_unit == pytest.approx(-0.0006, rel=1e-6)
    assert miss < 1.0


def test_correction_with_a_held_scale_fits_two_anchors_exactly():
    words = np.array([0, 63])
    small = lc_frequency(tank(8, words))
    large = tables.frequency_of(0.05 + 0.9 * tables.squared_period(small) - 0.001 * words)
    offset, scale, per_unit, miss = tables.fit_correction(small, large, words, scale=0.9)
    assert (offset, scale) == (pytest.approx(0.05, abs=1e-9), 0.9)
    assert per_unit == pytest.approx(-0.001, rel=1e-6)
    assert miss < 1.0


def test_correction_needs_two_fine_words():
    small = lc_frequency(tank(np.array([0, 8, 15]), 32))
    with pytest.raises(TableError):
        tables.fit_correction(small, small, [32, 32, 32])


def test_corrected_frequency_rises_less_when_the_unit_term_is_positive():
    x = tables.squared_period(lc_frequency(tank(8, np.array([0, 63]))))
    plain = tables.corrected(x, (0.0, 1.0, 0.0), np.array([0, 63]))
    damped = tables.corrected(x, (0.0, 1.0, 0.001), np.array([0, 63]))
    assert plain[1] - plain[0] > 1.1 * (damped[1] - damped[0]) > 0


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def test_interpolation_is_exact_on_a_linear_table():
    dco = synthetic_fit()["dco"]
    for temp, vdd, coarse, word in ((27, 1.2, 8, 32), (0, 1.17, 3, 40), (100, 1.25, 15, 5), (-40, 1.14, 0, 63)):
        expected = 7.4e9 + 50e6 * coarse + 7.5e6 * word - 0.4e6 * (temp - 27) - 50e6 * (vdd - 1.2)
        assert tables.interpolate(dco, temp, vdd, coarse, word) == pytest.approx(expected, rel=1e-12)


def test_interpolation_tells_hot_from_cold():
    dco = synthetic_fit()["dco"]
    cold = tables.interpolate(dco, -40, 1.2, 8, 32)
    hot = tables.interpolate(dco, 125, 1.2, 8, 32)
    assert cold - hot == pytest.approx(0.4e6 * 165, rel=1e-9)


def test_interpolation_rejects_a_coarse_code_outside_the_table():
    with pytest.raises(TableError):
        tables.interpolate(synthetic_fit()["dco"], 27, 1.2, 16, 32)


# ------------------------------------------------------------------------------
# Fit file checks
# ------------------------------------------------------------------------------

def test_a_whole_fit_passes_and_round_trips(tmp_path):
    fit = synthetic_fit()
    path = tables.write(fit, tmp_path / "fit" / "tt.json")
    assert tables.load(path)["dco"]["freq_hz"] == fit["dco"]["freq_hz"]


@pytest.mark.parametrize("section, key", [
    ("", "dco"), ("", "noise"), ("dco", "pstep_hz"), ("dco", "sources"), ("divider", "delay_tc_s_per_k"),
    ("detector", "latency_s"), ("noise", "estimate"), ("", "logic"), ("logic", "fine_delay_s"),
    ("logic", "dither_delay_s"), ("logic", "dither_fall_delay_s"),
])
def test_a_missing_key_fails(tmp_path, section, key):
    fit = synthetic_fit()
    del (fit[section] if section else fit)[key]
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    with pytest.raises(TableError, match=key if section else None):
        tables.load(path)


@pytest.mark.parametrize("where", ["dither", "table", "delay", "offset", "noise"])
def test_a_nan_fails(tmp_path, where):
    fit = synthetic_fit()
    if where == "dither":
        fit["dco"]["dither_hz"] = float("nan")
    elif where == "table":
        fit["dco"]["freq_hz"][2][0][7][3] = float("nan")
    elif where == "delay":
        fit["divider"]["delay_s"] = float("nan")
    elif where == "offset":
        fit["detector"]["offset_s"] = float("nan")
    else:
        fit["noise"]["dco_dbc_hz_1mhz"] = float("nan")
    path = tmp_path / "fit.json"
    path.write_text(json.dumps(fit))
    with pytest.raises(TableError):
        tables.load(path)


def arrival_result(monkeypatch, result):
    monkeypatch.setattr(tables.arrival, "delays", lambda vdd: result)


def test_logic_delays_keep_each_delay_in_its_own_key(monkeypatch):
    logic = dict(synthetic_fit()["logic"])
    arrival_result(monkeypatch, logic)
    assert tables.logic_delays(1.2) == logic
    swapped = dict(logic, fine_delay_s=logic["dither_delay_s"], dither_delay_s=logic["fine_delay_s"])
    arrival_result(monkeypatch, swapped)
    assert tables.logic_delays(1.2)["fine_delay_s"] == logic["dither_delay_s"]


@pytest.mark.parametrize("change", [
    {"fine_delay_s": None}, {"dither_delay_s": float("nan")}, {"fine_fall_delay_s": -0.1e-9},
    {"dither_rise_delay_s": "late"},
])
def test_a_missing_or_garbled_arrival_fails(monkeypatch, change):
    logic = dict(synthetic_fit()["logic"])
    for key, value in change.items():
        if value is None:
            del logic[key]
        else:
            logic[key] = value
    arrival_result(monkeypatch, logic)
    with pytest.raises(TableError):
        tables.logic_delays(1.2)


def test_an_arrival_result_that_is_not_a_group_fails(monkeypatch):
    arrival_result(monkeypatch, (0.4e-9, 0.3e-9))
    with pytest.raises(TableError, match="not the logic group"):
        tables.logic_delays(1.2)


@pytest.mark.parametrize("key", ["fine_delay_s", "dither_delay_s", "fine_rise_delay_s"])
@pytest.mark.parametrize("value", [-50e-12, 0.0, 2.1e-9, float("nan"), "late"])
def test_a_logic_delay_outside_a_500_mhz_period_fails(key, value):
    fit = synthetic_fit()
    fit["logic"][key] = value
    with pytest.raises((TableError, ValueError)):
        tables.check(fit)


def test_a_swapped_temperature_order_fails():
    fit = synthetic_fit()
    fit["dco"]["temps_c"] = [125.0, 27.0, -40.0]
    with pytest.raises(TableError, match="temps_c"):
        tables.check(fit)


def test_swapped_table_rows_fail_when_the_fine_curve_falls():
    fit = synthetic_fit()
    table = np.array(fit["dco"]["freq_hz"])
    fit["dco"]["freq_hz"] = table[:, :, :, ::-1].tolist()
    with pytest.raises(TableError, match="fine word"):
        tables.check(fit)


def test_a_table_of_the_wrong_shape_fails():
    fit = synthetic_fit()
    fit["dco"]["freq_hz"] = np.array(fit["dco"]["freq_hz"])[:, :, :15].tolist()
    with pytest.raises(TableError, match="shape"):
        tables.check(fit)


def test_noise_not_marked_as_estimate_fails():
    fit = synthetic_fit()
    fit["noise"]["estimate"] = False
    with pytest.raises(TableError):
        tables.check(fit)


def test_a_negative_step_fails():
    fit = synthetic_fit()
    fit["dco"]["pstep_hz"] = -50e3
    with pytest.raises(TableError, match="pstep_hz"):
        tables.check(fit)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(TableError):
        tables.load(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(TableError):
        tables.load(path)


# ------------------------------------------------------------------------------
# Proportional path
# ------------------------------------------------------------------------------

def sweep(capacitance):
    frequency = np.linspace(tables.AC_LOW_HZ, tables.AC_HIGH_HZ, tables.AC_POINTS)
    omega = 2 * math.pi * frequency
    return frequency, omega * capacitance - 1.0 / (omega * COIL_H)


def test_proportional_step_and_centre_shift_from_capacitance():
    base = 400e-15
    unit = 5e-18
    park = 0.3e-18
    sweeps = {}
    for kp in (0,) + tables.KP_GROUPS + (tables.KP_CHECK,):
        for pd in (0, 1):
            # pd_q high removes capacitance, and each selected unit pair shifts the centre a little
            sweeps[f"kp{kp}_pd{pd}"] = sweep(base + kp * park - pd * kp * unit + 0.5 * kp * unit)
    steps, shifts, miss = tables.proportional({"sweeps": sweeps})
    f0 = 1.0 / (2 * math.pi * math.sqrt(COIL_H * base))
    per_pair = 0.5 * f0 * unit / base
    assert steps[1] == pytest.approx(per_pair, rel=0.02)
    assert steps[16] == pytest.approx(16 * per_pair, rel=0.02)
    assert shifts[0] == 0
    assert shifts[3] == pytest.approx(-0.5 * f0 * 3 * park / base, rel=0.02)
    assert shifts[31] < shifts[16] < shifts[1] < 0
    assert abs(miss) < 0.02 * abs(shifts[31])


def test_proportional_step_sign_follows_the_capacitance():
    sweeps = {}
    for kp in (0,) + tables.KP_GROUPS + (tables.KP_CHECK,):
        for pd in (0, 1):
            sweeps[f"kp{kp}_pd{pd}"] = sweep(400e-15 + pd * kp * 5e-18)
    steps, _, _ = tables.proportional({"sweeps": sweeps})
    assert steps[1] < 0


def group_steps(per_pair=50e3, **changed):
    steps = {kp: per_pair * kp for kp in tables.KP_GROUPS + (tables.KP_CHECK,)}
    for name, value in changed.items():
        steps[int(name[2:])] = value
    return steps


def test_unit_pair_step_is_the_kp_31_step_over_31():
    pair, spread = tables.unit_pair_step(group_steps(kp31=31 * 51e3))
    assert pair == pytest.approx(51e3)
    assert spread == pytest.approx(0.0, abs=1e-12)

    # a kp 1 group 4 % low is within the limit: mean 49.6 kHz, 1.6 kHz off
    pair, spread = tables.unit_pair_step(group_steps(kp1=48e3))
    assert pair == pytest.approx(50e3)
    assert spread == pytest.approx(100 * 1.6 / 49.6)


@pytest.mark.parametrize("changed", [{"kp1": 40e3}, {"kp1": 100e3}, {"kp16": 16 * 40e3}, {"kp2": 50e3}])
def test_unit_pair_step_fails_when_a_group_is_unequal(changed):
    with pytest.raises(TableError, match="spread"):
        tables.unit_pair_step(group_steps(**changed))


@pytest.mark.parametrize("steps", [
    {kp: 50e3 * kp for kp in (1, 2, 4, 8, 31)},
    {kp: 50e3 * kp for kp in (1, 2, 4, 8, 16)},
    group_steps(kp31=float("nan")),
    group_steps(kp31=-31 * 50e3),
    group_steps(kp4=float("nan")),
    {kp: -50e3 * kp for kp in tables.KP_GROUPS + (tables.KP_CHECK,)},
])
def test_unit_pair_step_fails_on_missing_or_garbled_steps(steps):
    with pytest.raises(TableError):
        tables.unit_pair_step(steps)


# ------------------------------------------------------------------------------
# Divider delay
# ------------------------------------------------------------------------------

def clock(t, frequency, delay, level=1.2):
    return 0.5 * level * (1 + np.sin(2 * math.pi * frequency * (t - delay)))


def differential(t, frequency, delay):
    half = 0.2 * np.sin(2 * math.pi * frequency * (t - delay))
    return 0.9 + half, 0.9 - half


def chain(stage_delays, stop=9.5e-9):
    t = np.arange(0.0, stop, 0.5e-12)
    delays = np.cumsum(stage_delays)
    data = {"time": t}
    data["v(tank_p)"], data["v(tank_n)"] = differential(t, 8e9, 0.0)
    data["v(div4_p)"], data["v(div4_n)"] = differential(t, 4e9, delays[0])
    data["v(div2_p)"], data["v(div2_n)"] = differential(t, 2e9, delays[1])
    data["v(clk2g)"] = clock(t, 2e9, delays[2])
    data["v(clk1g)"] = clock(t, 1e9, delays[3])
    data["v(clk500)"] = clock(t, 500e6, delays[4])
    data["v(fb)"] = clock(t, 250e6, delays[5])
    return data


def test_feedback_delay_is_the_sum_of_the_stages():
    stages = [20e-12, 30e-12, 150e-12, 120e-12, 110e-12, 100e-12]
    assert tables.feedback_delays(chain(stages), 1.2) == pytest.approx(sum(stages), abs=0.05e-12)


def test_feedback_delay_needs_two_settled_edges():
    stages = [20e-12, 30e-12, 150e-12, 120e-12, 110e-12, 100e-12]
    with pytest.raises(Exception):
        tables.feedback_delays(chain(stages, stop=6e-9), 1.2)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def test_ac_states_alter_only_what_changes():
    states = {"first": tables.dco.point(8, 32), "second": tables.dco.point(9, 33)}
    text = tables.ac_text("fit", states, 1.2)
    first, second = text.split("* state second")
    assert "alter" not in first
    altered = [line for line in second.splitlines() if line.startswith("alter")]
    assert sorted(altered) == ["alter v_coarse0 dc = 1.2", "alter v_fine32 dc = 1.2"]


def test_source_levels_follow_the_codes():
    levels = tables.source_levels(tables.dco.point(5, 3, dither=1, kp=2, pd=1), 1.14)
    assert [levels[f"v_coarse{bit}"] for bit in range(4)] == [1.14, 0, 1.14, 0]
    assert levels["v_fine2"] == 1.14 and levels["v_fine3"] == 0
    assert (levels["v_kp1"], levels["v_kp0"], levels["v_pd_q"], levels["v_pd_qb"]) == (1.14, 0, 1.14, 0)
    assert levels["v_dither"] == 1.14



def test_supply_shift_rebuilds_a_grid_from_five_states():
    words = np.array(tables.FINE_POINTS)
    bands = np.arange(16)

    def shifted(coarse, word):
        # the other supply adds a fixed capacitance and shrinks each fine unit
        return tank(coarse, word) + 2e-15 - 0.02 * UNIT_F * (63 - np.asarray(word))

    base = tables.squared_period(lc_frequency(tank(bands[:, None], words[None, :])))
    resonance = {f"band{band}": lc_frequency(shifted(band, 32)) for band in tables.SUPPLY_BANDS}
    resonance.update({f"fine{word}": lc_frequency(shifted(8, word)) for word in (0, 63)})
    grid = tables.frequency_of(base + tables.supply_shift(resonance, base))
    expected = lc_frequency(shifted(bands[:, None], words[None, :]))
    assert np.allclose(grid, expected, rtol=1e-12, atol=0)
    assert not np.allclose(grid, tables.frequency_of(base), rtol=1e-4, atol=0)


def test_band_sums_rebuild_every_code_from_its_bits():
    resonance = {f"band{band}": lc_frequency(tank(band, 32)) for band in tables.BIT_BANDS}
    assert np.allclose(tables.band_sums(resonance), lc_frequency(tank(np.arange(16), 32)), rtol=1e-12, atol=0)


def test_additivity_error_finds_a_bank_that_does_not_sum():
    words = [word for word in tables.FINE_POINTS if word != 32]
    resonance = {f"band{band}": lc_frequency(tank(band, 32)) for band in tables.BIT_BANDS}
    resonance.update({f"fine{word}": lc_frequency(tank(8, word)) for word in words})
    resonance["band0_fine0"] = lc_frequency(tank(0, 0))
    resonance["band15_fine63"] = lc_frequency(tank(15, 63))
    assert tables.additivity_error({"resonance": resonance}) < 1.0
    resonance["band15"] = lc_frequency(tank(15, 32) + 0.5 * BAND_F)
    assert tables.additivity_error({"resonance": resonance}) > 1e6


def test_each_deck_kind_holds_the_states_its_assembly_reads():
    home = tables.grid_states("home")
    away = tables.grid_states("temperature")
    supply = tables.grid_states("supply")
    assert all(f"band{band}" in home for band in range(16)) and "kp1_pd1" in home and "dither" in home
    assert home["fine33"] == tables.dco.point(8, 33) and "fine33" not in away
    assert sorted(name for name in away if name.startswith("band") and "_" not in name) == sorted(
        f"band{band}" for band in tables.BIT_BANDS)
    assert "dither" not in away and not any(name.startswith("kp") for name in away)
    assert sorted(supply) == ["band0", "band15", "band8", "fine0", "fine63"]
    assert set(tables.anchor_points(True)) == {"tran_fine0", "tran_fine32", "tran_fine63", "tran_band0", "tran_band15"}
    assert set(tables.anchor_points(False)) == {"tran_fine0", "tran_fine63"}
