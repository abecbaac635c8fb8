# ==============================================================================
# test_model_plain_loop.py  Plain loops at other divisions and latencies
# ==============================================================================

import math

import numpy as np
import pytest

from jasil.model import LoopParameters, Plant, linear
from jasil.model.analysis import corner_frequency, peaking_db
from jasil.model.core import simulate
from jasil.model.figures import _reference_for, jitter_transfer

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDER_DELAY_S = 100e-12
DETECTOR_SHARE = 0.15
SWEEP_MHZ = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.4, 2.0, 2.8, 4.0, 5.6, 8.0)


def plain_loop(division, latency_cycles, kp=31, **overrides):
    values = dict(kp=kp, ki_shift=14, latency_cycles=latency_cycles, detector_jitter_s=0.0,
                  dco_dbc_hz_1mhz=-110, divider_delay_s=DIVIDER_DELAY_S)
    values.update(overrides)
    return LoopParameters.plain(REFERENCE_HZ, division, REFERENCE_HZ * division, 8e6, 48e3, **values)


def run_lengths(decisions):
    return set(np.diff(np.flatnonzero(np.diff(decisions))).tolist())


# ------------------------------------------------------------------------------
# Lock at the division
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("division", [8, 24, 40, 64])
def test_plain_loop_locks_at_its_division(division):
    params = plain_loop(division, 0.15, kp=3, offset_s=-5e-12, band_step_hz=51e6)
    word = 32.25
    run = simulate(params, 12000, word, reference_hz=_reference_for(params, word), noise=False,
                   settle_cycles=6000)
    assert np.mean(run.phase_s[6000:]) == pytest.approx(-5e-12, abs=1e-12)
    assert np.mean(run.decision[6000:]) == pytest.approx(0.5, abs=0.05)
    assert np.mean(run.word[6000:]) == pytest.approx(word, abs=0.01)

    # the dither's span at this division, not the 840 ps of a loop dividing by 32
    assert run.tie_pp_s < 3 * linear.dither_tie_pp_s(params.dither_hz, params.target_hz, 2 * REFERENCE_HZ)


def test_plant_divides_by_the_division():
    params = plain_loop(40, 0.15)
    plant = Plant(params, start_phase_s=1e-9, coarse=9, fine=20, noise=False)
    events = plant.advance(200e-9)
    rises = np.array([t for t, name, value in events if name == "fb" and value == 1])
    falls = np.array([t for t, name, value in events if name == "fb" and value == 0])
    frequency = params.frequency(9, 20)
    assert np.diff(rises).mean() == pytest.approx(40 / frequency, rel=1e-9)
    assert (falls[0] - rises[0]) == pytest.approx(20 / frequency, rel=1e-9)


# ------------------------------------------------------------------------------
# Limit cycle of the proportional path
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("division", [24, 32, 40])
@pytest.mark.parametrize("pipeline", [0, 1, 2, 3, 4])
def test_proportional_loop_limit_cycle_follows_the_pipeline(division, pipeline):
    """With the integral path held, no random source and no dither (word 32.0),
    a decision of edge n moves the phase from edge n + D + 1 on. Decisions then
    come in runs of 2D + 1 (a period of 2(2D + 1) cycles) or 2D + 2 (4(D + 1)).
    The pair acts a share r = 0.15 + t_div/T of each cycle late, since fb
    follows its DCO edge by the divider delay, so a run of L spans L - 2r
    proportional steps, and the longer cycle holds from a share 2r of the start
    phases within one step."""
    params = plain_loop(division, pipeline + DETECTOR_SHARE)
    step = linear.loop_steps(params)[0]
    late_share = DETECTOR_SHARE + DIVIDER_DELAY_S / PERIOD
    reference = _reference_for(params, 32.0)
    short, long = 2 * pipeline + 1, 2 * pipeline + 2

    longs = 0
    for start in range(20):
        run = simulate(params, 1000, 32.0, reference_hz=reference, noise=False, integral=False,
                       phase_start_s=(20 + start / 20) * step)
        lengths = run_lengths(run.decision[600:])
        assert lengths in ({short}, {long}), (start, lengths)
        length = lengths.pop()
        longs += length == long
        assert np.ptp(run.phase_s[600:]) / step == pytest.approx(length - 2 * late_share, abs=0.02)
    assert longs / 20 == pytest.approx(2 * late_share, abs=0.05)


def test_pipeline_delays_the_pair_but_not_the_retimed_decision():
    params = plain_loop(32, 2.15)
    plant = Plant(params, start_phase_s=2e-9 + 5e-12, noise=False)
    plant.apply(8, 32, 31, 0, False)
    references = 2e-9 + PERIOD * np.arange(4)
    states = []
    decisions = []
    for edge in references:
        events = plant.advance(edge + params.detector_latency_s + 1e-12, references)
        decisions += [value for _, name, value in events if name == "dec"]
        states.append(plant.pd_q)

    # late from the first edge on, and the pair follows two edges later
    assert states == [0, 0, 1, 1]
    assert decisions[:3] == [1, 1, 1]


# ------------------------------------------------------------------------------
# Linearised loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pipeline", [1, 2, 3, 4])
def test_closed_form_phase_crossover_sits_at_the_short_limit_cycle(pipeline):
    """z^-(D+1) / (1 - z^-1) reaches -180 degrees where omega (D + 1/2) = pi/2,
    at f_ref / (2(2D + 1)), the short limit cycle. A detector share of 0.01
    lowers it by about 0.6 % at D = 1. D = 0 puts it at the Nyquist frequency."""
    params = plain_loop(32, pipeline + 0.01, kp=3, ki_shift=15)
    frequencies = np.geomspace(5e6, 0.45 * REFERENCE_HZ, 20001)
    phase = np.unwrap(np.angle(linear.open_loop(params, frequencies, 1e-12)))
    assert phase[0] > -math.pi
    crossing = frequencies[np.argmax(phase < -math.pi)]
    assert crossing == pytest.approx(REFERENCE_HZ / (2 * (2 * pipeline + 1)), rel=0.01)


# Lock fraction 0.62 and not 1/4, because with the modulator's step equal to the
# fine unit a quarter repeats the modulator's pattern every two reference cycles,
# and the detector then sees too little of the dither's span for the closed form.
# Listed miss: the closed form takes the dither as random jitter at the detector.
# With the plain fraction feed the first-order pattern is periodic, and over
# seeds 5 to 8 these cases gave 1.13 to 1.29 of the closed-form bandwidth and
# 0.54 to 1.37 dB more peaking, and at division 24 seed 5 falls outside the
# 20 % and 0.7 dB held here.
PERIODIC_PATTERN = pytest.mark.xfail(strict=True, reason="listed miss: the periodic pattern of the plain "
                                     "fraction feed linearises the detector less than the closed form's random jitter")


@pytest.mark.parametrize("division, latency", [pytest.param(24, 0.15, marks=PERIODIC_PATTERN),
                                               pytest.param(24, 2.15, marks=PERIODIC_PATTERN),
                                               (40, 0.15), (40, 2.15)])
def test_jitter_transfer_matches_the_closed_form_at_other_divisions(division, latency):
    params = plain_loop(division, latency, kp=3, detector_jitter_s=0.3e-12, divider_jitter_s=0.2e-12)
    gains = jitter_transfer(params, 0.62, seed=5, frequencies_mhz=SWEEP_MHZ, cycles=32768)
    bandwidth = corner_frequency(np.array(SWEEP_MHZ) * 1e6, gains)
    expected_bandwidth, expected_peaking = linear.transfer_figures(params, linear.effective_jitter_s(params))
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.2)
    assert peaking_db(gains) == pytest.approx(expected_peaking, abs=0.7)
