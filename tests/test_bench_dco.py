# ==============================================================================
# test_bench_dco.py  DCO, proportional step and coil bench computations
# ==============================================================================

import math

import numpy as np
import pytest

from jasil_bench import fit
from jasil_bench import coil, dco, pstep
from jasil_bench.measure import MeasureError

STEP_S = 2.5e-12


def tank_wave(frequency, stop, step=STEP_S, amplitude=0.55, phase=0.0):
    t = np.arange(0.0, stop, step)
    vp = 0.6 + amplitude * np.sin(2 * math.pi * frequency * t + phase)
    vn = 0.6 - amplitude * np.sin(2 * math.pi * frequency * t + phase)
    return t, vp, vn


# ------------------------------------------------------------------------------
# Tank frequency
# ------------------------------------------------------------------------------

def test_tank_frequency_known_answer():
    t, vp, vn = tank_wave(8.0e9, 1.2e-9)
    frequency = dco.tank_frequency(t, vp, vn, 0.5e-9, STEP_S)
    assert frequency == pytest.approx(fit.trap_corrected(8.0e9, STEP_S), rel=1e-5)


def test_tank_frequency_ignores_edges_before_settling():
    t, vp, vn = tank_wave(8.0e9, 1.2e-9)

    # a first part at 6 GHz must not leak into the figure
    early = t < 0.5e-9
    vp[early], vn[early] = tank_wave(6.0e9, 1.2e-9)[1][early], tank_wave(6.0e9, 1.2e-9)[2][early]
    frequency = dco.tank_frequency(t, vp, vn, 0.55e-9, STEP_S)
    assert frequency == pytest.approx(fit.trap_corrected(8.0e9, STEP_S), rel=1e-4)


def test_tank_frequency_swapped_sides_give_the_same_frequency():
    t, vp, vn = tank_wave(7.5e9, 1.2e-9)
    assert dco.tank_frequency(t, vn, vp, 0.5e-9, STEP_S) == pytest.approx(
        dco.tank_frequency(t, vp, vn, 0.5e-9, STEP_S), rel=1e-4)


def test_tank_frequency_fails_without_oscillation():
    t = np.arange(0.0, 1e-9, STEP_S)
    flat = np.full_like(t, 0.6)
    with pytest.raises(MeasureError):
        dco.tank_frequency(t, flat, flat, 0.5e-9, STEP_S)


def test_tank_frequency_fails_on_garbled_input():
    t, vp, vn = tank_wave(8.0e9, 1.2e-9)
    vp[100] = np.nan
    with pytest.raises(MeasureError):
        dco.tank_frequency(t, vp, vn, 0.5e-9, STEP_S)


# ------------------------------------------------------------------------------
# Band coverage
# ------------------------------------------------------------------------------

def ladder(bands=16, bottom=7.40e9, step=50e6, span=540e6):
    lows = bottom + step * np.arange(bands)
    return lows, lows + span


def test_band_figures_known_answer():
    lows, highs = ladder()
    figures = dco.band_figures(lows, highs)
    assert figures["low"] == pytest.approx(7.40e9)
    assert figures["high"] == pytest.approx(7.40e9 + 15 * 50e6 + 540e6)
    assert figures["overlap"] == pytest.approx(490e6)
    assert figures["step"] == pytest.approx(50e6)


@pytest.mark.parametrize("pair", [3, 11])
def test_band_overlap_takes_the_smallest_pair(pair):
    lows, highs = ladder()
    lows[pair + 1] += 200e6
    highs[pair + 1] += 200e6
    figures = dco.band_figures(lows, highs)
    assert figures["overlap"] == pytest.approx(290e6)


def test_band_overlap_order_of_values_does_not_matter():
    lows, highs = ladder()
    highs_a = highs.copy()
    highs_a[2] -= 100e6
    highs_a[9] -= 300e6
    highs_b = highs.copy()
    highs_b[2] -= 300e6
    highs_b[9] -= 100e6
    assert dco.band_figures(lows, highs_a)["overlap"] == pytest.approx(190e6)
    assert dco.band_figures(lows, highs_b)["overlap"] == pytest.approx(190e6)


def test_band_gap_is_negative():
    lows, highs = ladder(step=600e6)
    assert dco.band_figures(lows, highs)["overlap"] == pytest.approx(-60e6)


@pytest.mark.parametrize("where", [0, 15])
def test_band_extremes_found_anywhere(where):
    lows, highs = ladder()
    lows[where] = 7.0e9
    highs[where] = 9.5e9
    figures = dco.band_figures(lows, highs)
    assert figures["low"] == pytest.approx(7.0e9)
    assert figures["high"] == pytest.approx(9.5e9)


@pytest.mark.parametrize("lows, highs", [
    ([], []),
    ([7.4e9], [7.9e9]),
    ([7.4e9, 7.45e9], [7.9e9]),
    ([7.4e9, float("nan")], [7.9e9, 7.95e9]),
    ([7.4e9, 7.45e9], [7.9e9, 7.3e9]),
    ([-7.4e9, 7.45e9], [7.9e9, 7.95e9]),
])
def test_band_figures_fail_on_missing_or_garbled_input(lows, highs):
    with pytest.raises(MeasureError):
        dco.band_figures(lows, highs)


# ------------------------------------------------------------------------------
# Control levels
# ------------------------------------------------------------------------------

def test_point_levels():
    levels = dco.point(9, 33, dither=1, kp=3, pd=1)
    assert [levels[f"c{bit}"] for bit in (3, 2, 1, 0)] == [1, 0, 0, 1]
    assert [levels[f"k{bit}"] for bit in (4, 3, 2, 1, 0)] == [0, 0, 0, 1, 1]
    assert (levels["fine"], levels["dither"], levels["pd"]) == (33, 1, 1)


@pytest.mark.parametrize("codes", [(16, 32), (-1, 32), (8, 64), (8, 65), (8, -1)])
def test_point_rejects_codes_out_of_range(codes):
    with pytest.raises(ValueError):
        dco.point(*codes)


# ------------------------------------------------------------------------------
# Proportional step
# ------------------------------------------------------------------------------

def parallel_tank(capacitance, inductance=1e-9, points=201, span=(7e9, 9e9)):
    frequency = np.linspace(*span, points)
    omega = 2 * math.pi * frequency
    return frequency, omega * capacitance - 1.0 / (omega * inductance)


def test_tank_resonance_known_answer():
    frequency, susceptance = parallel_tank(400e-15)
    f0, capacitance = pstep.tank_resonance(frequency, susceptance)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(1e-9 * 400e-15)), rel=1e-4)
    assert capacitance == pytest.approx(400e-15, rel=1e-3)


def test_capacitance_difference_gives_the_step_and_its_sign():
    f_early, b_early = parallel_tank(400e-15)
    f_late, b_late = parallel_tank(400e-15 - 155e-18)
    f0, tank = pstep.tank_resonance(f_early, b_early)
    delta = pstep.capacitance_at(f_late, b_late, f0) - pstep.capacitance_at(f_early, b_early, f0)
    assert delta == pytest.approx(-155e-18, rel=1e-6)

    # less capacitance when late must raise the frequency
    step = -0.5 * f0 * delta / tank
    exact = 1 / (2 * math.pi * math.sqrt(1e-9 * (400e-15 - 155e-18))) - f0
    assert step == pytest.approx(exact, rel=2e-3)
    assert pstep.sign(step) == 1
    assert pstep.sign(-step) == -1
    assert pstep.sign(0.0) == 0


def test_phase_per_cycle_known_answer():
    # 1.6 MHz between early and late at 8 GHz moves 0.4 ps per 4 ns cycle
    assert pstep.phase_per_cycle_ps(1.6e6, 8.0e9) == pytest.approx(0.4)
    assert pstep.phase_per_cycle_ps(-1.6e6, 8.0e9) == pytest.approx(-0.4)
    assert pstep.phase_per_cycle_ps(1.6e6, 8.0e9, reference_s=8e-9) == pytest.approx(0.8)


def test_phase_per_cycle_fails_on_bad_tank():
    with pytest.raises(MeasureError):
        pstep.phase_per_cycle_ps(1.6e6, 0.0)


def test_tank_resonance_fails_without_a_single_crossing():
    frequency, susceptance = parallel_tank(400e-15, span=(9e9, 10e9))
    with pytest.raises(MeasureError):
        pstep.tank_resonance(frequency, susceptance)
    frequency, susceptance = parallel_tank(400e-15)
    with pytest.raises(MeasureError):
        pstep.tank_resonance(frequency[::-1], susceptance[::-1])
    susceptance[50] = np.inf
    with pytest.raises(MeasureError):
        pstep.tank_resonance(frequency, susceptance)


def test_capacitance_outside_the_sweep_fails():
    frequency, susceptance = parallel_tank(400e-15)
    with pytest.raises(MeasureError):
        pstep.capacitance_at(frequency, susceptance, 9.5e9)


# ------------------------------------------------------------------------------
# Step per unit pair of the kp groups
# ------------------------------------------------------------------------------

def group_steps(per_pair=50e3, **changed):
    steps = {kp: per_pair * kp for kp in pstep.KP_GROUPS}
    for name, value in changed.items():
        steps[int(name[2:])] = value
    return steps


def test_group_spread_known_answer():
    assert pstep.group_spread_pct(group_steps()) == pytest.approx(0.0, abs=1e-12)

    # kp 1 at 40 kHz against 50 kHz elsewhere: mean 48 kHz, worst 8 kHz off
    assert pstep.group_spread_pct(group_steps(kp1=40e3)) == pytest.approx(100 * 8 / 48)

    # the figure is per unit pair, so a group of 16 pairs at 16 x 55 kHz is 5 kHz off
    assert pstep.group_spread_pct(group_steps(kp16=16 * 55e3)) == pytest.approx(100 * 4 / 51)


def test_group_spread_sees_a_group_at_twice_its_share():
    # kp 2 doubled: mean 60 kHz, 40 kHz off
    assert pstep.group_spread_pct(group_steps(kp2=200e3)) == pytest.approx(100 * 40 / 60)
    assert pstep.group_spread_pct(group_steps(kp2=50e3)) == pytest.approx(100 * 20 / 45)


@pytest.mark.parametrize("low, high", [(1, 16), (16, 1), (4, 8), (8, 4)])
def test_group_spread_takes_the_worst_group_in_either_order(low, high):
    # 45 and 65 kHz against 50: mean 52 kHz, the high group 13 kHz off
    steps = group_steps(**{f"kp{low}": 45e3 * low, f"kp{high}": 65e3 * high})
    assert pstep.group_spread_pct(steps) == pytest.approx(100 * 13 / 52)

    # 35 and 55 kHz against 50: mean 48 kHz, the low group 13 kHz off
    steps = group_steps(**{f"kp{low}": 35e3 * low, f"kp{high}": 55e3 * high})
    assert pstep.group_spread_pct(steps) == pytest.approx(100 * 13 / 48)


@pytest.mark.parametrize("steps", [
    {},
    {1: 50e3, 2: 100e3, 4: 200e3, 8: 400e3},
    {1: 50e3, 2: 100e3, 4: 200e3, 8: 400e3, 16: 800e3, 32: 1.6e6},
    [50e3, 100e3, 200e3, 400e3, 800e3],
    None,
    group_steps(kp1=float("nan")),
    group_steps(kp4=float("inf")),
    group_steps(kp8="400e3"),
    group_steps(kp16=None),
    group_steps(kp2=True),
])
def test_group_spread_fails_on_missing_or_garbled_steps(steps):
    with pytest.raises(MeasureError):
        pstep.group_spread_pct(steps)


def test_group_spread_of_a_reversed_path_keeps_its_size():
    # the sign row judges the sign, and a group that disagrees in sign stands out
    steps = {kp: -value for kp, value in group_steps(kp1=40e3).items()}
    assert pstep.group_spread_pct(steps) == pytest.approx(100 * 8 / 48)
    steps = group_steps(kp4=-4 * 50e3)
    assert pstep.group_spread_pct(steps) == pytest.approx(100 * 80 / 30)


def test_group_spread_fails_without_a_step():
    with pytest.raises(MeasureError):
        pstep.group_spread_pct({kp: 0.0 for kp in pstep.KP_GROUPS})


# ------------------------------------------------------------------------------
# Coil
# ------------------------------------------------------------------------------

def coil_admittances(frequency, inductance=1e-9, resistance=5.0265, shunt=15e-15):
    omega = 2 * math.pi * frequency
    series = 1.0 / (resistance + 1j * omega * inductance)
    differential = series + 1j * omega * shunt / 2
    common = 1j * omega * 2 * shunt
    return differential, common


def test_coil_figures_known_answer():
    frequency = np.array([7.9e9, 8.0e9, 8.1e9])
    differential, common = coil_admittances(frequency)
    figures = coil.coil_figures(frequency, differential, common, 8.0e9)
    assert figures["q"] == pytest.approx(10.0, rel=1e-4)
    assert figures["l"] == pytest.approx(1e-9, rel=1e-6)
    assert figures["shunt"] == pytest.approx(15e-15, rel=1e-6)


def test_coil_figures_follow_the_resistance():
    frequency = np.array([7.9e9, 8.0e9, 8.1e9])
    differential, common = coil_admittances(frequency, resistance=2 * 5.0265)
    assert coil.coil_figures(frequency, differential, common, 8.0e9)["q"] == pytest.approx(5.0, rel=1e-4)


def test_coil_figures_fail_on_garbled_input():
    frequency = np.array([7.9e9, 8.0e9, 8.1e9])
    differential, common = coil_admittances(frequency)
    with pytest.raises(MeasureError):
        coil.coil_figures(frequency, differential, common, 9.0e9)
    with pytest.raises(MeasureError):
        coil.coil_figures(frequency[:2], differential, common, 8.0e9)
    capacitive = 1j * 2 * math.pi * frequency * 1e-12
    with pytest.raises(MeasureError):
        coil.coil_figures(frequency, capacitive, common, 8.0e9)
