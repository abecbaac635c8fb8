# ==============================================================================
# test_bench_final_gear.py  Small fit and figures of the final-gear bench
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from jasil_bench import final_gear, loop
from jasil.model import figures as model_figures

CASE = Path(__file__).resolve().parent / "cases" / "gear_fit.json"
CORNER = {"name": "tt", "vdd": 1.2, "temp": 27.0}


@pytest.fixture
def parts():
    case = json.loads(CASE.read_text())
    return {name: case[name] for name in ("dco", "logic", "detector", "noise")}


@pytest.fixture
def bench_dir(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ------------------------------------------------------------------------------
# Small fit
# ------------------------------------------------------------------------------

def test_given_parts_are_not_run_again(bench_dir, parts, monkeypatch):
    monkeypatch.setattr(loop, "together", lambda *calls: pytest.fail("a deck ran"))
    fit = final_gear.small_fit(CORNER, **parts)
    assert fit["dco"]["word"] == 34 and fit["dco"]["pstep_hz"] == pytest.approx(155886.058)
    assert fit["detector"]["latency_s"] == pytest.approx(615.17e-12, abs=1e-14)
    assert fit["logic"]["fine_delay_s"] == pytest.approx(356.79e-12, abs=1e-14)
    assert fit["noise"]["dco_dbc_hz_1mhz"] == pytest.approx(-106.448, abs=1e-3)
    assert (fit["corner"], fit["vdd"], fit["temp_c"], fit["division"]) == ("tt", 1.2, 27.0, 32)


def recording(parts, ran):
    """A stand-in for each part's decks that logs its name and returns the case's part."""
    def fake(name):
        def action(*arguments):
            ran.append(name)
            return parts[name]
        return action
    return fake


def test_only_the_missing_parts_run(bench_dir, parts, monkeypatch):
    ran = []
    fake = recording(parts, ran)

    monkeypatch.setattr(final_gear, "detector_part", fake("detector"))
    monkeypatch.setattr(final_gear, "noise_part", fake("noise"))
    monkeypatch.setattr(final_gear, "dco_part", lambda vdd: pytest.fail("the DCO points ran"))
    monkeypatch.setattr(final_gear, "logic_part", lambda vdd: pytest.fail("the arrival deck ran"))
    fit = final_gear.small_fit(CORNER, dco=parts["dco"], logic=parts["logic"])
    assert sorted(ran) == ["detector", "noise"]
    assert fit["detector"] == pytest.approx(parts["detector"])


def test_without_random_sources_the_noise_decks_do_not_run(bench_dir, parts, monkeypatch):
    """The loop bench's fit: no noise deck, no noise group, and a model with silent
    sources whose noiseless step matches the one built with the corner's sources."""
    ran = []
    fake = recording(parts, ran)

    monkeypatch.setattr(final_gear, "detector_part", fake("detector"))
    monkeypatch.setattr(final_gear, "noise_part", lambda *arguments: pytest.fail("a noise deck ran"))
    fit = final_gear.small_fit(CORNER, dco=parts["dco"], logic=parts["logic"], random_sources=False)
    assert ran == ["detector"] and "noise" not in fit

    from jasil.model import gear
    with pytest.raises(gear.GearError):
        gear.final_gear_parameters(fit)
    silent = gear.final_gear_parameters(fit, random_sources=False)
    assert (silent.detector_jitter_s, silent.divider_jitter_s) == (0.0, 0.0)
    full = gear.final_gear_parameters(json.loads(CASE.read_text()))
    quiet = model_figures.phase_step(silent, cycles=64, fraction=0.25)
    loud = model_figures.phase_step(full, cycles=64, fraction=0.25)
    assert list(quiet["phase_error_s"]) == list(loud["phase_error_s"])


def test_the_model_bench_noise_section_is_read_without_its_estimate_flag(bench_dir, parts):
    parts["noise"] = dict(parts["noise"], estimate=True)
    assert "estimate" not in final_gear.small_fit(CORNER, **parts)["noise"]


@pytest.mark.parametrize("section, key, value", [
    ("noise", "divider_jitter_s", None), ("detector", "window_s", None), ("dco", "unit_hz", math.nan),
    ("dco", "word", 70),
])
def test_a_missing_or_garbled_part_fails(bench_dir, parts, section, key, value):
    if value is None:
        parts[section].pop(key)
    else:
        parts[section][key] = value
    with pytest.raises(final_gear.GearFitError, match=key):
        final_gear.small_fit(CORNER, **parts)


def test_a_failed_deck_fails_the_fit(bench_dir, parts, monkeypatch):
    def broken(corner):
        raise final_gear.GearFitError("fit_bbpd: ngspice exited 1")

    monkeypatch.setattr(final_gear, "detector_part", broken)
    parts.pop("detector")
    with pytest.raises(final_gear.GearFitError, match="fit_bbpd"):
        final_gear.small_fit(CORNER, **parts)


def test_the_fit_is_written_and_read_back(bench_dir, parts):
    fit = final_gear.small_fit(CORNER, **parts)
    path = final_gear.write(fit, bench_dir)
    assert json.loads(path.read_text()) == fit


# ------------------------------------------------------------------------------
# Printed values
# ------------------------------------------------------------------------------

def test_fitted_values_known_answer(bench_dir, parts):
    values = dict(final_gear.fitted_values(final_gear.small_fit(CORNER, **parts)))
    # 7.62146 MHz + 12.121 kHz * 69 at word 34
    assert values["fit_unit_mhz"] == pytest.approx(8.457815, abs=1e-6)
    assert values["fit_pstep3_khz"] == pytest.approx(155.886, abs=1e-3)
    assert values["fit_latency_ps"] == pytest.approx(615.17, abs=0.01)
    assert values["fit_offset_ps"] == pytest.approx(-19.578, abs=0.001)


@pytest.mark.parametrize("low, high", [(1.4, 2.6), (2.6, 1.4)])
def test_both_bandwidths_print_low_first(bench_dir, parts, monkeypatch, low, high):
    result = {"jtf_bw_low_mhz": min(low, high), "jtf_bw_high_mhz": max(low, high), "jtf_peaking_db": 1.2,
              "dj_pp_ps": 2.5, "cases": [], "jtf_peaking_fraction": 0.5, "jtf_peaking_draw": 1,
              "dj_fraction": 0.25, "dj_draw": 2, "cpu_s": 40.0, "wall_s": 21.0}
    monkeypatch.setattr(model_figures, "final_gear", lambda params: result)
    rows = final_gear.figures(final_gear.small_fit(CORNER, **parts))
    assert rows[:4] == [("jtf_bw_mhz", 1.4), ("jtf_bw_mhz", 2.6), ("jtf_peaking_db", 1.2), ("dj_pp_ps", 2.5)]
    assert dict(rows[4:]) == {"gear_cases": 0, "gear_model_cpu_s": 40.0, "gear_model_wall_s": 21.0}


def test_every_case_of_the_grid_is_printed(bench_dir, parts, monkeypatch, capsys):
    cases = [{"draw": draw, "seed": draw, "fraction": fraction, "jtf_bw_mhz": 2.0 + draw,
              "jtf_peaking_db": 1.0 + fraction, "dj_pp_ps": 2.0, "cpu_s": 1.0}
             for draw in (1, 2) for fraction in (0.0, -1 / 512)]
    result = {"jtf_bw_low_mhz": 3.0, "jtf_bw_high_mhz": 4.0, "jtf_peaking_db": 1.0, "dj_pp_ps": 2.0,
              "cases": cases, "jtf_peaking_fraction": 0.0, "jtf_peaking_draw": 1, "dj_fraction": 0.0,
              "dj_draw": 1, "cpu_s": 4.0, "wall_s": 2.0}
    monkeypatch.setattr(model_figures, "final_gear", lambda params: result)
    final_gear.figures(final_gear.small_fit(CORNER, **parts))
    lines = [line for line in capsys.readouterr().err.splitlines() if line.startswith("final gear draw")]
    assert len(lines) == 4
    assert "draw 2 seed 2 lock -0.001953: 4.000 MHz" in lines[3]


def test_fitted_ratio_is_printed(bench_dir, parts):
    values = dict(final_gear.fitted_values(final_gear.small_fit(CORNER, **parts)))
    # 8.45645 MHz of dither over the 8.457815 MHz unit at word 34
    assert values["fit_dither_ratio"] == pytest.approx(8.45644968 / 8.457815, abs=1e-6)
