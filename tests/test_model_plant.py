# ==============================================================================
# test_model_plant.py  Plant events, detector sign and agreement with the core
# ==============================================================================

import time
from pathlib import Path

import numpy as np
import pytest

from jasil.model import LoopParameters, Plant
from jasil.model.core import simulate
from jasil.model.twin import LoopLogic, fraction_feed

FIT = Path(__file__).resolve().parent / "cases" / "model_fit.json"
PERIOD = 4e-9
REFERENCE_START = 2e-9


@pytest.fixture(scope="module")
def params():
    return LoopParameters.from_fit(FIT)


def close_loop(plant, logic, t_end, references, step=0.1e-9, on_rise=None):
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

class LoggedPlant(Plant):
    """Plant that keeps the time and value of every update it sends to the tank."""

    def __init__(self, *args, **options):
        self.updates = []
        super().__init__(*args, **options)

    def _update_tank(self, delay, name, value):
        super()._update_tank(delay, name, value)
        self.updates.append((self.t + delay, name, value, self.t == self.last_fall))


class UnretimedPlant(LoggedPlant):
    """Plant whose array takes the fine word as soon as the logic changes it,
    as it would without its retiming on the falling fb edge."""

    def apply(self, coarse, fine_count, kp, frac, load):
        if fine_count != self.fine_count:
            self.array_count = int(fine_count)
            self._update_tank(self.params.fine_delay_s, "fine", int(fine_count))
        super().apply(coarse, fine_count, kp, frac, load)


def start_in_lock(params, word, phase_s, logic_class=LoopLogic, plant_class=Plant,
                  **plant_options):
    whole = int(round(word * 65536))
    plant = plant_class(params, start_phase_s=REFERENCE_START + params.detector_offset_s + phase_s,
                        fine=whole >> 16, noise=False, **plant_options)
    logic = logic_class(coarse=8, fine=whole >> 16, fraction=whole & 0xFFFF, kp=params.kp,
                        ki_shift=params.ki_shift)
    logic.twin.frac = int(fraction_feed(whole & 0xFFFF))
    plant.modulator.register = logic.twin.frac
    return plant, logic


def agreement_with_the_core(word, phase_s, cycles, plant_class=Plant, params=None):
    """Largest difference of the fb edge time between the plant with the logic
    and the core, with the core's run."""
    # no metastability window, whose random calls differ between the two
    if params is None:
        params = LoopParameters.from_fit(FIT, detector_window_s=0.0)
    reference_hz = params.frequency(8, word, kp=params.kp, pd_q=0.5) / params.division
    period = 1 / reference_hz
    plant, logic = start_in_lock(params, word, phase_s, plant_class=plant_class)
    references = [REFERENCE_START + k * period for k in range(cycles + 4)]
    rises = close_loop(plant, logic, REFERENCE_START + cycles * period, references)
    plant_fb = rises[:cycles] - (REFERENCE_START + np.arange(cycles) * period)

    core = simulate(params, cycles, word, noise=False, phase_start_s=phase_s,
                    reference_hz=reference_hz)
    return np.max(np.abs(plant_fb - core.fb_s[:cycles])), plant_fb, core


def test_plant_and_logic_agree_with_the_core(params):
    difference, plant_fb, _ = agreement_with_the_core(32.3, 3e-12, 300)
    assert difference < 0.05e-12

    # and the loop holds the balance
    assert np.mean(plant_fb[-100:]) == pytest.approx(params.detector_offset_s, abs=1.5e-12)


@pytest.mark.parametrize("word, phase_s, direction", [(32.0, -3e-12, -1), (31.999, 3e-12, 1)],
                         ids=["carry down", "carry up"])
def test_plant_and_logic_agree_with_the_core_across_carries(word, phase_s, direction):
    """The plain fraction feed has no dither to move the count back and forth,
    so each direction starts just on its own side of count 32."""
    difference, _, core = agreement_with_the_core(word, phase_s, 300)
    counts = np.diff(np.floor(core.word[:300]))
    assert np.count_nonzero(counts == direction) >= 1
    assert difference < 0.05e-12


@pytest.mark.parametrize("division, latency", [(24, 1.15), (40, 2.15)])
def test_plant_and_logic_agree_with_the_core_on_a_plain_loop(division, latency):
    params = LoopParameters.plain(250e6, division, 250e6 * division, 8e6, 48e3, kp=3, ki_shift=14,
                                  latency_cycles=latency, detector_jitter_s=0.0, dco_dbc_hz_1mhz=-110,
                                  offset_s=-11e-12, band_step_hz=51e6,
                                  fine_delay_s=0.3e-9, dither_delay_s=0.3e-9)
    difference, plant_fb, core = agreement_with_the_core(32.3, 3e-12, 300, params=params)
    assert difference < 0.05e-12
    assert np.mean(plant_fb[-100:]) == pytest.approx(-11e-12, abs=1.5e-12)


def test_fine_word_without_the_array_retiming_disagrees_with_the_core():
    difference, _, _ = agreement_with_the_core(32.0, -3e-12, 300, UnretimedPlant)
    assert difference > 1e-12


def carry(params, before, after, plant_class=LoggedPlant):
    """Preset the word from before to after with the loop held, and return the
    tank updates of count and dither that follow the preset."""
    plant, logic = start_in_lock(params, before / 65536, 0.0, plant_class=plant_class)
    plant.modulator.accumulator = 128
    logic.kp = 0
    logic.hold = True

    def preset(rise, logic):
        if rise == 20:
            logic.preset_word = after

    close_loop(plant, logic, REFERENCE_START + 30 * PERIOD, [], on_rise=preset)
    settled = REFERENCE_START + 5 * PERIOD
    moves = {"fine": [], "dither": []}
    last = {"fine": before >> 16, "dither": None}
    for when, name, value, _ in plant.updates:
        if value != last[name] and when > settled:
            moves[name].append((when, value))
        last[name] = value
    return moves


@pytest.mark.parametrize("before, after", [
    ((31 << 16) | 0xFFFF, 32 << 16),
    (32 << 16, (31 << 16) | 0xFFFF),
], ids=["fraction wraps up", "fraction wraps down"])
def test_count_and_dither_reach_the_tank_on_one_edge(params, before, after):
    """A carry moves the count one way and the dither the other, so both must
    reach the tank at one 500 MHz edge."""
    moves = carry(params, before, after)
    (count_time, count), = moves["fine"]
    (dither_time, dither), = moves["dither"]
    assert count == after >> 16
    assert dither == (1 if after < before else 0)
    assert count_time == pytest.approx(dither_time, abs=1e-15)
    assert count_time > REFERENCE_START + 20 * PERIOD


@pytest.mark.parametrize("before, after", [
    ((31 << 16) | 0xFFFF, 32 << 16),
    (32 << 16, (31 << 16) | 0xFFFF),
], ids=["fraction wraps up", "fraction wraps down"])
def test_fine_word_without_the_array_retiming_leads_the_dither(params, before, after):
    moves = carry(params, before, after, UnretimedPlant)
    (count_time, _), = moves["fine"]
    (dither_time, _), = moves["dither"]
    assert dither_time - count_time == pytest.approx(16 / params.frequency(8, 32), rel=0.02)


def test_array_takes_the_fine_word_on_a_falling_edge(params):
    plant, _ = start_in_lock(params, 32.0, 0.0, plant_class=LoggedPlant)
    plant.apply(8, 40, 0, 0, False)
    events = plant.advance(REFERENCE_START + 3 * PERIOD)
    first_fall = next(when for when, name, value in events if name == "fb" and value == 0)
    fine = [(when, at_fall) for when, name, _, at_fall in plant.updates if name == "fine"]
    assert len(fine) == 1 and fine[0][1]
    assert fine[0][0] == pytest.approx(first_fall + params.fine_delay_s, abs=1e-15)
    assert plant.tank_count == 40


def test_logic_delays_of_the_fit_file_still_apply():
    late = LoopParameters.from_fit(FIT, fine_delay_s=0.5e-9, dither_delay_s=0.2e-9)
    moves = carry(late, (31 << 16) | 0xFFFF, 32 << 16)
    (count_time, _), = moves["fine"]
    (dither_time, _), = moves["dither"]
    assert count_time - dither_time == pytest.approx(0.3e-9, abs=1e-15)
