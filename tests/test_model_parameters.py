# ==============================================================================
# test_model_parameters.py  Fit file reading and DCO interpolation
# ==============================================================================

import copy
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from jasil.model import LoopParameters, ParameterError

FIT = Path(__file__).resolve().parent / "cases" / "model_fit.json"


@pytest.fixture
def fit():
    return json.loads(FIT.read_text())


def test_from_fit_reads_every_group(fit):
    params = LoopParameters.from_fit(FIT)
    assert params.reference_hz == 250e6 and params.division == 32
    assert params.freq_hz.shape == (3, 3, 16, 5)
    assert params.detector_offset_s == pytest.approx(-11e-12)
    assert params.detector_latency_s == pytest.approx(0.61e-9)
    assert params.divider_delay_tc_s_per_k == pytest.approx(0.5e-12)
    assert params.pstep_shift_hz[3] == pytest.approx(3e3)
    assert params.fine_delay_s == pytest.approx(0.3e-9)
    assert params.dither_delay_s == pytest.approx(0.3e-9)
    assert LoopParameters.from_fit(fit).pstep_hz == params.pstep_hz


def test_fitted_dither_ratio_is_taken_from_the_fit(fit):
    """A fit that measured the unit above its word gives the ratio itself; one that
    did not leaves the ratio to the table's own step there."""
    source = json.loads(FIT.read_text())
    table = LoopParameters.from_fit(source)
    source["dco"]["dither_ratio"] = 0.97
    assert LoopParameters.from_fit(source).dither_ratio == 0.97
    assert table.dither_ratio == pytest.approx(source["dco"]["dither_hz"] / (
        table.band_table()[8, 33] - table.band_table()[8, 32]), rel=1e-9)
    source["dco"]["dither_ratio"] = "garbled"
    with pytest.raises(ParameterError):
        LoopParameters.from_fit(source)


def test_logic_delays_are_read_each_to_its_own_field(fit):
    fit["logic"] = {"fine_delay_s": 0.7e-9, "dither_delay_s": 0.2e-9}
    params = LoopParameters.from_fit(fit)
    assert (params.fine_delay_s, params.dither_delay_s) == pytest.approx((0.7e-9, 0.2e-9))
    fit["logic"] = {"fine_delay_s": 0.2e-9, "dither_delay_s": 0.7e-9}
    params = LoopParameters.from_fit(fit)
    assert (params.fine_delay_s, params.dither_delay_s) == pytest.approx((0.2e-9, 0.7e-9))


def test_fit_without_the_logic_group_is_refused(fit):
    del fit["logic"]
    with pytest.raises(ParameterError, match="lacks the logic group"):
        LoopParameters.from_fit(fit)
    fit["logic"] = [0.3e-9, 0.3e-9]
    with pytest.raises(ParameterError, match="lacks the logic group"):
        LoopParameters.from_fit(fit)


def test_frequency_interpolates_each_axis(fit):
    params = LoopParameters.from_fit(fit)
    table = np.asarray(fit["dco"]["freq_hz"])

    # fine points, then halfway between them
    assert params.frequency(8, 32) == pytest.approx(table[1, 1, 8, 2])
    assert params.frequency(8, 40) == pytest.approx(0.5 * (table[1, 1, 8, 2] + table[1, 1, 8, 3]))

    # temperature and supply halfway between their points
    middle = params.frequency(8, 32, temp_c=76.0, vdd=1.23)
    expected = 0.25 * (table[1, 1, 8, 2] + table[2, 1, 8, 2] + table[1, 2, 8, 2] + table[2, 2, 8, 2])
    assert middle == pytest.approx(expected, rel=1e-12)

    # band order and the count of 64 beyond the last point
    assert params.frequency(9, 32) - params.frequency(8, 32) == pytest.approx(51e6)
    rise = table[1, 1, 8, 4] - table[1, 1, 8, 3]
    assert params.frequency(8, 64) == pytest.approx(table[1, 1, 8, 4] + rise / 15)


def test_proportional_state_and_dither_add_with_sign():
    params = LoopParameters.from_fit(FIT)
    late = params.frequency(8, 32, kp=3, pd_q=1)
    early = params.frequency(8, 32, kp=3, pd_q=0)
    assert late - early == pytest.approx(3 * 48e3)
    assert 0.5 * (late + early) - params.frequency(8, 32) == pytest.approx(3e3)
    assert params.frequency(8, 32, dither=1) - params.frequency(8, 32) == pytest.approx(8.4e6)


def test_fine_for_inverts_frequency():
    params = LoopParameters.from_fit(FIT)
    word = params.fine_for(params.frequency(8, 21.375, kp=3, pd_q=0.5), 8, kp=3)
    assert word == pytest.approx(21.375, abs=1e-9)
    with pytest.raises(ParameterError):
        params.fine_for(9.5e9, 8)


def test_noise_figures():
    params = LoopParameters.from_fit(FIT)

    # -150 dBc/Hz over 125 MHz: 5e-4 rad rms at 250 MHz
    assert params.reference_jitter_s() == pytest.approx(5e-4 / (2 * math.pi * 250e6), rel=1e-9)

    # -110 dBc/Hz at 1 MHz from 8 GHz
    assert params.dco_jitter_rate() == pytest.approx(1e-11 * 1e12 / 64e18, rel=1e-9)
    assert params.detector_jitter_total_s() == pytest.approx(math.hypot(0.3e-12, 0.2e-12))


def test_plain_builds_a_straight_loop():
    params = LoopParameters.plain(100e6, 40, 4e9, 2e6, 10e3, kp=4, ki_shift=12,
                                  latency_cycles=0.25, detector_jitter_s=1e-12,
                                  dco_dbc_hz_1mhz=-100, offset_s=2e-12)
    assert params.target_hz == 4e9
    assert params.frequency(8, 32) == pytest.approx(4e9)
    assert params.frequency(8, 33) - params.frequency(8, 32) == pytest.approx(2e6)
    assert params.detector_latency_s == pytest.approx(2.5e-9)
    assert params.dither_hz == pytest.approx(2e6)
    assert params.kp == 4 and params.ki_shift == 12
    assert params.fine_delay_s == params.dither_delay_s == 0.0


def test_plain_takes_the_logic_delays_as_arguments():
    params = LoopParameters.plain(250e6, 32, 8e9, 7.5e6, 50e3, kp=3, ki_shift=14,
                                  latency_cycles=0.15, detector_jitter_s=0.0,
                                  dco_dbc_hz_1mhz=-100, fine_delay_s=0.6e-9, dither_delay_s=0.25e-9)
    assert (params.fine_delay_s, params.dither_delay_s) == pytest.approx((0.6e-9, 0.25e-9))


def straight(division=32, latency_cycles=0.15, centre_hz=None):
    centre_hz = 250e6 * division if centre_hz is None else centre_hz
    return LoopParameters.plain(250e6, division, centre_hz, 8e6, 48e3, kp=3, ki_shift=14,
                                latency_cycles=latency_cycles, detector_jitter_s=0.5e-12,
                                dco_dbc_hz_1mhz=-110, band_step_hz=51e6)


@pytest.mark.parametrize("latency, pipeline", [(0.15, 0), (1.3, 1), (2.15, 2), (4.45, 4)])
def test_plain_latency_splits_into_pipeline_and_detector(latency, pipeline):
    params = straight(40, latency)
    assert params.pipeline_cycles == pipeline
    assert params.detector_latency_s == pytest.approx((latency - pipeline) * 4e-9)
    assert params.latency_cycles == pytest.approx(latency)
    assert params.division == 40 and params.target_hz == 10e9


def test_fit_runs_without_a_pipeline():
    params = LoopParameters.from_fit(FIT)
    assert params.pipeline_cycles == 0
    assert params.latency_cycles == pytest.approx(0.61e-9 * 250e6)


@pytest.mark.parametrize("division", [7, 0, -32, 6, 33, 32.5])
def test_division_the_edge_loop_cannot_run_is_refused(division):
    with pytest.raises(ParameterError, match=rf"division {division} .* even whole number of 8 or more"):
        straight(division, centre_hz=8e9)


@pytest.mark.parametrize("division", ["32", None, True])
def test_division_that_is_not_a_number_is_refused(division):
    with pytest.raises(ParameterError, match="division must be a whole number"):
        straight(division, centre_hz=8e9)


@pytest.mark.parametrize("latency", [5.0, 4.5, 4.6, 1.0, 1.7, 0.0, 0.5, -0.2, float("nan")])
def test_latency_the_edge_loop_cannot_run_is_refused(latency):
    with pytest.raises(ParameterError, match="latency_cycles"):
        straight(32, latency)


def test_refusals_name_the_value_and_the_range():
    with pytest.raises(ParameterError, match=r"latency_cycles 5\.0 .* above 0 and under 4\.5"):
        straight(32, 5.0)
    with pytest.raises(ParameterError, match=r"latency_cycles 1\.7 .* 0\.7 of a cycle .* under 0\.5"):
        straight(32, 1.7)
    with pytest.raises(ParameterError, match=r"pipeline_cycles 5 .* 0 to 4"):
        dataclasses.replace(straight(), pipeline_cycles=5)
    with pytest.raises(ParameterError, match=r"division 7 .* 8 or more"):
        dataclasses.replace(straight(), division=7)


def test_fit_with_a_pipeline_is_refused():
    with pytest.raises(ParameterError, match="pipeline_cycles 2 is refused for a fit"):
        LoopParameters.from_fit(FIT, pipeline_cycles=2)


def test_loop_changed_after_building_is_refused_where_it_runs():
    from jasil.model import Plant
    from jasil.model.core import simulate

    for field, value in (("division", 33), ("pipeline_cycles", 5), ("detector_latency_s", 3e-9)):
        params = straight()
        setattr(params, field, value)
        with pytest.raises(ParameterError):
            simulate(params, 10, 32.0)
        with pytest.raises(ParameterError):
            Plant(params)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("group, key", [
    (None, "reference_hz"), ("dco", "freq_hz"), ("dco", "pstep_hz"), ("dco", "pstep_shift_hz"),
    ("divider", "delay_s"), ("detector", "offset_s"), ("detector", "latency_s"),
    ("noise", "dco_dbc_hz_1mhz"), ("noise", "detector_jitter_s"), (None, "noise"),
    ("logic", "fine_delay_s"), ("logic", "dither_delay_s"), (None, "logic"),
])
def test_missing_key_raises(fit, group, key):
    broken = copy.deepcopy(fit)
    del (broken[group] if group else broken)[key]
    with pytest.raises(ParameterError, match=key):
        LoopParameters.from_fit(broken)


@pytest.mark.parametrize("change", [
    lambda f: f["dco"].__setitem__("dither_hz", float("nan")),
    lambda f: f["dco"]["freq_hz"][0][0][8].__setitem__(2, float("nan")),
    lambda f: f["dco"]["freq_hz"][0][0][8].reverse(),
    lambda f: f["dco"].__setitem__("temps_c", [125, 27, -40]),
    lambda f: f["dco"].__setitem__("pstep_shift_hz", [0.0] * 31),
    lambda f: f["detector"].__setitem__("latency_s", 3e-9),
    lambda f: f["noise"].__setitem__("dco_dbc_hz_1mhz", 110.0),
    lambda f: f.__setitem__("division", 32.5),
    lambda f: f.__setitem__("division", 31),
    lambda f: f.__setitem__("division", 0),
    lambda f: f["detector"].__setitem__("offset_s", "late"),
    lambda f: f["logic"].__setitem__("fine_delay_s", -0.3e-9),
    lambda f: f["logic"].__setitem__("dither_delay_s", None),
    lambda f: f["logic"].__setitem__("fine_delay_s", 2.5e-9),
])
def test_garbled_value_raises(fit, change):
    change(fit)
    with pytest.raises(ParameterError):
        LoopParameters.from_fit(fit)


def test_unreadable_file_raises(tmp_path):
    with pytest.raises(ParameterError):
        LoopParameters.from_fit(tmp_path / "absent.json")
    broken = tmp_path / "broken.json"
    broken.write_text(FIT.read_text()[:500])
    with pytest.raises(ParameterError):
        LoopParameters.from_fit(broken)
