# ==============================================================================
# test_bench_ten_cycle.py  Known answers for the ten-cycle bench
# ==============================================================================

import math

import numpy as np
import pytest

from jasil_bench import spice
from jasil_bench import ten_cycle
from jasil_bench.measure import MeasureError

VDD = 1.2
DCO_HZ = 8.0e9
STEP = 0.5e-12


def logic_wave(t, rises, falls, edge=20e-12):
    """Logic wave with straight edges centred on the given times."""
    wave = np.zeros_like(t)
    for time, kind in sorted([(rise, 1) for rise in rises] + [(fall, -1) for fall in falls]):
        wave = wave + kind * np.clip((t - (time - edge / 2)) / edge, 0.0, 1.0)
    return np.clip(wave, 0.0, 1.0) * VDD


# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settled_value_exponential_known_answer(sign):
    final, size, ratio = 0.42, sign * 0.03, 0.5
    means = [final + size * ratio ** k for k in range(3)]
    assert ten_cycle.settled_value(means) == pytest.approx(final, abs=1e-12)


def test_settled_value_caps_slow_settling():
    final, size, ratio = 0.42, 0.03, 0.95
    means = [final + size * ratio ** k for k in range(3)]
    after = means[2] - means[1]
    assert ten_cycle.settled_value(means) == pytest.approx(means[2] + 4 * after)


@pytest.mark.parametrize("means", [[0.40, 0.41, 0.405], [0.40, 0.41, 0.43], [0.4, 0.4, 0.4]])
def test_settled_value_keeps_last_mean_when_not_settling(means):
    assert ten_cycle.settled_value(means) == pytest.approx(means[2])


@pytest.mark.parametrize("means", [[0.4, 0.41], [0.4, float("nan"), 0.41], [0.4, 0.41, 0.42, 0.43]])
def test_settled_value_rejects_garbled_means(means):
    with pytest.raises(MeasureError):
        ten_cycle.settled_value(means)


def test_coil_current_peaks_where_inductor_voltage_falls():
    t = np.arange(0.0, 1e-9, 0.1e-12)
    tank = 0.5 + 0.3 * np.cos(2 * math.pi * DCO_HZ * t)
    mid = tank - 0.01 * np.sin(2 * math.pi * DCO_HZ * t)
    peaks = ten_cycle.coil_current_peaks(t, tank, mid)

    # v_L = 0.01 sin(wt) falls through zero at wt = pi, never at wt = 0
    expected = (0.5 + np.arange(8)) / DCO_HZ
    assert peaks.size == 8
    assert np.allclose(peaks, expected, atol=0.01e-12)


def test_start_values_samples_at_the_peaks_and_extrapolates():
    t = np.arange(0.0, 6e-9, 0.5e-12)
    phase = 2 * math.pi * DCO_HZ * t
    tank_p = 0.5 + 0.3 * np.cos(phase)
    data = {
        "time": t,
        "v(xchip.tank_p)": tank_p,
        "v(xchip.xcoil.mid)": tank_p - 0.01 * np.sin(phase),
        "v(gate)": 0.8 + 0.2 * np.cos(phase) + 0.05 * np.exp(-t / 2e-9),
    }
    windows = [(0.0, 2e-9), (2e-9, 4e-9), (4e-9, 6e-9)]
    values = ten_cycle.start_values(data, ["gate"], windows)

    # at the peaks cos(phase) = -1, and the decay is extrapolated away
    assert values["gate"] == pytest.approx(0.6, abs=2e-4)


def test_start_values_needs_peaks_in_every_window():
    t = np.arange(0.0, 2e-9, 0.5e-12)
    phase = 2 * math.pi * DCO_HZ * t
    data = {"time": t, "v(xchip.tank_p)": np.cos(phase), "v(xchip.xcoil.mid)": np.cos(phase) - np.sin(phase),
            "v(node)": np.ones_like(t)}
    with pytest.raises(MeasureError):
        ten_cycle.start_values(data, ["node"], [(0.0, 1e-9), (1e-9, 2e-9), (2e-9, 3e-9)])


def test_start_lines_hold_every_value():
    values = {f"xchip.n{index}": 0.1 * index for index in range(6)}
    text = ten_cycle.start_lines(values)
    assert text.count(".ic") == 2
    assert "v(xchip.n5)=0.5" in text


def test_driver_delay_known_answer_and_missing_edge():
    t = np.arange(0.0, 4e-9, STEP)
    pin = logic_wave(t, [2.045e-9], [3.5e-9])
    assert ten_cycle.driver_delay(t, pin, 2e-9, VDD) == pytest.approx(45e-12, abs=0.01e-12)
    with pytest.raises(MeasureError):
        ten_cycle.driver_delay(t, np.zeros_like(t), 2e-9, VDD)
    late = logic_wave(t, [2.8e-9], [3.5e-9])
    with pytest.raises(MeasureError):
        ten_cycle.driver_delay(t, late, 2e-9, VDD)


# ------------------------------------------------------------------------------
# Code search and deck text
# ------------------------------------------------------------------------------

def test_next_codes_moves_fine_and_band():
    assert ten_cycle.next_codes(8, 32, 8.0e9 - 3 * ten_cycle.UNIT_HZ, 8.0e9) == (8, 35)
    assert ten_cycle.next_codes(8, 32, 8.0e9 + 3 * ten_cycle.UNIT_HZ, 8.0e9) == (8, 29)
    assert ten_cycle.next_codes(8, 54, 8.0e9 - 5 * ten_cycle.UNIT_HZ, 8.0e9) == (9, 52)
    assert ten_cycle.next_codes(8, 10, 8.0e9 + 5 * ten_cycle.UNIT_HZ, 8.0e9) == (7, 12)
    assert ten_cycle.next_codes(15, 60, 7.0e9, 8.0e9) == (15, 64)


def test_control_levels_codes_and_range():
    levels = ten_cycle.control_levels(9, 3, 31)
    assert [levels[f"coarse{bit}"] for bit in range(4)] == [1, 0, 0, 1]
    assert [levels[f"fine{unit}"] for unit in range(5)] == [1, 1, 1, 0, 0]
    assert all(levels[f"kp{bit}"] == 1 for bit in range(5))
    assert levels["sdm_rst_b"] == 0
    with pytest.raises(spice.BenchError):
        ten_cycle.control_levels(16, 32, 31)
    with pytest.raises(spice.BenchError):
        ten_cycle.control_levels(8, 65, 31)


def test_lock_control_places_reference_late_of_balance():
    text = ten_cycle.lock_control("w.txt", VDD, 3e5, -9.6e-12, 45e-12, 10)
    assert "let tref = 32/(1/tdco + 300000)" in text
    assert "let t0 = first - (-9.6e-12) - (4.5e-11)" in text
    assert "let last = t0 + 10*tref + 0.3n" in text
    assert text.index("stop when time = $&last") < text.index("resume")


def test_log_value_reads_and_rejects():
    log = "first_fb_edge = 6.25e-09\nreference_period = garbled\n"
    assert ten_cycle.log_value(log, "first_fb_edge") == pytest.approx(6.25e-9)
    with pytest.raises(spice.BenchError):
        ten_cycle.log_value(log, "reference_period")
    with pytest.raises(spice.BenchError):
        ten_cycle.log_value(log, "dco_period")


def test_arguments_defaults_and_development_runs():
    options = ten_cycle.arguments([])
    assert (options.steps, options.cycles) == (ten_cycle.STEPS_PER_CYCLE, ten_cycle.REFERENCE_CYCLES)
    options = ten_cycle.arguments(["--cycles", "3", "--steps", "100"])
    assert (options.steps, options.cycles) == (100, 3)
    with pytest.raises(spice.BenchError):
        ten_cycle.run(["--steps", "20"])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_decisions_at_levels_and_unsettled():
    t = np.arange(0.0, 10e-9, STEP)
    q = logic_wave(t, [2e-9, 6e-9], [4e-9])
    assert list(ten_cycle.decisions_at(t, q, [1e-9, 3e-9, 5e-9, 7e-9], VDD)) == [0, 1, 0, 1]

    # swapped outputs read the opposite way
    assert list(ten_cycle.decisions_at(t, VDD - q, [1e-9, 3e-9], VDD)) == [1, 0]
    with pytest.raises(MeasureError):
        ten_cycle.decisions_at(t, np.full_like(t, 0.5 * VDD), [1e-9], VDD)
    with pytest.raises(MeasureError):
        ten_cycle.decisions_at(t, q, [11e-9], VDD)


def test_free_frequency_and_drift_sign():
    t = np.arange(0.0, 4e-9, 0.2e-12)
    chirp = 1e15
    phase = 2 * math.pi * (DCO_HZ * t + 0.5 * chirp * t ** 2)
    frequency, drift = ten_cycle.free_frequency(t, np.sin(phase), 1e-9, 3e-9)
    assert frequency == pytest.approx(DCO_HZ + chirp * 2e-9, rel=2e-5)
    assert drift == pytest.approx(chirp * 1e-9, rel=0.1)
    _, falling = ten_cycle.free_frequency(t, np.sin(2 * math.pi * (DCO_HZ * t - 0.5 * chirp * t ** 2)), 1e-9, 3e-9)
    assert falling == pytest.approx(-chirp * 1e-9, rel=0.1)


def loop_record(decisions, step_hz=1.6e6, offset=20e-12, power=20e-3):
    """Waveforms of a loop whose DCO runs half a step above or below 32 f_ref from
    0.4 ns after each reference edge, with the divided clock taken from the DCO."""
    reference_period = 4e-9
    f0 = 32 / reference_period
    first = 2e-9
    t = np.arange(0.0, first + reference_period * (len(decisions) + 0.5), 0.2e-12)
    frequency = np.full_like(t, f0)
    q = np.zeros_like(t)
    for cycle, decision in enumerate(decisions):
        acting = t >= first + cycle * reference_period + 0.4e-9
        frequency[acting] = f0 + (0.5 if decision else -0.5) * step_hz
        q[acting] = decision * VDD
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(t))])

    # a rising zero crossing of the tank offset seconds after the first reference edge
    phase += 2 * math.pi * 100 - np.interp(first + offset, t, phase)
    tank = np.sin(phase)
    rises = first + reference_period * np.arange(len(decisions) + 1)
    dco_rises = np.interp(2 * math.pi * np.arange(1, int(phase[-1] / (2 * math.pi)) + 1), phase, t)
    start = int(np.argmin(np.abs(dco_rises - (first + offset)))) % 32
    fb_rises = dco_rises[start::32]
    return {
        "time": t, "v(xchip.tank_p)": 0.5 + 0.3 * tank, "v(xchip.tank_n)": 0.5 - 0.3 * tank,
        "v(ref_clk)": logic_wave(t, rises, rises + 2e-9), "v(fb)": logic_wave(t, fb_rises, fb_rises + 2e-9),
        "v(xchip.pd_q)": q,
        "i(vdda)": np.full_like(t, -0.75 * power / VDD), "i(vddd)": np.full_like(t, -0.25 * power / VDD),
    }, rises


def test_lock_figures_known_answer():
    decisions = [1, 1, 0, 0, 1, 0]
    data, rises = loop_record(decisions)
    figures = ten_cycle.lock_figures(data, VDD, rises[0], cycles=len(decisions))
    assert list(figures["counts"]) == [32] * len(decisions)
    assert list(figures["decisions"]) == decisions
    assert figures["power"] == pytest.approx(20e-3, rel=1e-6)
    assert figures["offsets"][0] == pytest.approx(20e-12, abs=0.05e-12)

    # 0.8 MHz at 8 GHz for 3.6 ns moves the phase by 0.36 ps, plus 0.04 ps from the
    # decision before for the first 0.4 ns of each cycle
    previous = [0] + decisions[:-1]
    expected = [0.36 * (1 if d else -1) + (0.04 * (1 if p else -1) if k else 0.0)
                for k, (d, p) in enumerate(zip(decisions, previous))]
    assert np.allclose(figures["advances"] * 1e12, expected, atol=0.005)
    correction = ten_cycle.correction_figure(figures["advances"], figures["decisions"]) * 1e12
    assert 0.3 < correction < 0.42


def test_lock_figures_reverse_path_gives_negative_correction():
    decisions = [1, 0, 1, 0]
    data, rises = loop_record(decisions)
    figures = ten_cycle.lock_figures(data, VDD, rises[0], cycles=len(decisions))
    assert ten_cycle.correction_figure(figures["advances"], 1 - figures["decisions"]) < -0.3e-12


def test_lock_figures_needs_every_reference_edge():
    data, rises = loop_record([1, 0, 1])
    with pytest.raises(MeasureError):
        ten_cycle.lock_figures(data, VDD, rises[0], cycles=4)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1], [0, 0, 0]])
def test_correction_figure_fails_on_one_sided_record(decisions):
    with pytest.raises(spice.BenchError):
        ten_cycle.correction_figure(np.full(len(decisions), 0.3e-12), decisions)


@pytest.mark.parametrize("order", [[1, 0, 0, 1], [0, 1, 1, 0]])
def test_correction_figure_either_order(order):
    advances = np.where(np.asarray(order) == 1, 0.5e-12, -0.1e-12)
    assert ten_cycle.correction_figure(advances, order) == pytest.approx(0.3e-12)


# ------------------------------------------------------------------------------
# Operating point retry
# ------------------------------------------------------------------------------

DECK = "* deck\n.options method=trap\n.tran 1p 1n\n.end\n"


@pytest.fixture
def fake_run(tmp_path, monkeypatch):
    """spice.run that fails with the given log texts in turn, then passes, and keeps the decks."""
    monkeypatch.setattr(spice, "workdir", lambda: tmp_path)
    calls = []

    def install(*logs):
        pending = list(logs)

        def run(text, name, folder=None):
            calls.append(text)
            if pending:
                (tmp_path / f"{name}.log").write_text(pending.pop(0))
                raise spice.BenchError(f"ngspice exited 1 on {name}.sp")
            return tmp_path
        monkeypatch.setattr(spice, "run", run)
        return calls
    return install


def test_run_deck_takes_the_node_shunt_first(fake_run, capsys):
    calls = fake_run()
    ten_cycle.run_deck(DECK, "settle0")
    assert calls == [DECK.replace(".options method=trap\n", ".options method=trap rshunt=1e10\n")]
    assert "settle0_op_shunt_ohm = 1e10" in capsys.readouterr().out


def test_run_deck_retries_without_the_shunt(fake_run, capsys):
    calls = fake_run("Error: The operating point could not be simulated successfully.\n")
    ten_cycle.run_deck(DECK, "settle1")
    assert len(calls) == 2
    assert calls[1] == DECK
    assert "settle1_op_shunt_ohm = 0" in capsys.readouterr().out


def test_run_deck_tries_the_gmin_steps_last(fake_run, capsys):
    failed = "Error: The operating point could not be simulated successfully.\n"
    calls = fake_run(failed, failed)
    ten_cycle.run_deck(DECK, "settle0")
    assert len(calls) == 3
    assert ".options method=trap gminsteps=50\n" in calls[2] and "rshunt" not in calls[2]
    out = capsys.readouterr().out
    assert "settle0_op_shunt_ohm = 0" in out and "settle0_op_gmin_steps = 50" in out


def test_run_deck_raises_other_failures_and_a_third_failure(fake_run):
    fake_run("Error: no such vector v(fb)\n")
    with pytest.raises(spice.BenchError):
        ten_cycle.run_deck(DECK, "settle1")
    failed = "Error: The operating point could not be simulated successfully.\n"
    calls = fake_run(failed, failed, failed)
    before = len(calls)
    with pytest.raises(spice.BenchError):
        ten_cycle.run_deck(DECK, "settle1")
    assert len(calls) - before == 3


def test_run_deck_refuses_a_deck_without_the_options_line(fake_run):
    fake_run("Error: The operating point could not be simulated successfully.\n")
    with pytest.raises(spice.BenchError):
        ten_cycle.run_deck("* deck\n.tran 1p 1n\n.end\n", "settle1")
