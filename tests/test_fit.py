# ==============================================================================
# test_fit.py  Behavioural DCO fit and phase-domain model checks
# ==============================================================================

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jasil_bench import fit, measure
from jasil_bench.fit import FitError

ROOT = Path(__file__).resolve().parents[1]


def parabola(base, unit, curve):
    return lambda n: base + unit * n + curve * n * n


# ------------------------------------------------------------------------------
# Fine word
# ------------------------------------------------------------------------------

def test_fit_fine_recovers_parabola():
    law = parabola(7.752e9, 8.02e6, -6e3)
    result = fit.fit_fine([63, 0, 32], [law(63), law(0), law(32)])
    assert result.f_base == pytest.approx(7.752e9, rel=1e-12)
    assert result.unit_hz == pytest.approx(8.02e6, rel=1e-6)
    assert result.unit_curve_hz == pytest.approx(-6e3, rel=1e-4)
    assert result.unit_at(31) == pytest.approx(law(32) - law(31), rel=1e-9)


def test_fit_fine_two_words_is_a_line():
    result = fit.fit_fine([40, 10], [8.1e9, 7.86e9])
    assert result.unit_hz == pytest.approx(8e6)
    assert result.unit_curve_hz == 0
    assert result.frequency(10) == pytest.approx(7.86e9)


def test_fit_fine_rejects_falling_frequency():
    with pytest.raises(FitError):
        fit.fit_fine([0, 32, 63], [8.2e9, 8.0e9, 7.8e9])


@pytest.mark.parametrize("words, frequencies", [
    ([32], [8e9]),
    ([32, 32], [8e9, 8.1e9]),
    ([0, 32], [7.8e9, math.nan]),
    ([0, 32, 63], [7.8e9, 8.0e9]),
    ([0, 32.5], [7.8e9, 8.0e9]),
    ([-1, 32], [7.8e9, 8.0e9]),
])
def test_fit_fine_rejects_bad_points(words, frequencies):
    with pytest.raises(FitError):
        fit.fit_fine(words, frequencies)


def test_fit_fine_rejects_step_that_turns_negative():
    law = parabola(7.8e9, 8e6, -2e5)
    with pytest.raises(FitError):
        fit.fit_fine([0, 10, 20], [law(0), law(10), law(20)])


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def test_choose_band_nearest_in_either_order():
    assert fit.choose_band({8: 7.985e9, 9: 8.03e9}, 8.0e9) == 8
    assert fit.choose_band({9: 8.03e9, 8: 7.985e9}, 8.0e9) == 8
    assert fit.choose_band({8: 7.95e9, 9: 8.01e9}, 8.0e9) == 9
    assert fit.choose_band({9: 8.01e9, 8: 7.95e9}, 8.0e9) == 9


def test_choose_band_rejects_garbled_input():
    with pytest.raises(FitError):
        fit.choose_band({}, 8e9)
    with pytest.raises(FitError):
        fit.choose_band({8: math.nan}, 8e9)
    with pytest.raises(FitError):
        fit.choose_band({16: 8e9}, 8e9)


def test_band_step_and_neighbour():
    assert fit.band_step({7: 7.95e9, 8: 8.0e9, 9: 8.05e9}) == pytest.approx(50e6)
    assert fit.next_band(8, 7.9e9, 8e9) == 9
    assert fit.next_band(8, 8.1e9, 8e9) == 7
    with pytest.raises(FitError):
        fit.band_step({8: 8.0e9, 9: 7.95e9})
    with pytest.raises(FitError):
        fit.next_band(15, 7.9e9, 8e9)


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------

def test_preset_known_answer():
    fine = fit.FineFit(7.752e9, 8.02e6, -6e3)
    chosen = fit.preset(fine, 7.9e6, 8.0e9)
    assert chosen.word == 31
    share = (8.0e9 - fine.frequency(31)) / 7.9e6
    assert chosen.fraction == round(share * 65536)
    assert abs(chosen.error_hz) < 7.9e6 / 65536
    assert fine.frequency(chosen.word) <= 8.0e9 < fine.frequency(chosen.word + 1)


def test_preset_uses_the_dither_step_for_the_fraction():
    fine = fit.FineFit(7.76e9, 7.5e6, 0.0)
    narrow = fit.preset(fine, 7.5e6, 8.0e9 + 3.0e6)
    wide = fit.preset(fine, 15e6, 8.0e9 + 3.0e6)
    assert narrow.word == wide.word == 32
    assert narrow.fraction == pytest.approx(2 * wide.fraction, abs=1)


def test_preset_rejects_target_outside_the_band():
    fine = fit.FineFit(7.76e9, 7.5e6, 0.0)
    with pytest.raises(FitError):
        fit.preset(fine, 7.5e6, 7.7e9)
    with pytest.raises(FitError):
        fit.preset(fine, 7.5e6, 8.3e9)
    with pytest.raises(FitError):
        fit.preset(fine, -7.5e6, 8.0e9)


def test_preset_rejects_dither_that_cannot_bridge_a_unit():
    fine = fit.FineFit(7.76e9, 7.5e6, 0.0)
    with pytest.raises(FitError):
        fit.preset(fine, 2e6, 8.0e9 + 5e6)


# ------------------------------------------------------------------------------
# Integration correction
# ------------------------------------------------------------------------------

def test_trap_corrected_inverts_the_phase_lag():
    true = 8.0e9
    step = 1.0 / (true * 50)
    simulated = math.atan(math.pi * true * step) / (math.pi * step)
    assert simulated < true * (1 - 1e-3)
    assert fit.trap_corrected(simulated, step) == pytest.approx(true, rel=1e-12)
    with pytest.raises(FitError):
        fit.trap_corrected(8e9, 1.0 / 8e9)


# ------------------------------------------------------------------------------
# Divider delays
# ------------------------------------------------------------------------------

def test_stage_delay_known_answer():
    clock = 1e-9 + 125e-12 * np.arange(40)
    divided = clock[::2] + 37e-12
    assert fit.stage_delay(clock, divided) == pytest.approx(37e-12)


def test_chain_delay_adds_stages():
    tank = 125e-12 * np.arange(200)
    first = tank[::2] + 40e-12
    second = first[::2] + 55e-12
    assert fit.chain_delay([tank, first, second]) == pytest.approx(95e-12)


def test_stage_delay_rejects_swapped_or_empty_edges():
    clock = 1e-9 + 125e-12 * np.arange(40)
    with pytest.raises(FitError):
        fit.stage_delay(clock, clock[:1] - 1e-9)
    with pytest.raises(FitError):
        fit.stage_delay([], clock)
    with pytest.raises(FitError):
        fit.stage_delay(clock[::-1], clock)


# ------------------------------------------------------------------------------
# Phase-domain DCO
# ------------------------------------------------------------------------------

F_BASE = 7.76e9
UNIT_HZ = 7.5e6
UNIT_CURVE_HZ = 50e3
DITHER_RATIO = 0.9
PSTEP_HZ = 150e3
F_NOMINAL = 8e9
DELAY_FB = 2e-9
DELAY_500 = 1.9e-9
PHASE0 = 0.04


@pytest.fixture(scope="module")
def dco_wave(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder = tmp_path_factory.mktemp("loop_dco")
    deck = (ROOT / "bench" / "loop_dco.sp").read_text()
    deck = deck.replace("../spice/", f"{ROOT}/spice/")
    (folder / "loop_dco.sp").write_text(deck)

    # the kit's start-up file loads the device models and finds the libraries
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "loop_dco.sp"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return measure.read_wrdata(folder / "loop_dco.txt", ["v(fb)", "v(fb_b)", "v(clk500)", "v(xdco.x)"])


def window_frequency(edges, start, stop):
    """Least-squares frequency of the edges inside a window."""
    inside = edges[(edges > start) & (edges < stop)]
    slope = np.polyfit(np.arange(inside.size), inside, 1)[0]
    return 1.0 / slope


def test_dco_phase_divides_by_32(dco_wave):
    edges = measure.crossings(dco_wave["time"], dco_wave["v(fb)"], 0.6, "rise")
    expected = (F_BASE + 40 * UNIT_HZ + 1600 * UNIT_CURVE_HZ - PSTEP_HZ / 2) / 32
    assert window_frequency(edges, 20e-9, 390e-9) / expected - 1 == pytest.approx(0, abs=1e-6)


def test_dco_phase_fine_unit_and_proportional_step(dco_wave):
    edges = measure.crossings(dco_wave["time"], dco_wave["v(fb)"], 0.6, "rise")
    early = window_frequency(edges, 20e-9, 390e-9)
    late = window_frequency(edges, 420e-9, 790e-9)
    raised = window_frequency(edges, 820e-9, 1190e-9)
    assert 32 * (late - early) == pytest.approx(PSTEP_HZ, rel=0.03)
    assert 32 * (raised - late) == pytest.approx(UNIT_HZ + 81 * UNIT_CURVE_HZ, rel=0.002)


def test_dco_phase_carry_follows_the_unit_above_the_count(dco_wave):
    """Count 41, so the modulator's bit adds the ratio times unit 41's own step.
    Unit 40's step would read 0.9 % low, and the ratio times unit_hz 42 % low."""
    edges = measure.crossings(dco_wave["time"], dco_wave["v(fb)"], 0.6, "rise")
    raised = window_frequency(edges, 820e-9, 1190e-9)
    dithered = window_frequency(edges, 1220e-9, 1590e-9)
    assert 32 * (dithered - raised) == pytest.approx(DITHER_RATIO * (UNIT_HZ + 83 * UNIT_CURVE_HZ), rel=0.002)


def test_dco_phase_edge_placement(dco_wave):
    time = dco_wave["time"]
    rises = measure.crossings(time, dco_wave["v(fb)"], 0.6, "rise")[1:]

    # fb rises one output-stage delay after the phase of one chain delay earlier
    # crosses a whole reference cycle; x at the edge itself would be 15 ps off
    excess = np.interp(rises - DELAY_FB, time, dco_wave["v(xdco.x)"])
    cycle = np.round((F_NOMINAL * (rises - DELAY_FB) + excess + PHASE0) / 32)
    crossing = DELAY_FB + (32 * cycle - excess - PHASE0) / F_NOMINAL
    lag = rises - crossing
    assert 8e-12 < np.median(lag) < 14e-12
    assert np.ptp(lag[5:]) < 0.5e-12

    # fb_b falls 7 ps after fb rises, with its own faster edge
    falls_b = measure.crossings(time, dco_wave["v(fb_b)"], 0.6, "fall")
    falls_b = falls_b[np.searchsorted(falls_b, rises[0] - 1e-9):]
    assert np.median(falls_b[:50] - rises[:50]) == pytest.approx(7e-12, abs=1.5e-12)

    clock = measure.crossings(time, dco_wave["v(clk500)"], 0.6, "rise")
    lead = rises[5:50] - clock[np.searchsorted(clock, rises[5:50]) - 1]
    assert np.median(lead) == pytest.approx(DELAY_FB - DELAY_500, abs=2e-12)
