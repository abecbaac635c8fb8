# ==============================================================================
# test_model_loop.py  Edge-by-edge core against the linearised loop
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from jasil.model import LoopParameters, linear
from jasil.model.analysis import corner_frequency, peaking_db
from jasil.model.core import simulate
from jasil.model.figures import (_reference_for, _word_for, band_search, deterministic_jitter,
                                 drift_case, final_gear, jitter_transfer, phase_step)

FIT = Path(__file__).resolve().parent / "cases" / "model_fit.json"
SWEEP_MHZ = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)


@pytest.fixture(scope="module")
def params():
    return LoopParameters.from_fit(FIT)


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def test_detector_gain_and_steps(params):
    assert linear.detector_gain(1e-12) == pytest.approx(0.7979e12, rel=1e-4)
    proportional, integral = linear.loop_steps(params)

    # kp 3 of 48 kHz pairs at 8 GHz: 0.036 ps a cycle; ki 2^-14 of the unit
    assert proportional == pytest.approx(0.5 * 3 * 48e3 / 8e9 * 4e-9, rel=1e-3)
    assert integral == pytest.approx(params.fine_unit_hz() * 2 ** -14 / 8e9 * 4e-9, rel=1e-3)
    with pytest.raises(ValueError):
        linear.detector_gain(0.0)


def test_closed_form_bandwidth_follows_jitter(params):
    narrow, _ = linear.transfer_figures(params, 1.0e-12)
    wide, _ = linear.transfer_figures(params, 0.5e-12)
    assert wide / narrow == pytest.approx(2.0, rel=0.15)
    assert linear.bandwidth_estimate_hz(params, 0.5e-12) == pytest.approx(
        2 * linear.bandwidth_estimate_hz(params, 1.0e-12))


def test_dither_quantisation_closed_form(params):
    # one 8.4 MHz unit for one 2 ns clock at 8 GHz
    assert linear.dither_tie_pp_s(8.4e6, 8e9, 500e6) == pytest.approx(2.1e-12)
    assert linear.dither_tie_rms_s(8.4e6, 8e9, 500e6) == pytest.approx(2.1e-12 / math.sqrt(12))
    low, high = linear.dither_phase_noise_dbc_hz([1e6, 200e6], 8.4e6, 8e9, 500e6)
    assert low > high


# ------------------------------------------------------------------------------
# Edge-by-edge against closed form
# ------------------------------------------------------------------------------

def test_jitter_transfer_matches_linear_loop(params):
    """Bandwidth within 20 % and peaking within 0.7 dB of the linearised loop
    at lock fraction 1/4, where the dither's time error is uniform."""
    gains = jitter_transfer(params, 0.25, seed=5, frequencies_mhz=SWEEP_MHZ, cycles=32768)
    frequencies = np.array(SWEEP_MHZ) * 1e6
    bandwidth = corner_frequency(frequencies, gains)
    expected_bandwidth, expected_peaking = linear.transfer_figures(params, linear.effective_jitter_s(params))
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.2)
    assert peaking_db(gains) == pytest.approx(expected_peaking, abs=0.7)


def test_dither_time_error_matches_first_order_shaping(params):
    word = 32.37
    run = simulate(params, 30000, word, reference_hz=_reference_for(params, word), noise=False)
    record = run.dither_s[2000:]
    clock = 2 * params.reference_hz
    assert np.ptp(record) == pytest.approx(linear.dither_tie_pp_s(params.dither_hz, params.target_hz, clock), rel=0.05)
    assert np.std(record) == pytest.approx(linear.dither_tie_rms_s(params.dither_hz, params.target_hz, clock), rel=0.1)


def test_noiseless_lock_sits_at_the_balance(params):
    word = 32.25
    run = simulate(params, 20000, word, reference_hz=_reference_for(params, word), noise=False)
    assert np.mean(run.phase_s[10000:]) == pytest.approx(params.detector_offset_s, abs=1e-12)
    assert np.mean(run.decision[10000:]) == pytest.approx(0.5, abs=0.05)
    assert np.mean(run.word[10000:]) == pytest.approx(word, abs=0.01)


def test_seed_fixes_the_random_sources(params):
    first = simulate(params, 3000, 32.25, seed=4)
    again = simulate(params, 3000, 32.25, seed=4)
    other = simulate(params, 3000, 32.25, seed=5)
    assert np.array_equal(first.fb_s, again.fb_s)
    assert not np.array_equal(first.fb_s, other.fb_s)


def test_whole_count_leaves_the_modulator_idle(params):
    """With the plain fraction feed a lock at a whole count keeps frac at 0, so
    only the proportional limit cycle is left in the output."""
    run = simulate(params, 40000, 32.0, reference_hz=_reference_for(params, 32.0), noise=False,
                   settle_cycles=10000)
    assert 31.99 < run.word_low <= run.word_high < 32.01
    assert np.count_nonzero(np.diff(np.floor(run.word[10000:])) != 0) <= 2
    assert run.tie_pp_s < 1e-12


# ------------------------------------------------------------------------------
# Phase step
# ------------------------------------------------------------------------------

def test_phase_step_slews_back_to_the_balance(params):
    result = phase_step(params, step_s=5e-12, cycles=600, fraction=0.25)
    phase = result["phase_error_s"]
    assert phase[0] == pytest.approx(params.detector_offset_s - 5e-12, abs=1.5e-12)
    assert np.all(result["decision"][:32] == 0)
    assert np.mean(phase[-64:]) == pytest.approx(params.detector_offset_s, abs=1e-12)
    assert np.mean(result["decision"][-64:]) == pytest.approx(0.5, abs=0.15)
    assert result["dither_s"][0] == pytest.approx(0.0, abs=0.3e-12)

    late = phase_step(params, step_s=-5e-12, cycles=100, fraction=0.25)
    assert np.all(late["decision"][:40] == 1)


def test_frequency_step_moves_the_word_by_its_size_and_sign(params):
    # a DCO 0.04 units fast at the step must settle 0.04 units lower, and slow the other way
    unit = params.fine_unit_hz()
    for units in (0.04, -0.02):
        result = phase_step(params, step_s=0.0, cycles=4000, fraction=0.25, step_hz=units * unit,
                            reset_modulator=False)
        words = result["word"]
        assert np.mean(words[-500:]) - np.mean(words[:4]) == pytest.approx(-units, abs=0.004)
        late_share = np.mean(result["decision"][:40])
        assert late_share < 0.2 if units > 0 else late_share > 0.8


def test_modulator_runs_through_a_step_unless_reset(params):
    kept = phase_step(params, step_s=5e-12, cycles=50, fraction=0.25, reset_modulator=False)
    reset = phase_step(params, step_s=5e-12, cycles=50, fraction=0.25)
    # the reset modulator holds its empty register for two cycles, the kept one does not
    assert np.all(reset["dither_s"][:2] == 0.0)
    assert np.abs(kept["dither_s"][:2]).max() > 0.2e-12
    assert np.all(kept["decision"][:20] == 0) and np.all(reset["decision"][:20] == 0)


# ------------------------------------------------------------------------------
# Band search and drift
# ------------------------------------------------------------------------------

def straight_loop(centre_hz):
    return LoopParameters.plain(250e6, 32, centre_hz, 8e6, 48e3, kp=3, ki_shift=14,
                                latency_cycles=0.15, detector_jitter_s=0.5e-12,
                                dco_dbc_hz_1mhz=-110, band_step_hz=51e6)


@pytest.mark.parametrize("centre_mhz, band", [(8000.0, 8), (8051.0, 7), (7898.0, 10)])
def test_band_search_finds_the_band_at_the_target(centre_mhz, band):
    for seed in range(1, 9):
        result = band_search(straight_loop(centre_mhz * 1e6), 27.0, seed=seed)
        assert result["coarse"] == band
        assert not result["band_error"]


def test_band_search_phase_picks_either_side_of_the_target():
    # target 20 MHz above band 8 and 31 MHz below band 9, less than a count apart
    low = band_search(straight_loop(7980e6), 27.0, phases=[0.0] * 5)
    high = band_search(straight_loop(7980e6), 27.0, phases=[0.999] * 5)
    assert (low["coarse"], low["count_error"]) == (9, 0)
    assert (high["coarse"], high["count_error"]) == (8, 0)
    assert not low["band_error"] and not high["band_error"]


def test_band_search_rounds_each_window_at_its_own_phase():
    # only the first window's phase moves, and band 8 then reads at the target
    first = band_search(straight_loop(7980e6), 27.0, phases=[0.999, 0.0, 0.0, 0.0, 0.0])
    assert (first["searched"], first["coarse"], first["count_error"]) == (7, 8, 0)
    drawn = band_search(straight_loop(7980e6), 27.0, seed=3)
    assert drawn == band_search(straight_loop(7980e6), 27.0, seed=3)
    assert len(set(drawn["phases"])) == drawn["windows"] == 4


def test_band_search_keeps_the_band_a_tie_rejected():
    # band 8 lies 50 MHz below the target and band 9 1 MHz above it, the case where
    # 256-cycle first windows dropped the top bit and judged band 8 alone
    for seed in range(1, 33):
        result = band_search(straight_loop(7950e6), 27.0, seed=seed)
        assert result["coarse"] == 9 and result["count_error"] in (0, 1)
        assert not result["band_error"]


def test_band_search_has_no_false_error_over_a_band_and_a_half():
    for eighths in range(-12, 13):
        for seed in range(1, 9):
            result = band_search(straight_loop(8000e6 + eighths / 8 * 51e6), 27.0, seed=seed)
            assert not result["band_error"], (eighths, seed)
            kept_hz = 8000e6 + eighths / 8 * 51e6 + (result["coarse"] - 8) * 51e6
            assert abs(kept_hz - 8000e6) <= 51e6 / 2 + 31.25e6, (eighths, seed)


@pytest.mark.parametrize("centre_mhz, band, windows", [(9200.0, 0, 5), (6800.0, 15, 4)])
def test_band_search_that_cannot_succeed_flags_an_error(centre_mhz, band, windows):
    result = band_search(straight_loop(centre_mhz * 1e6), 27.0)
    assert result["band_error"]
    assert (result["coarse"], result["windows"]) == (band, windows)


@pytest.mark.parametrize("phases", [[0.0] * 4, [0.0, 0.0, 1.0, 0.0, 0.0], [0.0, -0.1, 0.0, 0.0, 0.0]])
def test_band_search_refuses_bad_phases(phases):
    with pytest.raises(ValueError):
        band_search(straight_loop(8000e6), 27.0, phases=phases)


def test_drift_tracks_the_table(params):
    case = drift_case(params, -40.0, 125.0, 0.0, 1, rate_c_per_ms=100.0, noise=False)
    cold = params.fine_for(params.target_hz, case["coarse"], params.kp, temp_c=-40.0)
    hot = params.fine_for(params.target_hz, case["coarse"], params.kp, temp_c=125.0)
    assert hot > cold
    assert case["word_low"] == pytest.approx(cold, abs=0.05)
    assert case["word_high"] == pytest.approx(hot, abs=0.1)
    assert case["margin_pct"] == pytest.approx(min(cold, 64 - hot) / 64 * 100, abs=0.2)


def test_final_gear_reports_the_worst_case(params):
    result = final_gear(params, fractions=(0.25, -1 / 64), frequencies_mhz=SWEEP_MHZ,
                        draws=(1, 2), seeds=(1, 2))
    cases = result["cases"]
    assert [(case["draw"], case["seed"], case["fraction"]) for case in cases] == [
        (1, 1, 0.25), (1, 1, -1 / 64), (2, 2, 0.25), (2, 2, -1 / 64)]
    checks = (("dj_pp_ps", "dj", "dj_pp_ps", max),
              ("jtf_peaking_db", "jtf_peaking", "jtf_peaking_db", max),
              ("jtf_bw_low_mhz", "jtf_bw_low", "jtf_bw_mhz", min),
              ("jtf_bw_high_mhz", "jtf_bw_high", "jtf_bw_mhz", max))
    for figure, name, key, pick in checks:
        worst = pick(cases, key=lambda case: case[key])
        assert result[figure] == worst[key]
        assert (result[f"{name}_fraction"], result[f"{name}_draw"]) == (worst["fraction"], worst["draw"])
    assert len({case["dj_pp_ps"] for case in cases}) == 4
    assert 1.9 < result["dj_pp_ps"] < 4.0
    assert result["cpu_s"] > 0


# ------------------------------------------------------------------------------
# Skew of the fine word against the dither
# ------------------------------------------------------------------------------

SKEW_DITHER_DELAY_S = 0.2e-9


def ramped_phase_pp(fine_delay_s, dither_delay_s, ends_c=(-40.0, 125.0)):
    """Phase error span over a fast ramp across seven counts, random sources off."""
    params = LoopParameters.from_fit(FIT, fine_delay_s=fine_delay_s, dither_delay_s=dither_delay_s)
    start, stop = ends_c
    run = simulate(params, 420000, _word_for(params, 7, start, 0.0), coarse=7, noise=False,
                   temp_start_c=start, temp_rate_c_per_s=math.copysign(1e5, stop - start),
                   temp_stop_c=stop, settle_cycles=5000)
    assert run.word_high - run.word_low > 6
    return np.ptp(run.phase_s[5000:])


def test_phase_error_grows_with_the_skew_of_the_fine_word(params):
    """A carry whose count lands s after the modulator's bit leaves one unit of
    error for s, which widens the span by one to two times unit / f * s. A
    locked loop with the plain feed seldom carries, so a ramp makes the carries."""
    figures = {skew: ramped_phase_pp(SKEW_DITHER_DELAY_S + skew, SKEW_DITHER_DELAY_S)
               for skew in (0.0, 0.5e-9, 1.5e-9)}
    unit_s = params.dither_hz / params.target_hz
    for skew in (0.5e-9, 1.5e-9):
        growth = figures[skew] - figures[0.0]
        assert 0.9 * unit_s * skew < growth < 2 * unit_s * skew


def test_phase_error_grows_with_a_late_dither(params):
    """A modulator's bit that lands after the count keeps its old value on the
    unit it has just left or reached. Its error takes the ramp's own sign on one
    of the two directions, so the wider of the two spans is judged."""
    skew = 1.5e-9
    even = max(ramped_phase_pp(SKEW_DITHER_DELAY_S, SKEW_DITHER_DELAY_S, ends)
               for ends in ((-40.0, 125.0), (125.0, -40.0)))
    late = max(ramped_phase_pp(SKEW_DITHER_DELAY_S, SKEW_DITHER_DELAY_S + skew, ends)
               for ends in ((-40.0, 125.0), (125.0, -40.0)))
    assert late - even > 0.5 * params.dither_hz / params.target_hz * skew


# ------------------------------------------------------------------------------
# Figures of the test fit held
# ------------------------------------------------------------------------------

def test_test_fit_figures_are_held(params):
    """Figures of the test fit as the edge loop gave them with the exact carry
    and the plain fraction feed, so that later changes to the loop's code leave
    these figures as they are."""
    assert deterministic_jitter(params, 0.0) == pytest.approx(2.526239308887901e-13, rel=1e-6)
    assert deterministic_jitter(params, 0.25, cycles=16384, settle_cycles=8000) == pytest.approx(
        2.657358206636755e-12, rel=1e-6)
    gains = jitter_transfer(params, 0.25, seed=5, frequencies_mhz=(0.5, 2.0, 8.0), cycles=16384)
    assert gains == pytest.approx([0.6464895972652034, -3.5969545434283967, -12.912331074027986], abs=1e-6)

    step = phase_step(params, step_s=5e-12, cycles=300, fraction=0.25)
    assert np.sum(step["phase_error_s"]) == pytest.approx(-3.2820744796353905e-09, rel=1e-6)
    assert np.sum(step["decision"]) == 131
    assert step["word"][-1] == 32.25048828125

    case = drift_case(params, -40.0, 125.0, 0.0, 1, rate_c_per_ms=100.0, noise=False)
    assert (case["coarse"], case["word_low"], case["word_high"]) == pytest.approx(
        (7, 35.23028564453125, 42.36761474609375), abs=1e-6)

    # The draw takes its sigma here, so that a new units bench figure leaves it as it is
    case = drift_case(params.drawn(1, sigma=0.0166), -40.0, 125.0, 0.0, 1, rate_c_per_ms=100.0)
    assert (case["word_low"], case["word_high"], case["phase_error_ps"]) == pytest.approx(
        (35.20545959472656, 42.39906311035156, 3.351322735534281), abs=1e-6)
    assert case["loss_events"] == case["slip_events"] == 0


# ------------------------------------------------------------------------------
# Wrong sign and doubled step
# ------------------------------------------------------------------------------

def test_reversed_proportional_pair_loses_lock():
    reversed_pair = LoopParameters.from_fit(FIT, pstep_hz=-48e3)
    word = 32.25
    run = simulate(reversed_pair, 20000, word, reference_hz=_reference_for(reversed_pair, word),
                   noise=False)
    assert np.ptp(run.phase_s[10000:]) > 100e-12


def test_doubled_proportional_step_widens_the_bandwidth(params):
    doubled = LoopParameters.from_fit(FIT, pstep_hz=96e3)
    frequencies = np.array(SWEEP_MHZ) * 1e6
    single = corner_frequency(frequencies, jitter_transfer(params, 0.5, 5, SWEEP_MHZ, cycles=32768))
    double = corner_frequency(frequencies, jitter_transfer(doubled, 0.5, 5, SWEEP_MHZ, cycles=32768))
    assert double / single == pytest.approx(2.0, rel=0.2)


def test_command_line_prints_the_drift_figure(capsys):
    from jasil.model.figures import main

    main([str(FIT), "--figure", "drift_margin", "--rate", "1000"])
    lines = capsys.readouterr().out.splitlines()
    assert len([line for line in lines if " C to " in line]) == 16
    value = float(next(line for line in lines if line.startswith("drift_margin_pct = ")).split("=")[1])
    assert 0 < value < 50
