# ==============================================================================
# test_spice.py  Deck composition and ngspice failure handling
# ==============================================================================

import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from jasil_bench import measure, spice
from jasil_bench.spice import BenchError

HEADER = """* tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return tmp_path


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError):
        spice.workdir()


def test_deck_replaces_temperature_and_supply(signoff_env):
    text = spice.deck("title line\nsecond", "R1 a 0 1k\n", temp=-40, vdd=1.14, params={"fine": 32})
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert ".temp -40" in lines and ".temp 27" not in lines
    assert ".param vdd=1.14" in lines and ".param vdd=1.2" not in lines
    assert ".param fine=32" in lines
    assert lines[-1] == ".end"
    assert any(line.startswith(".include") and line.endswith("cells.spice") for line in lines)
    assert spice.corner() == {"name": "tt", "vdd": 1.2, "temp": 27.0}


def test_run_passes_a_clean_deck(signoff_env):
    text = "clean\nV1 a 0 1\nR1 a 0 1k\n.op\n.control\nrun\nprint v(a)\n.endc\n.end\n"
    spice.run(text, "clean")
    assert "v(a) = 1" in (signoff_env / "clean.log").read_text()


def test_run_fails_on_an_ngspice_error(signoff_env):
    text = "broken\nV1 a 0 1\nR1 a 0 1k\n.tran 1n 10n\n.control\nrun\nmeas tran x find v(nowhere) at=5n\n.endc\n.end\n"
    with pytest.raises(BenchError):
        spice.run(text, "broken")


def test_run_reports_each_decks_own_cpu_beside_another_run(signoff_env, capsys):
    # the light deck sleeps in a shell while the heavy one computes and ends, so a
    # CPU figure taken from the process's children would give the light deck both
    heavy = "heavy\nV1 a 0 sin(0 1 1g)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1p 300n\n.endc\n.end\n"
    light = "light\nV1 a 0 1\nR1 a 0 1k\n.op\n.control\nrun\nshell sleep 3\n.endc\n.end\n"
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(spice.run, light, "light"), pool.submit(spice.run, heavy, "heavy")]
        for run in runs:
            run.result()
    seconds = {name: float(value) for name, value in re.findall(r"^cpu (\w+): ([0-9.]+) s$",
                                                                  capsys.readouterr().err, re.M)}
    assert set(seconds) == {"light", "heavy"}
    assert seconds["heavy"] > 0.3
    assert seconds["light"] < 0.2


def test_emit_rejects_nan(capsys):
    assert spice.emit("f_ghz", 8.0) == 8.0
    assert capsys.readouterr().out == "f_ghz = 8\n"
    with pytest.raises(BenchError):
        spice.emit("f_ghz", float("nan"))


def test_main_prints_cost_and_exits_on_failure(signoff_env, capsys):
    def simulate():
        spice.run("cost\nV1 a 0 1\nR1 a 0 1k\n.op\n.control\nrun\n.endc\n.end\n", "cost")

    spice.main(simulate)
    out = capsys.readouterr().out
    assert "cpu_s = " in out and "wall_s = " in out

    def broken():
        raise BenchError("deck failed")

    with pytest.raises(SystemExit) as stop:
        spice.main(broken)
    assert stop.value.code == 1
    assert "cpu_s = " in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Runs in chunks
# ------------------------------------------------------------------------------

RC_DECK = """rc in chunks
V1 a 0 pulse(0 1 0 1n 1n 4n 10n)
R1 a b 1k
C1 b 0 1p
.tran 10p 30n 0 50p
.end
"""


def test_session_stops_and_resumes(signoff_env):
    session = spice.Session(RC_DECK, "rc")
    try:
        session.advance(5e-9)
        first = measure.read_wrdata(session.write("rc_a.txt", ["v(b)"]), ["v(b)"])
        session.advance(12e-9)
        second = measure.read_wrdata(session.write("rc_b.txt", ["v(b)"]), ["v(b)"])
        session.close()
    except BaseException:
        session.kill()
        raise
    assert 5e-9 < first["time"][-1] < 5.1e-9
    assert 12e-9 < second["time"][-1] < 12.1e-9
    assert second["time"][0] == 0
    assert np.allclose(second["v(b)"][:first["time"].size], first["v(b)"])


def test_session_fails_on_an_ngspice_error(signoff_env):
    session = spice.Session(RC_DECK, "rc_bad")
    try:
        session.advance(5e-9)
        with pytest.raises(BenchError):
            session.write("rc_c.txt", ["v(nowhere)"])
    finally:
        session.kill()


def test_session_fails_when_ngspice_exits(signoff_env):
    session = spice.Session(RC_DECK, "rc_quit")
    try:
        session.send("quit")
        with pytest.raises(BenchError):
            session.advance(5e-9)
    finally:
        session.kill()


# ------------------------------------------------------------------------------
# Runs at once
# ------------------------------------------------------------------------------

def test_job_slots_unset_means_no_limit(monkeypatch):
    monkeypatch.delenv(spice.JOBS, raising=False)
    assert spice._job_slots() is None


def test_job_slots_hold_the_given_count(monkeypatch):
    monkeypatch.setenv(spice.JOBS, "2")
    slots = spice._job_slots()
    assert slots.acquire(blocking=False) and slots.acquire(blocking=False)
    assert not slots.acquire(blocking=False)


@pytest.mark.parametrize("value", ["0", "-1", "two", "1.5"])
def test_job_slots_refuse_a_garbled_count(monkeypatch, value):
    monkeypatch.setenv(spice.JOBS, value)
    with pytest.raises(spice.BenchError, match=spice.JOBS):
        spice._job_slots()
