# ==============================================================================
# test_bench_model.py  Model bench parts and figure handling
# ==============================================================================

import json
import math
from pathlib import Path

import pytest

from jasil_bench import tables
from jasil_bench import final_gear, model

from test_tables import synthetic_fit

FIT = Path(__file__).resolve().parent / "cases" / "model_fit.json"


# ------------------------------------------------------------------------------
# Figures and parts
# ------------------------------------------------------------------------------

def test_a_figure_is_read_by_key():
    assert model.figure({"lock_time_us": 14.5}, "lock_time_us", "lock_time") == 14.5


@pytest.mark.parametrize("result", [{}, {"lock_time_us": math.nan}, {"lock_time_us": math.inf}, None])
def test_a_missing_or_unfinite_figure_fails(result):
    with pytest.raises(model.PartError):
        model.figure(result, "lock_time_us", "lock_time")


def test_a_missing_package_is_an_error_not_a_zero():
    with pytest.raises(model.PartError, match="jasil.nomodule"):
        model.part("jasil.nomodule", "estimate")
    with pytest.raises(model.PartError, match="nofunction"):
        model.part("jasil_bench.tables", "nofunction")


def drift_result(**changes):
    result = {"drift_margin_pct": 30.0, "drift_lol_events": 0, "drift_phase_error_ps": 3.2,
              "cpu_s": 50.0, "wall_s": 26.0, "cases": []}
    result.update(changes)
    return result


def test_drift_prints_loss_of_lock_and_phase(monkeypatch):
    from jasil.model import figures

    monkeypatch.setattr(figures, "drift_margin", lambda params, seed: drift_result(drift_lol_events=2))
    rows = model.drift(FIT)
    assert rows["drift_lol_events"] == 2 and rows["drift_phase_error_ps"] == 3.2
    assert rows["drift_margin_pct"] == 30.0


@pytest.mark.parametrize("key", ["drift_lol_events", "drift_phase_error_ps"])
def test_drift_without_its_loss_figures_fails(monkeypatch, key):
    from jasil.model import figures

    result = drift_result()
    result.pop(key)
    monkeypatch.setattr(figures, "drift_margin", lambda params, seed: result)
    with pytest.raises(model.PartError, match=key):
        model.drift(FIT)


def test_failed_parts_are_listed_and_the_rest_still_print(capsys):
    def broken():
        raise RuntimeError("no plant")

    failed = model.run_parts([
        ("first", lambda: {"rj_ps": 0.8}),
        ("second", broken),
        ("third", lambda: {"relock_us": model.figure({"relock_us": math.nan}, "relock_us", "relock")}),
        ("fourth", lambda: {"lock_time_us": 15.0}),
    ])
    printed = capsys.readouterr()
    assert failed == ["second", "third"]
    assert "rj_ps = 0.8" in printed.out and "lock_time_us = 15" in printed.out
    assert "relock_us" not in printed.out
    assert "no plant" in printed.err


# ------------------------------------------------------------------------------
# Whole bench
# ------------------------------------------------------------------------------

@pytest.fixture
def fitted(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(tables, "build", lambda: (synthetic_fit(), {"rj_ps": 0.7}))
    monkeypatch.setattr(final_gear, "dco_part", lambda vdd: {"band": 8})
    return tmp_path


def test_the_bench_fails_when_a_part_is_missing(fitted, monkeypatch, capsys):
    monkeypatch.setattr(model, "final_gear",
                        lambda dco, fit, folder: {"jtf_bw_mhz": 2.0, "jtf_peaking_db": 1.0, "dj_pp_ps": 2.5})
    monkeypatch.setattr(model, "drift", lambda path: {"drift_margin_pct": 22.0})
    monkeypatch.setattr(model, "lock", lambda path, folder: {"lock_time_us": 15.0})

    def missing(path, folder):
        raise model.PartError("jasil_bench.logic_bench.relock is not available")

    monkeypatch.setattr(model, "relock", missing)
    with pytest.raises(model.PartError, match="relock"):
        model.run()
    out = capsys.readouterr().out
    assert (fitted / "fit.json").is_file()
    for name in ("rj_ps = 0.7", "jtf_bw_mhz = 2", "drift_margin_pct = 22", "lock_time_us = 15"):
        assert name in out
    assert "relock_us" not in out


def test_the_bench_refuses_a_fit_with_a_nan(fitted, monkeypatch):
    broken = synthetic_fit()
    broken["detector"]["latency_s"] = math.nan
    monkeypatch.setattr(tables, "build", lambda: (broken, {"rj_ps": 0.7}))
    with pytest.raises(tables.TableError):
        model.run()
