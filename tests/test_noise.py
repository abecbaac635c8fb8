# ==============================================================================
# test_noise.py  Random-jitter estimate computations
# ==============================================================================

import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from jasil_bench import noise
from jasil_bench.noise import NoiseError

PERIOD = 125e-12
Q_MAX = 4e-13


# ------------------------------------------------------------------------------
# Synthetic kicks
# ------------------------------------------------------------------------------

def gamma(phase):
    return 0.9 * np.cos(phase - 0.3) + 0.15 * np.cos(2 * phase) + 0.05


def kicked_crossings(charges, drift=2e-25):
    """Crossings of a tank whose phase steps by gamma(phase) q / q_max at each kick."""
    starts = noise.kick_times(0.6e-9, PERIOD, count=len(charges))
    kicks = starts + 1.5 * noise.KICK_EDGE_S
    times, rising, lag = [], [], 0.0
    count = int((kicks[-1] + 3 * PERIOD) / (PERIOD / 2))
    for n in range(count):
        ideal = n * PERIOD / 2 + 0.2 * PERIOD
        done = kicks[kicks < ideal]
        lag = sum(-gamma(2 * math.pi * ((kick - 0.2 * PERIOD) / PERIOD % 1.0)) * charge / Q_MAX * PERIOD / (2 * math.pi)
                  for kick, charge in zip(done, charges))
        times.append(ideal + lag + drift * n ** 2)
        rising.append(n % 2 == 0)
    return np.array(times), np.array(rising), kicks


def test_isf_known_answer():
    charges = noise.kick_charges(24, 8e-15)
    times, rising, kicks = kicked_crossings(charges)
    shifts, phases, periods = noise.kick_shifts(times, rising, kicks, 0.5 * PERIOD)
    coefficients = noise.sensitivity(shifts, phases, periods, charges) * Q_MAX
    check = np.linspace(0, 2 * math.pi, 50)
    assert noise.fourier_eval(coefficients, check) == pytest.approx(gamma(check), abs=0.01)
    assert np.degrees(phases[0]) == pytest.approx(np.degrees(2 * math.pi * ((kicks[0] - 0.2 * PERIOD) / PERIOD % 1)), abs=0.5)


def test_isf_doubled_charge_halves_the_answer():
    charges = noise.kick_charges(24, 8e-15)
    times, rising, kicks = kicked_crossings(charges)
    shifts, phases, periods = noise.kick_shifts(times, rising, kicks, 0.5 * PERIOD)
    coefficients = noise.sensitivity(shifts, phases, periods, 2 * charges) * Q_MAX
    assert coefficients[1] == pytest.approx(0.5 * 0.9 * math.cos(0.3), rel=0.02)


def test_isf_swapped_charge_sign_flips_the_answer():
    charges = noise.kick_charges(24, 8e-15)
    times, rising, kicks = kicked_crossings(charges)
    shifts, phases, periods = noise.kick_shifts(times, rising, kicks, 0.5 * PERIOD)
    coefficients = noise.sensitivity(shifts, phases, periods, -charges) * Q_MAX
    assert noise.fourier_eval(coefficients, [0.3])[0] == pytest.approx(-gamma(np.array([0.3]))[0], abs=0.01)


def test_kick_without_crossings_raises():
    charges = noise.kick_charges(4, 8e-15)
    times, rising, kicks = kicked_crossings(charges)
    with pytest.raises(NoiseError):
        noise.kick_shifts(times[:10], rising[:10], kicks, 0.5 * PERIOD)


def test_kick_source_carries_the_charge():
    starts = noise.kick_times(1e-9, PERIOD, count=3)
    fields = np.array(noise.kick_source(starts, 8e-15).split(), dtype=float).reshape(-1, 2)
    t, current = fields[:, 0], fields[:, 1]
    first = t < starts[1]
    assert np.trapezoid(current[first], t[first]) == pytest.approx(8e-15, rel=1e-6)
    assert np.trapezoid(current, t) == pytest.approx(8e-15, rel=1e-6)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_floor_closed_form():
    expected = math.sqrt(2 * 1e-15 * 124e6) / (2 * math.pi * 250e6)
    assert expected == pytest.approx(0.3170e-12, rel=1e-3)
    f = np.geomspace(1e5, 1e9, 17)
    assert noise.integrated_jitter(f, np.full(f.shape, -150.0), 250e6) == pytest.approx(expected, rel=1e-9)


def test_falling_curve_closed_form():
    f = np.geomspace(1e5, 1e9, 9)
    level = -100 - 20 * np.log10(f / 1e6)
    expected = math.sqrt(2 * 1e-10 * 1e12 * (1 / 1e6 - 1 / 125e6)) / (2 * math.pi * 8e9)
    assert noise.integrated_jitter(f, level, 8e9) == pytest.approx(expected, rel=1e-9)
    assert noise.integrated_jitter(f, level + 6.0206, 8e9) == pytest.approx(2 * expected, rel=1e-4)


def test_band_outside_curve_raises():
    f = np.geomspace(2e6, 1e9, 9)
    with pytest.raises(NoiseError):
        noise.integrated_jitter(f, np.full(f.shape, -150.0), 250e6)


def test_swapped_frequencies_raise():
    f = np.geomspace(1e5, 1e9, 9)[::-1]
    with pytest.raises(NoiseError):
        noise.integrated_jitter(f, np.full(f.shape, -150.0), 250e6)


def test_edge_density_holds_the_variance_to_nyquist():
    offsets = np.linspace(0, 125e6, 1001)
    density = np.full(offsets.shape, noise.edge_jitter_density(0.2e-12, 250e6))
    assert noise.band_rms(offsets, density) == pytest.approx(0.2e-12, rel=1e-9)


# ------------------------------------------------------------------------------
# Cyclostationary combination
# ------------------------------------------------------------------------------

def test_white_phase_noise_known_answer():
    phases = 2 * math.pi * np.arange(24) / 24
    g = np.zeros(13)
    g[1] = 1e12
    level, _ = noise.dco_phase_noise(g, phases, np.full(24, 4e-22), [], [1e6])
    expected = 10 * math.log10(0.5 * 1e24 * 4e-22 / (2 * (2 * math.pi * 1e6) ** 2))
    assert level[0] == pytest.approx(expected, abs=1e-6)


def test_white_noise_at_the_null_of_the_isf_is_harmless():
    phases = 2 * math.pi * np.arange(24) / 24
    g = np.zeros(13)
    g[1] = 1e12
    at_crossing = np.where(np.abs(np.cos(phases)) > 0.99, 1e-21, 1e-30)
    at_peak = np.where(np.abs(np.sin(phases)) > 0.99, 1e-21, 1e-30)
    assert noise.dco_phase_noise(g, phases, at_crossing, [], [1e6])[0][0] > \
        noise.dco_phase_noise(g, phases, at_peak, [], [1e6])[0][0] + 40


def test_flicker_of_a_switched_source_cancels():
    phases = 2 * math.pi * np.arange(24) / 24
    g = np.zeros(13)
    g[1] = 1e12
    white = np.full(24, 1e-22)
    switched = 1e-9 * np.sign(np.sin(phases) + 1e-12)
    steady = np.full(24, 1e-9)
    one_sided = 1e-9 * (np.cos(phases) > 0)
    assert noise.dco_phase_noise(g, phases, white, [switched], [1e4])[1] < 1e-6
    assert noise.dco_phase_noise(g, phases, white, [steady], [1e4])[1] < 1e-6
    corner = noise.dco_phase_noise(g, phases, white, [one_sided], [1e4])[1]
    expected = np.mean(np.cos(phases) * one_sided) ** 2 * 1e24 / (0.5 * 1e24 * 1e-22)
    assert corner == pytest.approx(expected, rel=1e-9)


def test_signed_amplitude_both_orders():
    assert noise.signed_amplitude([0.09], [0.64], [0.04])[0] == pytest.approx(0.3)
    assert noise.signed_amplitude([0.09], [0.04], [0.64])[0] == pytest.approx(-0.3)
    assert noise.signed_amplitude([0.25], [1.0], [0.0])[0] == pytest.approx(0.5)
    assert noise.signed_amplitude([0.25], [0.0], [1.0])[0] == pytest.approx(-0.5)
    assert noise.signed_amplitude([0.25], [0.25], [0.25])[0] == pytest.approx(0.5)


def test_signed_amplitude_of_a_one_sided_device_keeps_its_sign():
    amplitude = noise.signed_amplitude([0.25 + 1e-9, 0.25 - 1e-9, 0.01], [1e-12, 1e-12, 1e-14], [1.0, 1.0, 0.04])
    assert amplitude == pytest.approx([-0.5, -0.5, -0.1], rel=1e-6)


def test_signed_amplitude_of_a_steered_source_changes_sign():
    share = np.array([0.9, 0.7, 0.5, 0.3, 0.1])
    positive, negative = share ** 2, (1 - share) ** 2
    differential = ((2 * share - 1) / 2) ** 2
    amplitude = noise.signed_amplitude(differential, positive, negative)
    assert amplitude == pytest.approx((2 * share - 1) / 2, abs=1e-12)
    with pytest.raises(NoiseError):
        noise.signed_amplitude(differential[:4], positive, negative)


# ------------------------------------------------------------------------------
# Noise output
# ------------------------------------------------------------------------------

RAW = """Title: case
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_m1\tvoltage-density
\t2\tonoise_m1_flicker\tvoltage-density
\t3\tonoise_m1_thermal\tvoltage-density
\t4\tonoise_r_load\tvoltage-density
\t5\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e3
\t5.0e-12
\t4.0e-12
\t3.0e-12
\t0.0
\t5.0e-12
 1\t1.0e9
\t3.0e-12
\t0.0
\t3.0e-12
\t0.0
\t3.0e-12
"""


def test_raw_known_answer(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW)
    spectra = noise.device_spectra(noise.read_raw(path))
    assert set(spectra["devices"]) == {"m1", "r_load"}
    assert spectra["devices"]["m1"]["flicker"] == pytest.approx([16e-24, 0.0])
    assert spectra["total"] == pytest.approx([25e-24, 9e-24])
    assert noise.at_frequency(spectra["frequency"], spectra["total"], 1e9) == pytest.approx(9e-24)


def test_missing_noise_output_raises(tmp_path):
    with pytest.raises(NoiseError):
        noise.read_raw(tmp_path / "absent.raw")


def test_truncated_noise_output_raises(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW[:-20])
    with pytest.raises(NoiseError):
        noise.read_raw(path)


def test_garbled_noise_output_raises(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW.replace("3.0e-12\n\t0.0\n\t3.0e-12", "3.0e-12\n\tnan\n\t3.0e-12"))
    with pytest.raises(NoiseError):
        noise.read_raw(path)
    path.write_text(RAW.replace("No. Points: 2", "No. Points: x"))
    with pytest.raises(NoiseError):
        noise.read_raw(path)


def test_noise_output_without_total_raises(tmp_path):
    path = tmp_path / "case.raw"
    path.write_text(RAW.replace("onoise_spectrum", "onoise_other"))
    with pytest.raises(NoiseError):
        noise.device_spectra(noise.read_raw(path))


def test_frequency_outside_sweep_raises():
    with pytest.raises(NoiseError):
        noise.at_frequency([1e3, 1e9], [1.0, 1.0], 8e9)


# ------------------------------------------------------------------------------
# Edge noise
# ------------------------------------------------------------------------------

def test_transition_jitter_known_answer():
    sigma = noise.transition_jitter(1e-23, 30e-12, 1e-4)
    assert sigma == pytest.approx(math.sqrt(1e-23 * 30e-12 / 2) / 1e-4)
    assert noise.transition_jitter(1e-23, 30e-12, -2e-4) == pytest.approx(sigma / 2)
    with pytest.raises(NoiseError):
        noise.transition_jitter(1e-23, 30e-12, 0.0)


def test_sampler_jitter_known_answer():
    sigma = noise.sampler_jitter(1e-23, 100e-12, 4e-4, 25e9)
    assert sigma == pytest.approx(math.sqrt(1e-23 / 200e-12) / 4e-4 / 25e9)
    assert noise.sampler_jitter(1e-23, 100e-12, 8e-4, 25e9) == pytest.approx(sigma / 2)


def test_trace_walks_back_and_forward():
    t = np.linspace(0, 10e-9, 10001)
    first = np.where(t > 2e-9, 1.0, 0.0)
    second = np.where(t > 2.1e-9, 1.0, 0.0) * np.where(t < 6e-9, 1.0, 0.0)
    third = np.where(t > 2.3e-9, 1.0, 0.0)
    back = noise.trace_instants(t, [third, second, first], [0.5] * 3, 5e-9)
    assert np.array(back) == pytest.approx([2.3e-9, 2.1e-9, 2.0e-9], abs=2e-12)
    forward = noise.follow_instants(t, [second, third], [0.5, 0.5], 2.0e-9)
    assert np.array(forward) == pytest.approx([2.1e-9, 2.3e-9], abs=2e-12)
    with pytest.raises(NoiseError):
        noise.trace_instants(t, [first], [0.5], 1e-9)


def test_subckt_nets():
    text = """
.subckt cell a b vdd vss
xn1 mid a vss vss sg13_lv_nmos w=1u l=0.13u $ note
xc1 mid
+ vss cap_cmim w=2u l=2u
c1 b mid 1f
.ends cell
"""
    ports, inner = noise.subckt_nets(text, "cell")
    assert ports == ["a", "b", "vdd", "vss"]
    assert inner == ["mid"]
    with pytest.raises(NoiseError):
        noise.subckt_nets(text, "other")


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

NOISE_VALUES = {"dco_dbc_hz_1mhz": -108.0, "detector_jitter_s": 0.2e-12, "divider_jitter_s": 0.3e-12,
                "reference_floor_dbc_hz": -150.0, "estimate": True}


def test_plan_loop_carries_the_noise_values():
    params = noise.loop_parameters(NOISE_VALUES)
    assert params.kp == 3 and params.ki_shift == 14
    assert params.divider_jitter_s == 0.3e-12 and params.detector_jitter_s == 0.2e-12
    assert params.dco_dbc_hz_1mhz == -108.0
    assert params.fine_unit_hz() == pytest.approx(7.5e6, rel=1e-6)


def test_missing_fit_file_raises(tmp_path):
    with pytest.raises(NoiseError):
        noise.loop_parameters(NOISE_VALUES, tmp_path / "absent.json")
    with pytest.raises(NoiseError):
        noise.loop_parameters(NOISE_VALUES, {"reference_hz": 250e6, "division": 32})


def test_loop_jitter_filters_edges_and_passes_the_dco_above_the_bandwidth():
    params = noise.loop_parameters(dict(NOISE_VALUES, reference_floor_dbc_hz=-250.0))
    f = np.geomspace(1e3, 1e9, 61)
    quiet = (f, np.full(f.shape, -250.0))
    parts, total, sigma = noise.loop_jitter(params, quiet, {"dividers": 0.3e-12})
    assert parts["dividers"] < 0.3e-12 * math.sqrt(10e6 / 125e6)
    assert total == pytest.approx(parts["dividers"], rel=1e-3)
    doubled, _, _ = noise.loop_jitter(params, quiet, {"dividers": 0.6e-12})
    assert doubled["dividers"] == pytest.approx(2 * parts["dividers"], rel=1e-9)

    dco_only = (f, -100 - 20 * np.log10(f / 1e6))
    parts, _, wide = noise.loop_jitter(params, dco_only, {})
    free = noise.integrated_jitter(f, dco_only[1], 8e9)
    assert 0.5 * free < parts["dco"] < free
    assert wide > sigma


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

def test_plot_writes_a_png(tmp_path):
    import struct
    import zlib

    f = np.geomspace(1e3, 1e9, 61)
    params = noise.loop_parameters(NOISE_VALUES)
    result = {"detector_sigma_ps": 0.6,
              "dco_curve": {"offsets_hz": f, "dbc_hz": -100 - 20 * np.log10(f / 1e6)},
              "per_edge_ps": {"dividers": 0.3, "detector": 0.2, "reference_buffer": 0.1}}
    path = tmp_path / "plot.png"
    noise.plot(result, params, path, "case title", "CASE")
    blob = path.read_bytes()
    assert blob[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", blob[16:24])
    assert (width, height) == (640, 420)
    assert b"case title" in blob
    start = blob.index(b"IDAT") + 4
    length = struct.unpack(">I", blob[start - 8:start - 4])[0]
    pixels = np.frombuffer(zlib.decompress(blob[start:start + length]), dtype=np.uint8)
    assert pixels.size == height * (1 + 3 * width)
    assert np.count_nonzero(pixels == 0) > 1000


def test_kicks_cover_the_cycle_only_at_their_own_period():
    starts = noise.kick_times(0.6e-9, PERIOD)
    assert noise.largest_gap(2 * math.pi * ((starts / PERIOD) % 1.0)) < noise.ISF_LARGEST_GAP_RAD
    assert noise.largest_gap(2 * math.pi * ((starts / (1.007 * PERIOD)) % 1.0)) > noise.ISF_LARGEST_GAP_RAD
    assert noise.largest_gap([0.0, 0.1, 3.0]) == pytest.approx(2 * math.pi - 3.0)


def test_fit_loop_takes_this_estimate_in_place_of_the_fit_noise():
    fit = json.loads((Path(__file__).parent / "cases" / "model_fit.json").read_text())
    params = noise.loop_parameters(NOISE_VALUES, fit)
    assert params.divider_jitter_s == 0.3e-12 and params.dco_dbc_hz_1mhz == -108.0
    assert params.pstep_hz == fit["dco"]["pstep_hz"]


def test_bias_points_run_once_each_over_the_decks(monkeypatch, tmp_path):
    decks = {}
    monkeypatch.setattr(noise, "_dco_body", lambda stimulus, control: control)
    monkeypatch.setattr(noise.spice, "deck", lambda title, body, params=None: body)
    monkeypatch.setattr(noise, "_run", lambda text, name, folder: decks.setdefault(name, text))
    monkeypatch.setattr(noise, "bias_result", lambda folder: "read")
    levels = np.linspace(0.1, 1.1, noise.BIAS_POINTS)
    bias = {name: levels for name in ("v(tank_p)", "v(tank_n)", "v(xdut.gate_p)", "v(xdut.gate_n)")}
    assert noise.dco_bias_noise(tmp_path, bias) == "read"
    assert len(decks) == noise.BIAS_DECKS > 1
    written = [int(j) for text in decks.values() for j in re.findall(r"write noise_bias(\d+)\.raw", text)]
    assert sorted(written) == list(range(noise.BIAS_POINTS))
    for text in decks.values():
        # each point's held voltage goes with its own raw files
        pairs = re.findall(r"alter vhold_p dc=([0-9.]+)\n(?:.*\n){5}write noise_bias(\d+)\.raw", text)
        assert pairs and all(abs(float(value) - levels[int(j)]) < 1e-6 for value, j in pairs)
        assert len(re.findall(r"write noise_bias\d+_p\.raw", text)) == len(pairs)
