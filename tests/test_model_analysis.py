# ==============================================================================
# test_model_analysis.py  Known answers of the record measurements
# ==============================================================================

import math

import numpy as np
import pytest

from jasil.model.analysis import (AnalysisError, corner_frequency, peak_to_peak, peaking_db,
                                  sine_response, worst_case)

PERIOD = 4e-9


def tone(amplitude, phase, frequency, samples=20000, drift=0.0):
    t = np.arange(samples) * PERIOD
    return amplitude * np.sin(2 * math.pi * frequency * t + phase) + drift * t / t[-1] + 3e-12


# ------------------------------------------------------------------------------
# Sine response
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude, phase", [(0.25e-12, 0.4), (0.5e-12, -1.2)])
def test_sine_response_known_answer(amplitude, phase):
    measured, angle = sine_response(tone(amplitude, phase, 1.3e6, drift=2e-12), PERIOD, 1.3e6)
    assert measured == pytest.approx(amplitude, rel=1e-3)
    assert angle == pytest.approx(phase, abs=1e-3)


def test_sine_response_sees_the_other_tone_as_nothing():
    measured, _ = sine_response(tone(0.25e-12, 0.0, 2.0e6), PERIOD, 3.0e6)
    assert measured < 0.01e-12


@pytest.mark.parametrize("record, frequency", [
    (np.full(100, np.nan), 1e6),
    (tone(1e-12, 0, 1e6, samples=100), 1e6),
    (tone(1e-12, 0, 1e6), 200e6),
    ([1.0, 2.0], 1e6),
])
def test_sine_response_refuses_bad_records(record, frequency):
    with pytest.raises(AnalysisError):
        sine_response(record, PERIOD, frequency)


# ------------------------------------------------------------------------------
# Corner and peaking
# ------------------------------------------------------------------------------

def first_order(frequencies, corner):
    return -10 * np.log10(1 + (frequencies / corner) ** 2)


def test_corner_of_a_first_order_response():
    frequencies = np.geomspace(0.1e6, 20e6, 40)
    assert corner_frequency(frequencies, first_order(frequencies, 2e6)) == pytest.approx(2e6, rel=0.01)
    assert corner_frequency(frequencies, first_order(frequencies, 4e6)) == pytest.approx(4e6, rel=0.01)


def test_corner_refuses_swapped_or_garbled_sweeps():
    frequencies = np.geomspace(0.1e6, 20e6, 40)
    gains = first_order(frequencies, 2e6)
    with pytest.raises(AnalysisError):
        corner_frequency(frequencies[::-1], gains)
    with pytest.raises(AnalysisError):
        corner_frequency(frequencies, gains[::-1])
    with pytest.raises(AnalysisError):
        corner_frequency(frequencies, np.where(frequencies > 1e6, np.nan, gains))
    with pytest.raises(AnalysisError):
        corner_frequency(frequencies[:20], gains)
    with pytest.raises(AnalysisError):
        corner_frequency(frequencies, np.zeros(40))


def test_peaking_of_a_second_order_response():
    frequencies = np.geomspace(0.1e6, 20e6, 400)
    s = 2j * math.pi * frequencies
    natural = 2 * math.pi * 1e6
    response = natural ** 2 / (s ** 2 + 2 * 0.3 * natural * s + natural ** 2)
    expected = -20 * math.log10(2 * 0.3 * math.sqrt(1 - 0.3 ** 2))
    assert peaking_db(20 * np.log10(np.abs(response))) == pytest.approx(expected, abs=0.02)
    assert peaking_db([-1.0, -3.0]) == 0.0
    with pytest.raises(AnalysisError):
        peaking_db([0.5, float("nan")])


# ------------------------------------------------------------------------------
# Peak to peak and worst case
# ------------------------------------------------------------------------------

def test_peak_to_peak_of_a_sawtooth():
    sawtooth = 1.9e-12 * ((np.arange(1000) * 0.013) % 1.0) - 4e-12
    assert peak_to_peak(sawtooth) == pytest.approx(1.9e-12, rel=0.02)
    assert peak_to_peak(2 * sawtooth) == pytest.approx(3.8e-12, rel=0.02)
    with pytest.raises(AnalysisError):
        peak_to_peak(np.append(sawtooth, np.nan))


def test_worst_case_in_both_orders():
    cases = [{"fraction": 0.0, "dj": 2.5}, {"fraction": 0.5, "dj": 3.1}]
    assert worst_case(cases, "dj")["fraction"] == 0.5
    assert worst_case(cases[::-1], "dj")["fraction"] == 0.5
    assert worst_case(cases, "dj", largest=False)["fraction"] == 0.0
    assert worst_case(cases[::-1], "dj", largest=False)["fraction"] == 0.0
    with pytest.raises(AnalysisError):
        worst_case([], "dj")
    with pytest.raises(AnalysisError):
        worst_case([{"dj": float("nan")}], "dj")
