# ==============================================================================
# test_model_plant.py  Plant events, detector sign and agreement with the core
# ==============================================================================

import time
from pathlib import Path

import numpy as np
import pytest

from jasil.model import LoopParameters, Plant
from jasil.model.core import simulate
from jasil.model.twin import LFSR_SEED, LoopLogic, fraction_feed

FIT = Path(__file__).resolve().parent / "cases" / "model_fit.json"
PERIOD = 4e-9
REFERENCE_START = 2e-9


@pytest.fixture(scope="module")
def params():
    return LoopParameters.from_fit(FIT)


def close_loop(plant, logic, t_end, references, step=0.1e-9, on_rise=None, trace=None):
    """Drive the logic from the plant's events, the way the logic bench does."""
    rises = []
    decision = 0
    plant.apply(*logic.outputs())
    t = plant.t
    while t < t_end:
        t = min(t + step, t_end, plant.next_event_s())
        for when, name, value in plant.advance(t, references):
            if name == "fb" and value == 1:
                if on_rise:
                    on_rise(len(rises), logic)
                logic.rise(decision)
                rises.append(when)
            elif name == "fb":
                logic.fall()
            else:
                decision = value
        plant.apply(*logic.outputs())
        if trace is not None:
            trace.append(plant.tank_count + plant.tank_dither)
    return np.array(rises)


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def test_divided_clock_runs_at_the_table_frequency(params):
    plant = Plant(params, start_phase_s=1e-9, coarse=9, fine=20, noise=False)
    events = plant.advance(200e-9)
    times = [t for t, _, _ in events]
    assert times == sorted(times)

    rises = np.array([t for t, name, value in events if name == "fb" and value == 1])
    falls = [t for t, name, value in events if name == "fb" and value == 0]
    decisions = [t for t, name, _ in events if name == "dec"]
    assert decisions == falls
    assert rises[0] == pytest.approx(1e-9, abs=1e-15)

    frequency = params.frequency(9, 20)
    assert np.diff(rises).mean() == pytest.approx(32 / frequency, rel=1e-9)


def test_late_fb_raises_the_frequency_after_the_latency(params):
    plant = Plant(params, start_phase_s=REFERENCE_START + 5e-12, noise=False)
    plant.apply(8, 32, 31, 0, False)
    plant.advance(REFERENCE_START - 0.1e-9, [REFERENCE_START])
    early = plant.frequency()
    plant.advance(REFERENCE_START + params.detector_latency_s - 1e-12)
    assert plant.frequency() == early
    plant.advance(REFERENCE_START + params.detector_latency_s + 1e-12)
    assert plant.pd_q == 1
    assert plant.frequency() - early == pytest.approx(31 * params.pstep_hz)

    # the retimed decision appears at the falling fb edge
    events = plant.advance(REFERENCE_START + 3e-9)
    assert [value for _, name, value in events if name == "dec"] == [1]


def test_early_fb_lowers_the_frequency(params):
    plant = Plant(params, start_phase_s=REFERENCE_START - 30e-12, noise=False)
    plant.apply(8, 32, 31, 0, False)
    events = plant.advance(REFERENCE_START + 3e-9, [REFERENCE_START])
    assert plant.pd_q == 0
    assert [value for _, name, value in events if name == "dec"] == [0]


def test_balance_point_is_the_detector_offset(params):
    decisions = []
    for error in (-0.3e-12, 0.3e-12):
        plant = Plant(params, start_phase_s=REFERENCE_START + params.detector_offset_s + error,
                      noise=False)
        plant.advance(REFERENCE_START + 3e-9, [REFERENCE_START])
        decisions.append(plant.dec)
    assert decisions == [0, 1]


def test_lost_reference_and_dead_clock(params):
    plant = Plant(params, start_phase_s=1e-9, noise=False)
    events = plant.advance(40e-9, [])
    assert {value for _, name, value in events if name == "dec"} == {0}
    plant.hold_clock(True)
    assert plant.advance(80e-9, []) == []
    plant.hold_clock(False)
    assert len(plant.advance(90e-9, [])) > 0


def test_temperature_moves_the_frequency(params):
    plant = Plant(params, noise=False)
    cold = plant.frequency()
    plant.set_temperature(125.0)
    assert plant.frequency() - cold == pytest.approx(-0.36e6 * 98, rel=1e-6)
    assert plant.delay - params.divider_delay_s == pytest.approx(0.5e-12 * 98)


def test_references_may_be_passed_again(params):
    once = Plant(params, start_phase_s=REFERENCE_START + 3e-12, noise=False)
    again = Plant(params, start_phase_s=REFERENCE_START + 3e-12, noise=False)
    references = [REFERENCE_START + k * PERIOD for k in range(10)]
    first = once.advance(40e-9, references)
    second = []
    for k in range(40):
        second += again.advance((k + 1) * 1e-9, references)
    assert [event[1:] for event in first] == [event[1:] for event in second]
    assert [event[0] for event in first] == pytest.approx([event[0] for event in second])


def test_plant_is_fast_enough(params):
    plant = Plant(params, start_phase_s=1e-9)
    references = [1e-9 + k * PERIOD for k in range(2600)]
    start = time.process_time()
    events = plant.advance(10e-6, references)
    assert len(events) > 7000
    assert time.process_time() - start < 1.0


# ------------------------------------------------------------------------------
# Loop around the plant
# ------------------------------------------------------------------------------

def start_in_lock(params, word, phase_s, **plant_options):
    whole = int(round(word * 65536))
    plant = Plant(params, start_phase_s=REFERENCE_START + params.detector_offset_s + phase_s,
                  fine=whole >> 16, noise=False, **plant_options)
    logic = LoopLogic(coarse=8, fine=whole >> 16, fraction=whole & 0xFFFF, kp=params.kp,
                      ki_shift=params.ki_shift)
    logic.twin.frac = int(fraction_feed(whole & 0xFFFF, LFSR_SEED & 0xFF))
    plant.modulator.register = logic.twin.frac
    return plant, logic


def test_plant_and_logic_agree_with_the_core():
    # no metastability window, whose random calls differ between the two
    params = LoopParameters.from_fit(FIT, detector_window_s=0.0)
    cycles, word, phase = 300, 32.3, 3e-12
    reference_hz = params.frequency(8, word, kp=params.kp, pd_q=0.5) / params.division
    period = 1 / reference_hz
    plant, logic = start_in_lock(params, word, phase)
    references = [REFERENCE_START + k * period for k in range(cycles + 4)]
    rises = close_loop(plant, logic, REFERENCE_START + cycles * period, references)
    plant_fb = rises[:cycles] - (REFERENCE_START + np.arange(cycles) * period)

    core = simulate(params, cycles, word, noise=False, phase_start_s=phase,
                    reference_hz=reference_hz)
    assert np.max(np.abs(plant_fb - core.fb_s[:cycles])) < 0.05e-12

    # and the loop holds the balance
    assert np.mean(plant_fb[-100:]) == pytest.approx(params.detector_offset_s, abs=1.5e-12)


@pytest.mark.parametrize("before, after, level", [
    ((31 << 16) | 0xFFFF, 32 << 16, 33),
    (32 << 16, (31 << 16) | 0xFFFF, 31),
])
def test_integer_leads_fraction_by_one_modulator_clock(params, before, after, level):
    """The thermometer moves at the load edge and the dither of the new fraction
    one 500 MHz edge later, so a carry up holds the tank one unit high for 2 ns
    and a carry down one unit low."""
    plant, logic = start_in_lock(params, before / 65536, 0.0)
    plant.modulator.accumulator = 128
    logic.kp = 0
    logic.hold = True

    def preset(rise, logic):
        if rise == 20:
            logic.preset_word = after

    trace = []
    close_loop(plant, logic, REFERENCE_START + 30 * PERIOD, [], on_rise=preset, trace=trace)
    trace = np.array(trace)
    assert np.all(trace[int((REFERENCE_START + 5 * PERIOD) / 0.1e-9):
                        int((REFERENCE_START + 20 * PERIOD) / 0.1e-9)] == 32)
    assert np.count_nonzero(trace == level) == pytest.approx(20, abs=1)


def test_aligned_delays_remove_the_carry_step(params):
    plant, logic = start_in_lock(params, ((31 << 16) | 0xFFFF) / 65536, 0.0)
    params_late = LoopParameters.from_fit(FIT, fine_delay_s=1.79e-9)
    plant.params = params_late
    logic.kp = 0
    logic.hold = True

    def preset(rise, logic):
        if rise == 20:
            logic.preset_word = 32 << 16

    trace = []
    close_loop(plant, logic, REFERENCE_START + 30 * PERIOD, [], on_rise=preset, trace=trace)
    assert np.count_nonzero(np.array(trace) == 33) <= 3
