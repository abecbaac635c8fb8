# ==============================================================================
# test_loop_measure.py  Settling-run figures and logic codes
# ==============================================================================

import copy
import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest

from jasil_bench import spice
from jasil_bench import loop
from jasil_bench.measure import MeasureError

VDD = 1.2
PERIOD = 4e-9


def clock(edges, stop, step=1e-12, width=2e-9, ramp=20e-12):
    """Clock with straight 20 ps edges centred on the given times, sampled every step."""
    corners_t, corners_v = [0.0], [0.0]
    for edge in edges:
        corners_t += [edge - ramp / 2, edge + ramp / 2, edge + width - ramp / 2, edge + width + ramp / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
    t = np.arange(0.0, stop, step)
    return t, np.interp(t, corners_t + [stop], corners_v + [0.0])


# ------------------------------------------------------------------------------
# Phase-error record
# ------------------------------------------------------------------------------

def test_phase_record_sign_and_size():
    reference = 1e-9 + PERIOD * np.arange(12)
    late = np.linspace(5e-12, 1e-12, 12)
    t, ref = clock(reference, 50e-9)
    _, fb = clock(reference + late, 50e-9)
    edges, errors = loop.phase_record({"time": t, "v(ref)": ref, "v(fb)": fb}, VDD)
    assert errors[0] == pytest.approx(5e-12, abs=0.05e-12)
    assert np.allclose(errors, late[:errors.size], atol=0.05e-12)

    # the same record with fb and ref exchanged reads early
    _, errors = loop.phase_record({"time": t, "v(ref)": fb, "v(fb)": ref}, VDD)
    assert errors[0] == pytest.approx(-5e-12, abs=0.05e-12)


def test_phase_record_rejects_missing_feedback():
    reference = 1e-9 + PERIOD * np.arange(12)
    t, ref = clock(reference, 50e-9)
    _, fb = clock(reference[:4] + 3e-12, 50e-9)
    with pytest.raises(MeasureError):
        loop.phase_record({"time": t, "v(ref)": ref, "v(fb)": fb}, VDD)


def test_settling_figures_known_answer():
    errors = np.concatenate((np.linspace(5e-12, 0.0, 100), 1e-12 * np.tile([0.5, -1.5], 16)))
    initial, final_mean, residual = loop.settling_figures(errors)
    assert initial == pytest.approx(5e-12)
    assert final_mean == pytest.approx(-0.5e-12)
    assert residual == pytest.approx(2e-12)


def test_settling_figures_use_the_last_cycles_only():
    errors = np.zeros(64)
    errors[31] = 9e-12
    assert loop.settling_figures(errors)[2] == 0
    errors[32] = 9e-12
    assert loop.settling_figures(errors)[2] == pytest.approx(9e-12)


def test_settling_figures_reject_short_or_garbled_record():
    with pytest.raises(MeasureError):
        loop.settling_figures(np.zeros(32))
    errors = np.zeros(64)
    errors[-1] = math.nan
    with pytest.raises(MeasureError):
        loop.settling_figures(errors)


# ------------------------------------------------------------------------------
# Modulator contribution
# ------------------------------------------------------------------------------

def test_dither_phase_sign_and_size():
    t = np.linspace(0.0, 8e-9, 801)
    high = np.full_like(t, VDD)
    edges = np.array([0.0, 4e-9, 8e-9])

    # one unit of 8 MHz held high for 4 ns moves fb 4 ps early
    phase = loop.dither_phase(t, high, np.zeros_like(t), VDD, 8e6, edges)
    assert phase == pytest.approx([0.0, -4e-12, -8e-12])

    # a duty equal to the word given adds nothing
    half = np.where((t % 2e-9) < 1e-9, VDD, 0.0)
    phase = loop.dither_phase(t, half, np.full_like(t, 128.0), VDD, 8e6, edges)
    assert np.abs(phase).max() < 0.05e-12


def test_dither_phase_takes_the_step_of_each_sample():
    t = np.linspace(0.0, 8e-9, 801)
    high = np.full_like(t, VDD)
    edges = np.array([0.0, 4e-9, 8e-9])

    # 8 MHz for the first 4 ns, then 16 MHz
    steps = np.where(t < 4e-9, 8e6, 16e6)
    phase = loop.dither_phase(t, high, np.zeros_like(t), VDD, steps, edges)
    assert phase == pytest.approx([0.0, -4e-12, -12e-12], abs=0.05e-12)


def carry_parameters(**changes):
    values = dict(band=8, f_base=7.76e9, unit_hz=7.5e6, unit_curve_hz=20e3, dither_hz=8.6e6, pstep_hz=150e3,
                  delay_fb=4e-10, delay_500=3e-10, edge=25e-12, skew_fb_b=7e-12, edge_fb_b=20e-12, word=30,
                  fraction=1000, preset_error_hz=0.0)
    values.update(changes)
    return loop.fit.DcoParameters(**values)


def test_dither_ratio_and_carry_step_follow_the_count():
    parameters = carry_parameters()
    # unit at word 30 is 7.5 MHz + 20 kHz * 61
    assert loop.dither_ratio(parameters) == pytest.approx(8.6e6 / 8.72e6)
    assert loop.carry_step_hz(parameters, 30) == pytest.approx(8.6e6)
    assert loop.carry_step_hz(parameters, [29, 31]) == pytest.approx(
        [8.6e6 * 8.68 / 8.72, 8.6e6 * 8.76 / 8.72])
    with pytest.raises(spice.BenchError):
        loop.dither_ratio(carry_parameters(dither_hz=-1.0))
    with pytest.raises(spice.BenchError):
        loop.dither_ratio(carry_parameters(dither_hz=math.nan))


def test_dco_text_carries_the_ratio_and_no_dither_step():
    text = loop.dco_text(carry_parameters(), phase0=0.0)
    assert "dither_ratio=0.986238532" in text
    assert "dither_hz" not in text


def test_fine_counts_read_the_top_six_bits():
    data = {"time": np.array([0.0, 1e-9])}
    for bit in range(22):
        data[f"v(integral{bit})"] = np.array([VDD * (((33 << 16 | 0xFFFF) >> bit) & 1),
                                              VDD * (((34 << 16) >> bit) & 1)])
    assert loop.fine_counts(data, VDD).tolist() == [33, 34]


def test_without_drift_removes_the_slope_only():
    cycles = np.arange(200)
    sawtooth = 1e-12 * (cycles % 6) / 5
    start = np.where(cycles < 2, 0.0, 2e-12)
    for slope in (0.025e-12, -0.025e-12):
        levelled = loop.without_drift(start + sawtooth + slope * cycles)
        assert np.polyfit(cycles[8:], levelled[8:], 1)[0] == pytest.approx(0, abs=2e-16)
        assert levelled[1] - levelled[0] == pytest.approx(0.2e-12 - 0.0, abs=0.01e-12)
        assert np.ptp(levelled[8:]) == pytest.approx(1e-12, abs=0.05e-12)


@pytest.mark.parametrize("reader", [loop.without_drift, loop.modulator_offset])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_dither_readers_reject_short_or_garbled_records(reader, bad):
    with pytest.raises(MeasureError):
        reader(np.zeros(9))
    broken = np.zeros(100)
    broken[40] = bad
    with pytest.raises(MeasureError):
        reader(broken)


def test_modulator_offset_reads_a_fast_dither_as_positive():
    # 51 kHz fast moves fb 51e3 / 8e9 * 4 ns = 0.0255 ps earlier a cycle
    cycles = np.arange(200)
    sawtooth = 1e-12 * (cycles % 6) / 5
    start = np.where(cycles < 2, 0.0, 2e-12)
    for offset in (51e3, -16.3e3):
        dither = start + sawtooth - offset / 8e9 * PERIOD * cycles
        assert loop.modulator_offset(dither) == pytest.approx(offset, rel=0.01)


def test_fraction_word_reads_the_register_lsb_up():
    data = {"time": np.zeros(2)}
    for bit in range(8):
        data[f"v(xmod.b{bit})"] = np.array([VDD if bit in (0, 7) else 0.0, VDD if bit == 1 else 0.0])
    assert list(loop.fraction_word(data, VDD)) == [129, 2]


def test_write_record(tmp_path):
    path = tmp_path / "record.csv"
    loop.write_record(path, range(2), [1e-9, 5e-9], [5e-12, 4.9e-12], [0.0, -0.1e-12], [1, 0],
                      [2198289.0, 2198281.0])
    rows = list(csv.DictReader(path.open()))
    assert rows[1] == {"cycle": "1", "ref_ns": "5.000000", "error_ps": "4.90000", "dither_ps": "-0.10000",
                       "late": "0", "integral": "2198281"}


# ------------------------------------------------------------------------------
# Settling test
# ------------------------------------------------------------------------------

STEP = 8.0


def staircase(cycles, step=STEP, start=2_200_000.0):
    """Integral word that moves by one pair step every second cycle."""
    return start + step * (np.arange(cycles) // 2)


def test_early_share_known_answer():
    decisions = np.array([0] * 24 + [1] * 40)
    assert loop.early_share(decisions) == pytest.approx(0.375)
    assert loop.early_share(1 - decisions) == pytest.approx(0.625)


def test_early_share_reads_the_last_window_only():
    decisions = np.concatenate((np.ones(100, dtype=int), np.tile([0, 1], 32)))
    assert loop.early_share(decisions) == pytest.approx(0.5)
    decisions[-64] = 1
    assert loop.early_share(decisions) == pytest.approx(31 / 64)


def test_early_share_rejects_short_or_garbled_decisions():
    with pytest.raises(MeasureError):
        loop.early_share(np.zeros(63, dtype=int))
    with pytest.raises(MeasureError):
        loop.early_share(np.full(64, 2))


def test_integral_trend_of_a_staircase_in_either_direction():
    # one pair step every loop cycle reads sqrt(16) = 4 in both halves
    assert loop.integral_trend(staircase(65, -STEP)) == pytest.approx(4.0)
    assert loop.integral_trend(staircase(65, STEP)) == pytest.approx(4.0)


def test_integral_trend_of_a_still_or_swinging_word():
    assert loop.integral_trend(np.full(65, 2_200_000.0)) == 0
    swing = 2_200_000.0 + STEP * np.tile([0, 0, 1, 1], 17)[:65]
    assert loop.integral_trend(swing) <= 1 / math.sqrt(8)


def test_integral_trend_catches_a_turn_inside_the_window():
    # rising in the first half and falling in the second: no net change over 64 cycles
    words = np.concatenate((staircase(33, STEP), staircase(33, -STEP, start=2_200_128.0)[1:]))
    assert words[-1] == words[-65]
    assert loop.integral_trend(words) == pytest.approx(4.0)
    assert loop.integral_trend(words[::-1]) == pytest.approx(4.0)


def test_integral_trend_reads_the_larger_half():
    rng = np.random.default_rng(3)
    random_half = STEP * rng.choice([-1, 0, 0, 1], 32)
    trending_half = -STEP * np.tile([1, 0], 16)
    for steps in (np.concatenate((random_half, trending_half)), np.concatenate((trending_half, random_half))):
        words = 2_200_000.0 + np.concatenate(([0.0], np.cumsum(steps)))
        assert loop.integral_trend(words) == pytest.approx(4.0)


def test_integral_trend_uses_the_last_window_only():
    words = np.concatenate((staircase(200, -STEP), np.full(65, 2_000_000.0)))
    assert loop.integral_trend(words) == 0


def test_integral_trend_rejects_short_or_garbled_words():
    with pytest.raises(MeasureError):
        loop.integral_trend(np.zeros(64))
    words = np.zeros(65)
    words[10] = math.nan
    with pytest.raises(MeasureError):
        loop.integral_trend(words)


def test_settle_state_settled_record():
    decisions = np.tile([0, 1], 32)
    words = 2_200_000.0 + STEP * np.tile([0, 1], 33)[:65]
    share, trend, settled = loop.settle_state(decisions, words)
    assert share == pytest.approx(0.5)
    assert trend < 0.3
    assert settled


def test_settle_state_rejects_an_unwinding_record():
    # every decision early and the word falling by one step a loop cycle
    share, trend, settled = loop.settle_state(np.zeros(64, dtype=int), staircase(65, -STEP))
    assert share == 1 and trend == pytest.approx(4.0) and not settled


def test_settle_state_rejects_a_window_across_the_first_crossing():
    # late then early: the share looks balanced, the word has turned
    decisions = np.array([1] * 34 + [0] * 30)
    words = np.concatenate((staircase(35, STEP), staircase(31, -STEP, start=2_200_136.0)[1:]))
    share, trend, settled = loop.settle_state(decisions, words)
    assert 0.4 <= share <= 0.6 and trend > 3 and not settled


def test_settle_state_needs_both_tests():
    balanced = np.tile([0, 1], 32)
    assert not loop.settle_state(balanced, staircase(65, -STEP))[2]

    still = np.full(65, 2_200_000.0)
    for early, expected in ((25, False), (26, True), (38, True), (39, False)):
        decisions = np.array([0] * early + [1] * (64 - early))
        assert loop.settle_state(decisions, still)[2] is expected
        assert loop.settle_state(decisions[::-1], still)[2] is expected


def test_integral_words_read_bits_lsb_up():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    data = {"time": time}
    value = (37 << 16) | 0xC005
    for bit in range(loop.INTEGRAL_BITS):
        level = VDD * ((value >> bit) & 1)
        data[f"v(integral{bit})"] = np.array([0.0, 0.0, level, level])
    assert list(loop.integral_words(data, VDD, [0.5e-9, 2.5e-9])) == [0, value]


def test_integral_words_reject_a_missing_bit():
    data = {"time": np.zeros(2)}
    for bit in range(loop.INTEGRAL_BITS - 1):
        data[f"v(integral{bit})"] = np.zeros(2)
    with pytest.raises(KeyError):
        loop.integral_words(data, VDD, [0.0])


def test_early_cycles():
    decisions = np.array([1, 1, 1, 0, 1, 0, 1, 1])
    assert loop.early_cycles(decisions) == (3, 5)
    with pytest.raises(MeasureError):
        loop.early_cycles(np.ones(8, dtype=int))


def test_record_edges_start_at_the_release():
    edges = loop.record_edges(0.8e-9, 3)
    assert edges[0] >= loop.release_time() > edges[0] - PERIOD
    assert np.allclose(np.diff(edges), PERIOD)


# ------------------------------------------------------------------------------
# Logic codes
# ------------------------------------------------------------------------------

def test_override_levels_order():
    levels = loop.override_levels(band=9, word=37, fraction=0xA5C3, kp=3, ki_shift=14)
    assert len(levels) == len(loop.OVERRIDE_NAMES) == 41
    named = dict(zip(loop.OVERRIDE_NAMES, levels))
    assert named["ovr_frac_hold"] == 0
    assert [named[f"ovr_coarse{bit}"] for bit in range(3, -1, -1)] == [1, 0, 0, 1]
    assert [named[f"ovr_fine{bit}"] for bit in range(5, -1, -1)] == [1, 0, 0, 1, 0, 1]
    assert [named[f"gear_kp{bit}"] for bit in range(4, -1, -1)] == [0, 0, 0, 1, 1]
    assert [named[f"gear_ki_shift{bit}"] for bit in range(3, -1, -1)] == [1, 1, 1, 0]
    fraction = sum(named[f"ovr_frac{bit}"] << bit for bit in range(16))
    assert fraction == 0xA5C3


def test_override_levels_reject_out_of_range():
    with pytest.raises(spice.BenchError):
        loop.override_levels(band=16, word=37, fraction=0, kp=3, ki_shift=14)
    with pytest.raises(spice.BenchError):
        loop.override_levels(band=8, word=64, fraction=0, kp=3, ki_shift=14)
    with pytest.raises(spice.BenchError):
        loop.override_levels(band=8, word=32, fraction=1 << 16, kp=3, ki_shift=14)


def codes(band, kp):
    data = {"time": np.zeros(2)}
    for bit in range(4):
        data[f"v(coarse{bit})"] = np.array([0.0, VDD * ((band >> bit) & 1)])
    for bit in range(5):
        data[f"v(kp{bit})"] = np.array([0.0, VDD * ((kp >> bit) & 1)])
    return data


def test_check_codes():
    parameters = loop.fit.DcoParameters(
        band=9, f_base=7.8e9, unit_hz=7.5e6, unit_curve_hz=0.0, dither_hz=7.5e6, pstep_hz=150e3,
        delay_fb=4e-10, delay_500=3e-10, edge=25e-12, skew_fb_b=7e-12, edge_fb_b=20e-12, word=30,
        fraction=1000, preset_error_hz=0.0)
    loop.check_codes(codes(9, 3), parameters, VDD)
    with pytest.raises(spice.BenchError):
        loop.check_codes(codes(8, 3), parameters, VDD)
    with pytest.raises(spice.BenchError):
        loop.check_codes(codes(9, 6), parameters, VDD)


# ------------------------------------------------------------------------------
# Detector balance
# ------------------------------------------------------------------------------

def test_balance_point_known_answer_in_either_order():
    errors = np.linspace(20e-12, -30e-12, 101)
    decisions = (errors > -12.2e-12).astype(int)
    assert loop.balance_point(errors, decisions) == pytest.approx(-12.25e-12, abs=0.3e-12)
    assert loop.balance_point(errors[::-1], decisions[::-1]) == pytest.approx(-12.25e-12, abs=0.3e-12)


def test_balance_point_tolerates_a_metastable_band():
    errors = np.linspace(10e-12, -10e-12, 41)
    decisions = (errors > 2e-12).astype(int)
    decisions[np.abs(errors - 2e-12) < 0.6e-12] ^= 1
    assert loop.balance_point(errors, decisions) == pytest.approx(2e-12, abs=0.8e-12)


def test_balance_point_rejects_one_sided_or_garbled_sweep():
    errors = np.linspace(10e-12, -10e-12, 41)
    with pytest.raises(MeasureError):
        loop.balance_point(errors, np.ones(41, dtype=int))
    with pytest.raises(MeasureError):
        loop.balance_point(errors, np.full(41, 2))
    with pytest.raises(MeasureError):
        loop.balance_point(errors[:3], np.array([1, 0, 0]))


def test_balance_point_rejects_reversed_detector():
    errors = np.linspace(10e-12, -10e-12, 41)
    with pytest.raises(MeasureError):
        loop.balance_point(errors, (errors < 0).astype(int))


# ------------------------------------------------------------------------------
# Edge time
# ------------------------------------------------------------------------------

def test_rise_time_known_answer():
    reference = 1e-9 + PERIOD * np.arange(4)
    t, fb = clock(reference, 20e-9, step=0.5e-12, ramp=50e-12)
    assert loop.rise_time(t, fb, 0.1 * VDD, 0.9 * VDD) == pytest.approx(40e-12, abs=0.5e-12)


def test_rise_time_ignores_falling_edges_and_rejects_flat_input():
    corners_t = [0.0, 1e-9, 1.05e-9, 3e-9, 3.2e-9, 5e-9, 5.05e-9, 7e-9, 7.2e-9, 9e-9]
    corners_v = [0.0, 0.0, VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0, 0.0]
    t = np.arange(0.0, 9e-9, 0.5e-12)
    wave = np.interp(t, corners_t, corners_v)
    assert loop.rise_time(t, wave, 0.1 * VDD, 0.9 * VDD) == pytest.approx(40e-12, abs=0.5e-12)
    with pytest.raises(MeasureError):
        loop.rise_time(t, np.full_like(t, 0.5), 0.1 * VDD, 0.9 * VDD)


def test_fall_skew_in_either_direction():
    rises = 1e-9 + PERIOD * np.arange(5)
    t, fb = clock(rises, 22e-9, ramp=50e-12)
    for skew in (7e-12, -4e-12):
        _, fb_rising = clock(rises + skew, 22e-9, ramp=50e-12)
        found, fall = loop.fall_skew(t, fb, VDD - fb_rising, VDD)
        assert found == pytest.approx(skew, abs=0.1e-12)
        assert fall == pytest.approx(40e-12, abs=0.5e-12)


def test_fall_skew_rejects_a_missing_or_distant_fb_b():
    rises = 1e-9 + PERIOD * np.arange(5)
    t, fb = clock(rises, 22e-9)
    with pytest.raises(MeasureError):
        loop.fall_skew(t, fb, np.full_like(t, VDD), VDD)
    _, half_cycle = clock(rises + 2e-9, 22e-9)
    with pytest.raises(MeasureError):
        loop.fall_skew(t, fb, VDD - half_cycle, VDD)


def test_together_keeps_the_order_of_its_calls_and_their_errors():
    import time

    def slow(value):
        time.sleep(0.05)
        return value

    assert loop.together((slow, (1,)), (lambda value: value, (2,))) == [1, 2]

    def broken(value):
        raise MeasureError(f"run {value} failed")

    with pytest.raises(MeasureError, match="run 3"):
        loop.together((slow, (1,)), (broken, (3,)))


@pytest.mark.parametrize("centre, chosen, visited", [
    (7.976e9, 8, [8, 9]), (7.7e9, 14, [8, 9, 14]), (8.03e9, 7, [8, 7]),
])
def test_search_band_reads_only_the_bands_it_visits(monkeypatch, capsys, centre, chosen, visited):
    ran = []

    def point(levels, vdd, name, stop=loop.POINT_STOP):
        band = sum(levels[f"coarse{bit}"] << bit for bit in range(4))
        ran.append(band)
        return centre + 50e6 * (band - 8)

    monkeypatch.setattr(loop, "tran_point", point)
    band, measured = loop.search_band(VDD)
    assert band == chosen
    assert sorted(measured) == sorted(visited)
    printed = [int(line.split("_")[1][4:]) for line in capsys.readouterr().out.splitlines()]
    assert printed == visited
    assert set(ran) == {7, 8, 9} | set(visited)


class FakeDco:
    """Quadratic band 8 with a kp step, a dither step and word-dependent chain delay."""

    def __init__(self):
        self.proportional_words = []

    @staticmethod
    def word_of(levels):
        return sum(levels[f"fine{unit}"] for unit in range(64))

    def frequency(self, levels):
        band = sum(levels[f"coarse{bit}"] << bit for bit in range(4))
        kp = sum(levels[f"kp{bit}"] << bit for bit in range(5))
        word = self.word_of(levels)
        return (7.72e9 + 50e6 * (band - 8) + 7.62e6 * word + 12.1e3 * word * word
                + 8.45e6 * levels["dither"] + (levels["pd_q"] - 0.5) * kp * 52e3)

    def tran_point(self, levels, vdd, name, stop=loop.POINT_STOP):
        if name.startswith("fit_wide"):
            self.proportional_words.append(self.word_of(levels))
        return self.frequency(levels)

    def ac_point(self, levels, frequency, name):
        """Susceptance falls as the controls raise the frequency, 1 nS a MHz."""
        self.proportional_words.append(self.word_of(levels))
        kp = sum(levels[f"kp{bit}"] << bit for bit in range(5))
        word = self.word_of(levels)
        raised = 7.62e6 * word + 12.1e3 * word * word + 8.45e6 * levels["dither"]
        return levels["pd_q"] * kp * 52e3 * math.pi - 1e-15 * raised, -0.5

    def divider_delays(self, vdd, band, word):
        self.proportional_words.append(word)
        return 877e-12 + word * 1e-15, 584e-12, 81e-12, 10e-12, 49e-12


@pytest.fixture
def fake_dco(monkeypatch):
    dco = FakeDco()
    for name in ("tran_point", "ac_point", "divider_delays"):
        monkeypatch.setattr(loop, name, getattr(dco, name))
    return dco


def test_fit_corner_runs_the_proportional_points_once_where_the_guess_holds(fake_dco, capsys):
    parameters = loop.fit_corner(VDD)
    word = parameters.word
    assert sorted(fake_dco.proportional_words) == [word] * 8 + [word + 1]
    assert parameters.pstep_hz == pytest.approx(3 * 52e3, rel=1e-6)
    assert parameters.delay_fb == pytest.approx(877e-12 + word * 1e-15)
    assert parameters.dither_hz == pytest.approx(8.45e6)
    assert parameters.dither_ratio == pytest.approx(8.45e6 / (7.62e6 + 12.1e3 * (2 * word + 1)), rel=1e-9)
    assert loop.dither_ratio(parameters) == parameters.dither_ratio


def test_fit_corner_runs_them_again_where_the_preset_moves(fake_dco, monkeypatch, capsys):
    real = loop.fit.preset
    calls = []

    def moved(fine, dither_hz, target):
        chosen = real(fine, dither_hz, target)
        calls.append(chosen.word)
        return chosen if len(calls) == 1 else loop.fit.Preset(chosen.word + 1, chosen.fraction, chosen.error_hz)

    monkeypatch.setattr(loop.fit, "preset", moved)
    parameters = loop.fit_corner(VDD)
    guess = calls[0]
    assert parameters.word == guess + 1
    assert sorted(fake_dco.proportional_words) == [guess] * 8 + [guess + 1] * 9 + [guess + 2]
    assert parameters.delay_fb == pytest.approx(877e-12 + (guess + 1) * 1e-15)


def test_sweep_span():
    assert loop.sweep_span() == pytest.approx(75e-12)


def test_detector_balance_is_the_midpoint_of_both_sweeps(monkeypatch):
    switches = {True: -18.0e-12, False: -14.8e-12}
    monkeypatch.setattr(loop, "detector_switch",
                        lambda parameters, vdd, aligned, falling, pin_delay: switches[falling])
    balance, hysteresis = loop.detector_balance(None, VDD, 0.0)
    assert balance == pytest.approx(-16.4e-12)
    assert hysteresis == pytest.approx(3.2e-12)

    # a detector that switches earlier when rising reads a negative hysteresis
    switches = {True: -14.8e-12, False: -18.0e-12}
    balance, hysteresis = loop.detector_balance(None, VDD, 0.0)
    assert balance == pytest.approx(-16.4e-12)
    assert hysteresis == pytest.approx(-3.2e-12)


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

def ramp(crossing, cycles=200, step=5e-12):
    """Phase error falling straight from the step to zero at the crossing, then zero."""
    n = np.arange(cycles)
    return np.where(n < crossing, step * (1 - n / crossing), 0.0)


def test_record_needed_room_after_the_crossing():
    # the ramp crosses at 104 after the 9-cycle average; 1.2 * 104 = 124.8, plus 32
    assert loop.record_needed(ramp(100), np.zeros(200)) == 157
    assert loop.record_needed(-ramp(100), np.zeros(200)) == 157
    assert loop.record_needed(ramp(40), np.zeros(200)) == math.ceil(1.2 * 44) + 32


def test_record_needed_asks_more_of_a_record_still_falling():
    falling = np.linspace(5e-12, 1e-12, 150)
    assert loop.record_needed(falling, np.zeros(150)) > 150


def test_record_needed_removes_the_dither_but_keeps_its_drift():
    # a ramp that undershoots by 0.2 ps after cycle 100 crosses at 99 after the 9-cycle
    # average, so it needs 1.2 * 99 + 32 = 150.8 cycles; the quantisation of a dither that
    # also drifts is removed from the record, the drift not
    n = np.arange(200)
    record = ramp(100) - np.where((n >= 100) & (n < 140), 2e-13, 0.0)
    quantisation = 2e-13 * ((n % 7) / 6 - 0.5)
    drift = 1e-14 * n
    assert loop.record_needed(record, np.zeros(200)) == 151
    assert loop.record_needed(record + quantisation, quantisation + drift) == 151


@pytest.mark.parametrize("errors, dither", [
    (ramp(100), np.zeros(199)),
    (ramp(40, cycles=60), np.zeros(60)),
    (np.where(np.arange(200) == 7, np.nan, ramp(100)), np.zeros(200)),
])
def test_record_needed_rejects_garbled_records(errors, dither):
    with pytest.raises(MeasureError):
        loop.record_needed(errors, dither)


def test_step_agreement_of_equal_records():
    # the 9-cycle average moves the crossing of a straight ramp 4 cycles on
    result = loop.step_agreement(ramp(100), ramp(100))
    assert result.error_pct == 0
    assert result.run_crossing == result.model_crossing == 104
    assert result.step == pytest.approx(4.9e-12)
    assert result.run_slew == pytest.approx(4.9e-12 / 104)


def test_step_agreement_timing_in_either_order():
    # a model 20 % slow crosses 20 cycles late, while its rms is under 10 % of the step
    slow = loop.step_agreement(ramp(100), ramp(120))
    assert (slow.run_crossing, slow.model_crossing) == (104, 124)
    assert slow.rms / 4.9e-12 < 0.1
    assert slow.error_pct == pytest.approx(100 * 20 / 104)

    fast = loop.step_agreement(ramp(120), ramp(100))
    assert fast.error_pct == pytest.approx(100 * 20 / 124)


def test_step_agreement_shape_in_either_order():
    # a 1 ps bump over 80 of the slewing cycles leaves the crossing alone; averaged,
    # it is 1 ps for 72 cycles with eight steps of 1/9 ps at either end
    bumped = ramp(100)
    bumped[10:90] += 1e-12
    expected = 100 * math.sqrt((72 + 2 * sum((k / 9) ** 2 for k in range(1, 9))) / 104) / 4.9
    for run, model in ((ramp(100), bumped), (bumped, ramp(100))):
        result = loop.step_agreement(run, model)
        assert result.run_crossing == result.model_crossing == 104
        assert result.error_pct == pytest.approx(expected)


def test_step_agreement_averages_the_dither_left_over():
    # a 9-cycle sawtooth of 1 ps peak-to-peak on one record costs under 1 %
    rippled = ramp(100) + 1e-12 * (np.arange(200) % 9 - 4) / 8
    assert loop.step_agreement(ramp(100), rippled).error_pct < 1
    assert loop.step_agreement(rippled, ramp(100)).error_pct < 1


def test_step_agreement_takes_each_record_about_its_own_end():
    # a constant offset, such as the detector's, does not count
    result = loop.step_agreement(ramp(100) - 15e-12, ramp(100))
    assert result.error_pct == pytest.approx(0.0, abs=1e-9)
    assert result.step == pytest.approx(4.9e-12)


def test_step_agreement_of_an_early_step():
    result = loop.step_agreement(-ramp(100), -ramp(110))
    assert result.step == pytest.approx(-4.9e-12)
    assert result.error_pct == pytest.approx(100 * 10 / 104)


def test_step_agreement_rejects_garbled_records():
    with pytest.raises(MeasureError):
        loop.step_agreement(ramp(100)[:40], ramp(100))
    broken = ramp(100)
    broken[50] = math.nan
    with pytest.raises(MeasureError):
        loop.step_agreement(ramp(100), broken)
    with pytest.raises(MeasureError):
        loop.step_agreement(ramp(100), -ramp(100))
    with pytest.raises(MeasureError):
        loop.step_agreement(ramp(100), np.linspace(5e-12, 4e-12, 200))
    with pytest.raises(MeasureError):
        loop.step_agreement(np.zeros(200), ramp(100))


def test_decision_latency_known_answer_both_ways():
    reference = 1e-9 + PERIOD * np.arange(8)
    decisions = np.array([1, 1, 0, 0, 1, 0, 0, 0])
    t = np.arange(0.0, 34e-9, 1e-12)

    # the drive follows qb, so it falls 600 ps after a late decision and rises after an early one
    corners_t, corners_v = [0.0], [0.0]
    for edge, late, before in zip(reference[1:], decisions[1:], decisions[:-1]):
        if late != before:
            level = 0.0 if late else VDD
            corners_t += [edge + 590e-12, edge + 610e-12]
            corners_v += [VDD - level, level]
    drive = np.interp(t, corners_t + [34e-9], corners_v + [corners_v[-1]])
    for wave in (drive, VDD - drive):
        assert loop.decision_latency(t, wave, reference, decisions, VDD) == pytest.approx(600e-12, abs=1e-12)


def test_decision_latency_rejects_a_still_drive():
    reference = 1e-9 + PERIOD * np.arange(8)
    t = np.arange(0.0, 34e-9, 1e-12)
    with pytest.raises(MeasureError):
        loop.decision_latency(t, np.zeros_like(t), reference, np.array([1, 0] * 4), VDD)


def gear_case():
    return json.loads((Path(__file__).resolve().parent / "cases" / "gear_fit.json").read_text())


def test_model_step_starts_five_ps_late_of_its_settled_phase():
    gear_fit = gear_case()
    cleaned, record = loop.model_step(gear_fit, 64)
    first = record["phase_error_s"][0] - record["dither_s"][0] - record["settled_s"]
    assert first == pytest.approx(loop.INITIAL_ERROR, abs=1e-15)
    assert cleaned.size == 64
    # the loop pulls a late fb back towards the balance point
    assert cleaned[-8:].mean() < cleaned[:8].mean() - 1e-12


def test_model_step_starts_from_the_preset_word_as_the_deck_does():
    """Over its lead, as long as the deck's modulator runs before the record, the word
    moves at most one integral step a cycle from the preset; after a long lock it has
    wandered farther within the modulator's byte."""
    from jasil.model import gear

    gear_fit = gear_case()
    params = gear.final_gear_parameters(gear_fit, random_sources=False)
    preset = 32 + int(gear_fit["dco"]["fraction"]) / 65536
    step = 2.0 ** -params.ki_shift
    _, short = loop.model_step(gear_fit, 16)
    _, long = loop.model_step(gear_fit, 16, lead=4000)
    assert abs(short["word"][0] - preset) <= loop.RELEASE_LEAD * step + 1e-12
    assert abs(long["word"][0] - preset) > 2 * loop.RELEASE_LEAD * step


def test_model_step_follows_the_fitted_latency():
    gear_fit = gear_case()
    slow = copy.deepcopy(gear_fit)
    slow["detector"]["latency_s"] *= 2
    # all decisions are late up to the first crossing, so the latency shows after it
    quick, _ = loop.model_step(gear_fit, 400)
    late, _ = loop.model_step(slow, 400)
    assert np.max(np.abs(quick - late)) > 0.1e-12


@pytest.mark.parametrize("change", [
    lambda fit: fit.pop("detector"),
    lambda fit: fit["dco"].pop("fraction"),
    lambda fit: fit["dco"].update(unit_hz=math.nan),
    lambda fit: fit["logic"].update(fine_delay_s="none"),
])
def test_model_step_refuses_a_missing_or_garbled_fit(change):
    """Every group the noiseless step reads; the noise group is not read by it."""
    from jasil.model import gear

    gear_fit = gear_case()
    change(gear_fit)
    with pytest.raises(gear.GearError):
        loop.model_step(gear_fit, 64)


# ------------------------------------------------------------------------------
# Array retiming in the settling deck
# ------------------------------------------------------------------------------

def test_array_clock_delay_removes_the_deck_path():
    # 10.3 ps bridge, 1.3 ps inverter, 1 ps flop, half of 20.3 ps and 1 kohm into 2.8 fF
    assert loop.ARRAY_PATH == pytest.approx(25.55e-12, abs=0.01e-12)
    assert loop.array_clock_delay(0.4e-9) == pytest.approx(0.4e-9 - 25.55e-12, abs=0.01e-12)
    assert loop.array_clock_delay(1.2e-9) - loop.array_clock_delay(0.4e-9) == pytest.approx(0.8e-9)


@pytest.mark.parametrize("bad", [None, "late", float("nan"), 10e-12, -0.3e-9, 2.0e-9])
def test_array_clock_delay_rejects_a_missing_or_impossible_delay(bad):
    with pytest.raises(loop.LoopError):
        loop.array_clock_delay(bad)


def test_settling_deck_retimes_every_fine_bit(monkeypatch):
    parameters = loop.fit.DcoParameters(
        band=8, f_base=7.76e9, unit_hz=7.5e6, unit_curve_hz=0.0, dither_hz=7.5e6, pstep_hz=150e3,
        delay_fb=0.4e-9, delay_500=0.3e-9, edge=25e-12, skew_fb_b=7e-12, edge_fb_b=20e-12,
        word=32, fraction=0, preset_error_hz=0.0)
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    body = loop.settle_body(parameters, "logic.vvp", 1.2, 0.0, 0.4e-9, 100e-9, 0.6e-9)
    flops = [line for line in body.splitlines() if line.startswith("aarray_fine")]
    assert len(flops) == 64
    assert all(line.split()[2] == "d_array_clock" for line in flops)
    assert "aarray_fine0 d_fine0 d_array_clock NULL NULL d_array_fine0 NULL array_flop" in flops
    assert f"clk_delay={0.6e-9 - loop.ARRAY_PATH:.5g}" in body
    assert "+ d_array_fine63 d_array_fine62" in body
    with pytest.raises(loop.LoopError):
        loop.settle_body(parameters, "logic.vvp", 1.2, 0.0, 0.4e-9, 100e-9, None)


@pytest.mark.parametrize("word, neighbour", [(34, 35), (63, 62)])
def test_carry_ratio_takes_the_unit_beside_the_word(word, neighbour):
    """The neighbour's susceptance step is the unit above, or below at the top
    count; a ratio far from one is refused, whichever way it lies."""
    base = -1.0e-12
    assert loop.neighbour_word(word) == neighbour
    unit = -8.0e-15 if neighbour > word else 8.0e-15
    assert loop.carry_ratio(word, base, base - 7.6e-15, base + unit) == pytest.approx(0.95)
    assert loop.carry_ratio(word, base, base - 8.4e-15, base + unit) == pytest.approx(1.05)
    for dithered in (base - 16.1e-15, base - 3.9e-15, base + 8.0e-15):
        with pytest.raises(loop.LoopError):
            loop.carry_ratio(word, base, dithered, base + unit)
