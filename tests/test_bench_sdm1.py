# ==============================================================================
# test_bench_sdm1.py  Known answers for the modulator bench
# ==============================================================================

import numpy as np
import pytest

from jasil.bench import sdm1
from jasil.measure import MeasureError
from waves import ramp_edges

VDD = 1.2
STEP = 1e-12


# ------------------------------------------------------------------------------
# Modulator stimulus
# ------------------------------------------------------------------------------

def test_timeline_loads_every_fourth_edge():
    loads, fractions = sdm1.timeline()
    assert loads[0] == sdm1.FIRST_LOOP_EDGE + 2
    assert set(np.diff(loads)) == {4}
    first, second = sdm1.FRACTIONS
    assert list(fractions[:2]) == [63, 1]
    assert list(fractions[2:18]) == [first] * 16 and list(fractions[18:]) == [second] * 16


def test_accumulate_known_words():
    rows = sdm1.accumulate([5, 9], [63, 1], 2, 14)
    assert rows[5] == (0, 0, 0)
    assert rows[9] == (189, 63, 0)
    assert rows[10] == (252, 1, 0)
    assert rows[13] == (255, 1, 1)
    assert rows[14] == (0, 1, 0)


def test_ripple_edges_need_a_single_bit_zero_step():
    assert sdm1.ripple_edges(sdm1.accumulate([5, 9], [63, 1], 2, 20)) == [13]
    assert sdm1.ripple_edges({1: (254, 1, 0), 2: (255, 1, 1)}) == [2]
    # carries already high, a changed in more than bit 0, or the register changed
    assert sdm1.ripple_edges({1: (130, 63, 0), 2: (193, 63, 1)}) == []
    assert sdm1.ripple_edges({1: (252, 1, 0), 2: (255, 1, 1)}) == []
    assert sdm1.ripple_edges({1: (254, 2, 1), 2: (255, 1, 1)}) == []
    assert sdm1.ripple_edges(sdm1.accumulate([5], [100], 2, 40)) == []


def test_timeline_reaches_the_ripple():
    loads, fractions = sdm1.timeline()
    rows = sdm1.accumulate(loads, fractions, 2, int(loads[-1]) + 4)
    assert sdm1.ripple_edges(rows)[0] == loads[2]


def test_fraction_bits_msb_first():
    texts = sdm1.fraction_bits(np.array([5]), np.array([200]))
    assert len(texts) == 8
    valid_msb = texts[0].split()[5]
    valid_lsb = texts[7].split()[5]
    assert valid_msb == "{1*vdd}" and valid_lsb == "{0*vdd}"
    assert texts[0].split()[1] == "{0*vdd}"


def test_fraction_changes_at_the_edge_before_loading():
    texts = sdm1.fraction_bits(np.array([5]), np.array([255]))
    points = ["0.0000p {0*vdd}", "8985.0000p {0*vdd}", "9015.0000p {1*vdd}",
              "16335.0000p {1*vdd}", "16365.0000p {0*vdd}"]
    assert all(text == " ".join(points) for text in texts)


def test_level_pwl_rejects_crowded_changes():
    with pytest.raises(MeasureError):
        sdm1.level_pwl([(1e-9, 1), (1.01e-9, 0)], 0)


def test_load_rises_after_loop_edge():
    text = sdm1.load_pwl(np.array([5]))
    rise = sdm1.edge_time(3) + sdm1.LOAD_AFTER_LOOP_EDGE
    assert f"{(rise + sdm1.SOURCE_EDGE / 2) * 1e12:.4f}p {{1*vdd}}" in text


# ------------------------------------------------------------------------------
# Modulator figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_settle_time_latest_crossing(order):
    t = np.arange(0.0, 6e-9, STEP)
    edges = np.array([0.0, 2e-9, 4e-9])
    early = ramp_edges(t, [0.3e-9], [2.2e-9])
    late = ramp_edges(t, [2.9e-9, 0.5e-9], [1.4e-9, 4.1e-9])
    waves = [early, late]
    assert sdm1.settle_time(t, edges, [waves[i] for i in order], VDD) == pytest.approx(1.4e-9, abs=1e-14)


def test_settle_time_needs_movement():
    t = np.arange(0.0, 6e-9, 10e-12)
    with pytest.raises(MeasureError):
        sdm1.settle_time(t, np.array([0.0, 2e-9]), [np.zeros_like(t)], VDD)


def test_sampled_bits_and_mid_level():
    t = np.array([0.0, 1.0, 2.0])
    assert list(sdm1.sampled_bits(t, np.array([0.0, VDD, VDD]), np.array([0.0, 2.0]), VDD)) == [0, 1]
    with pytest.raises(MeasureError):
        sdm1.sampled_bits(t, np.array([0.0, VDD, VDD]), np.array([0.5]), VDD)


def test_high_in_reset_samples_before_release():
    t = np.arange(0.0, 10e-9, STEP)
    edges = np.array([1e-9, 3e-9, 5e-9, 7e-9])
    low_then_high = ramp_edges(t, [5.5e-9], [])
    assert sdm1.high_in_reset(t, low_then_high, edges, 5e-9, VDD) == 0
    high_early = ramp_edges(t, [2e-9], [6e-9])
    assert sdm1.high_in_reset(t, high_early, edges, 5e-9, VDD) == 1
    with pytest.raises(MeasureError):
        sdm1.high_in_reset(t, low_then_high, edges, 1.5e-9, VDD)


def test_mean_error_known_counts():
    assert sdm1.mean_error(16, 64, 64) == 0
    assert sdm1.mean_error(50, 64, 200) == 0
    assert sdm1.mean_error(32, 64, 64) == 64
    with pytest.raises(MeasureError):
        sdm1.mean_error(1, 0, 64)


def test_word_msb_first():
    assert sdm1.word([1, 1, 0, 0, 1, 0, 0, 0]) == 200
    assert sdm1.word([0, 0, 0, 1, 0, 0, 1, 1]) == 19


def load_case(enabled_edges):
    """Load pulses rising at 2.3 and 10.3 ns, clock edges every 2 ns, and an enable that is
    high across each listed clock edge."""
    t = np.arange(0.0, 20e-9, 5e-12)
    load = ramp_edges(t, [2.3e-9, 10.3e-9], [6.3e-9, 14.3e-9])
    enable = ramp_edges(t, [e - 1.2e-9 for e in enabled_edges], [e + 0.3e-9 for e in enabled_edges])
    clock_edges = 2e-9 * np.arange(10)
    return t, load, enable, clock_edges


def test_loads_once_passes_and_fails():
    t, load, enable, edges = load_case([4e-9, 12e-9])
    assert sdm1.loads_once(t, load, enable, edges, [64, 64], [64, 64], VDD) == 1
    assert sdm1.loads_once(t, load, enable, edges, [64, 65], [64, 64], VDD) == 0
    t, load, enable, edges = load_case([4e-9, 8e-9, 12e-9])
    assert sdm1.loads_once(t, load, enable, edges, [64, 64], [64, 64], VDD) == 0
    t, load, enable, edges = load_case([6e-9, 12e-9])
    assert sdm1.loads_once(t, load, enable, edges, [64, 64], [64, 64], VDD) == 0


def test_loads_once_pulse_count_mismatch():
    t, load, enable, edges = load_case([4e-9, 12e-9])
    with pytest.raises(MeasureError):
        sdm1.loads_once(t, load, enable, edges, [64], [64], VDD)
