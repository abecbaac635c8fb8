# ==============================================================================
# test_bench_bbpd.py  Known answers for the detector bench
# ==============================================================================

import numpy as np
import pytest

from jasil.bench import bbpd
from jasil.measure import MeasureError

VDD = 1.2
STEP = 1e-12


def ramp_edges(t, rises, falls, edge=20e-12, high=VDD):
    """A logic wave with linear edges centred on the given rising and falling times."""
    wave = np.zeros_like(t)
    for time in sorted([(r, 1) for r in rises] + [(f, -1) for f in falls]):
        start, kind = time
        shape = np.clip((t - (start - edge / 2)) / edge, 0.0, 1.0)
        wave = wave + kind * shape
    return np.clip(wave, 0.0, 1.0) * high


def clock(t, first, period, count, high_time=None):
    high_time = period / 2 if high_time is None else high_time
    rises = first + period * np.arange(count)
    return ramp_edges(t, rises, rises + high_time), rises


# ------------------------------------------------------------------------------
# Detector figures
# ------------------------------------------------------------------------------

def two_cycles(offset):
    t = np.arange(0.0, 8e-9, STEP)
    ref, rises = clock(t, 1e-9, 4e-9, 2)
    fb, _ = clock(t, 1e-9 + offset, 4e-9, 2)
    return t, ref, fb, rises


@pytest.mark.parametrize("offset", [3e-12, -3e-12])
def test_pin_offsets_sign(offset):
    t, ref, fb, rises = two_cycles(offset)
    edges, offsets = bbpd.pin_offsets(t, ref, fb, VDD)
    assert edges == pytest.approx(rises, abs=1e-15)
    assert offsets == pytest.approx([offset, offset], abs=0.02e-12)


def test_pin_offsets_missing_fb():
    t, ref, _, _ = two_cycles(0.0)
    with pytest.raises(MeasureError):
        bbpd.pin_offsets(t, ref, np.zeros_like(t), VDD)


def test_decisions_late_early_and_unsettled():
    t = np.arange(0.0, 13e-9, 10e-12)
    edges = np.array([1e-9, 5e-9, 9e-9])
    q = ramp_edges(t, [1.1e-9], [5.1e-9])
    q = np.where((t > 9e-9), 0.6, q)
    qb = VDD - q
    assert list(bbpd.decisions(t, q, qb, edges, VDD)) == [1, 0, -1]


def test_decisions_state_must_hold():
    t = np.arange(0.0, 6e-9, 10e-12)
    q = ramp_edges(t, [1.1e-9], [3.0e-9])
    assert list(bbpd.decisions(t, q, VDD - q, np.array([1e-9]), VDD)) == [-1]


def test_decisions_short_record():
    t = np.arange(0.0, 2e-9, 10e-12)
    with pytest.raises(MeasureError):
        bbpd.decisions(t, t * 0, t * 0 + VDD, np.array([1e-9]), VDD)


def test_grade_counts_only_outside_window():
    offsets = np.array([-5, 5, -1, 1, -0.2, 0.2]) * 1e-12
    labels = np.arange(6)
    right = np.array([0, 1, 0, 1, 0, 1])
    assert bbpd.grade(offsets, right, labels) == (0, pytest.approx(0.2e-12))
    inside = right.copy()
    inside[4] = 1
    assert bbpd.grade(offsets, inside, labels) == (0, pytest.approx(0.2e-12))
    outside = right.copy()
    outside[2] = 1
    errors, window = bbpd.grade(offsets, outside, labels)
    assert errors == 1 and window == pytest.approx(1e-12)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_grade_window_is_worst_bad_point(order):
    offsets = np.array([-0.5, -1.0])[order] * 1e-12
    decided = np.array([1, 1])
    errors, window = bbpd.grade(offsets, decided, np.array([0, 1]))
    assert window == pytest.approx(1e-12)
    assert errors == 1


def test_grade_places_points_by_measured_offset():
    offsets = np.array([-0.94e-12, -1.06e-12])
    decided = np.array([1, 1])
    errors, window = bbpd.grade(offsets, decided, np.array([0, 1]))
    assert errors == 1 and window == pytest.approx(1.06e-12)


def test_grade_counts_undecided_as_bad():
    errors, window = bbpd.grade(np.array([-5e-12, 5e-12]), np.array([0, -1]), np.array([0, 1]))
    assert errors == 1 and window == pytest.approx(5e-12)


def test_grade_mixed_signs_in_point():
    with pytest.raises(MeasureError):
        bbpd.grade(np.array([-1e-12, 1e-12]), np.array([0, 1]), np.array([0, 0]))


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_bracket(order):
    offsets = np.array([-2.0, -0.5, 0.7, 3.0])[order] * 1e-12
    decided = np.array([0, 0, 1, 1])[order]
    low, high = bbpd.bracket(offsets, decided)
    assert (low, high) == (pytest.approx(-0.5e-12), pytest.approx(0.7e-12))


def test_bracket_skips_undecided_and_rejects_crossing():
    low, high = bbpd.bracket(np.array([-1, 0, 1]) * 1e-12, np.array([0, -1, 1]))
    assert (low, high) == (pytest.approx(-1e-12), pytest.approx(1e-12))
    with pytest.raises(MeasureError):
        bbpd.bracket(np.array([-1, 1]) * 1e-12, np.array([1, 0]))
    with pytest.raises(MeasureError):
        bbpd.bracket(np.array([-1, 1]) * 1e-12, np.array([1, 1]))


def test_switch_time_both_directions():
    t = np.arange(0.0, 6e-9, STEP)
    q = ramp_edges(t, [1.12e-9], [3.4e-9])
    assert bbpd.switch_time(t, q, 1e-9, VDD / 2, "rise") == pytest.approx(120e-12, abs=1e-15)
    assert bbpd.switch_time(t, q, 3e-9, VDD / 2, "fall") == pytest.approx(400e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        bbpd.switch_time(t, q, 3e-9, VDD / 2, "rise")
    with pytest.raises(MeasureError):
        bbpd.switch_time(t, np.zeros_like(t), 1e-9, VDD / 2, "rise")


def test_retimed_follows_and_inverted():
    t = np.arange(0.0, 9e-9, 10e-12)
    fb, _ = clock(t, 1e-9, 4e-9, 2)
    edges = np.array([1e-9, 5e-9])
    dec = ramp_edges(t, [3.2e-9], [7.2e-9])
    assert bbpd.retimed(t, fb, dec, edges, [1, 0], VDD) == 1
    assert bbpd.retimed(t, fb, VDD - dec, edges, [1, 0], VDD) == 0
    assert bbpd.retimed(t, fb, dec, edges, [1, -1], VDD) == 0


def test_mean_power_sign_and_window():
    t = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    current = np.array([-1e-3, -1e-3, -3e-3, -1e-3])
    assert bbpd.mean_power(t, np.full(4, -1e-3), VDD, 0.0, 4e-9) == pytest.approx(1.2e-3)
    assert bbpd.mean_power(t, current, VDD, 0.0, 1e-9) == pytest.approx(1.2e-3)
    with pytest.raises(MeasureError):
        bbpd.mean_power(t, current, VDD, 0.0, 5e-9)


def test_kit_cells_copies_missing_only(tmp_path):
    library = tmp_path / "kit" / "libs.ref" / "sg13g2_stdcell" / "spice"
    library.mkdir(parents=True)
    (library / "sg13g2_stdcell.spice").write_text(
        ".subckt sg13g2_inv_1 Y A VDD VSS\nXN0 Y A VSS VSS n\n.ends\n"
        ".subckt sg13g2_buf_1 X A VDD VSS\nXN0 X A VSS VSS n\n.ends\n")
    header = f".lib {tmp_path}/kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt\n"
    text = bbpd.kit_cells(["sg13g2_inv_1", "sg13g2_buf_1"], ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n", header)
    assert ".subckt sg13g2_buf_1" in text and "sg13g2_inv_1" not in text
    with pytest.raises(MeasureError):
        bbpd.kit_cells(["sg13g2_nokit_1"], "", header)
    with pytest.raises(MeasureError):
        bbpd.kit_cells(["sg13g2_buf_1"], "", "* no model path\n")


