# ==============================================================================
# test_rtl.py  Icarus testbenches, lint, synthesis check and d_cosim smoke
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "rtl" / "tests"
BENCH_FOLDER = ROOT / "tests" / "rtl"

BENCHES = [
    "tb_integrator",
    "tb_deserialiser",
    "tb_thermometer",
    "tb_fraction",
    "tb_timing",
    "tb_override",
    "tb_reset",
    "tb_cosim",
    "tb_cosim_trace",
    "tb_loop_inputs",
    "tb_handshake",
    "tb_watchdog",
    "tb_loss_detector",
    "tb_lock_detector",
    "tb_drift_monitor",
    "tb_registers",
    "tb_logic_reset",
    "tb_logic_start",
    "tb_logic_error",
    "tb_logic_hold",
]

# Figures of bench/cosim_smoke.sp. Times are in seconds and include the
# 250 ps d_cosim delay and the 20 ps bridges.
SMOKE_CODES = {"fine_count": 28, "frac_code": 128, "coarse_code": 10, "kp_code": 3}
SMOKE_TIMES = {"load_lag": (2.20e-9, 2.35e-9), "sdm_release": (22.20e-9, 22.35e-9)}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def run(command, timeout=300):
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout)


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    assert sources, "no SystemVerilog under rtl/"
    return [str(path) for path in sources]


# ------------------------------------------------------------------------------
# Self-checking testbenches
# ------------------------------------------------------------------------------

def bench_result(source, top, folder):
    image = folder / f"{top}.vvp"
    compiled = run([tool("iverilog"), "-g2012", "-Wall", "-I", str(BENCH_FOLDER), "-s", top,
                    "-o", str(image), *rtl_sources(), str(source)])
    messages = (compiled.stdout + compiled.stderr).strip()
    assert compiled.returncode == 0, messages
    assert messages == "", f"compiler messages:\n{messages}"

    simulated = run([tool("vvp"), "-n", str(image)])
    output = simulated.stdout + simulated.stderr
    assert simulated.returncode == 0, output
    result = re.search(r"^RESULT checks=(\d+) errors=(\d+)$", output, re.MULTILINE)
    assert result, f"no result line:\n{output[-2000:]}"
    failures = [line for line in output.splitlines() if line.startswith("FAIL")]
    return int(result.group(1)), int(result.group(2)), failures


@pytest.mark.parametrize("bench", BENCHES)
def test_bench(bench):
    BUILD.mkdir(parents=True, exist_ok=True)
    source = BENCH_FOLDER / f"{bench}.sv"
    assert source.exists(), f"missing {source}"
    checks, errors, failures = bench_result(source, bench, BUILD)
    assert errors == 0 and not failures, "\n".join(failures[:20])
    assert checks > 0


PLANTED = """`timescale 1ns / 1ps
module tb_planted;
    initial begin
        {body}
        $finish;
    end
endmodule
"""


def test_failing_bench_is_caught(tmp_path):
    source = tmp_path / "tb_planted.sv"
    source.write_text(PLANTED.format(body='$display("FAIL 0.0 ns  planted"); '
                                          '$display("RESULT checks=1 errors=1");'))
    checks, errors, failures = bench_result(source, "tb_planted", tmp_path)
    assert errors == 1 and failures


@pytest.mark.parametrize("body", ['$display("no result line");', "this is not verilog;"])
def test_broken_bench_fails(tmp_path, body):
    source = tmp_path / "tb_planted.sv"
    source.write_text(PLANTED.format(body=body))
    with pytest.raises(AssertionError):
        bench_result(source, "tb_planted", tmp_path)


# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

def test_verilator_lint():
    tool("verilator")
    linted = run(["make", "-s", "-C", "rtl", "lint"])
    assert linted.returncode == 0, linted.stdout + linted.stderr
    assert "%Warning" not in linted.stdout + linted.stderr


# ------------------------------------------------------------------------------
# Synthesis check
# ------------------------------------------------------------------------------

def synthesise(build, sources=None):
    command = ["make", "-s", "-C", "rtl", "synth", f"BUILD={build}"]
    if sources:
        command.append("SOURCES=" + " ".join(sources))
    return run(command, timeout=600)


def cell_count(stat_text):
    counts = re.findall(r"^\s*(\d+)\s+cells\s*$", stat_text, re.MULTILINE)
    assert counts, f"no cell count in:\n{stat_text[-2000:]}"
    return int(counts[-1])


def test_synthesis_has_no_latch(tmp_path):
    tool("yosys")
    synthesised = synthesise(tmp_path)
    assert synthesised.returncode == 0, (synthesised.stdout + synthesised.stderr)[-3000:]
    stat = (tmp_path / "synth_stat.txt").read_text()
    assert cell_count(stat) > 1000
    assert "DLATCH" not in stat and "$dlatch" not in stat


def test_planted_latch_fails_synthesis(tmp_path):
    tool("yosys")
    planted = tmp_path / "rtl"
    planted.mkdir()
    for source in rtl_sources():
        text = Path(source).read_text()
        if source.endswith("jasil_registers.sv"):
            marker = "always_comb begin\n        case (paddr)"
            assert marker in text
            text = text.replace(marker, "always_latch begin\n        if (psel) case (paddr)")
        (planted / Path(source).name).write_text(text)
    synthesised = synthesise(tmp_path / "build", sorted(str(path) for path in planted.glob("*.sv")))
    assert synthesised.returncode != 0
    assert "selection is not empty: t:$dlatch" in synthesised.stdout + synthesised.stderr


def test_cell_count_parser():
    assert cell_count("=== jasil_logic ===\n     3471 cells\n      161   $_ANDNOT_\n") == 3471
    with pytest.raises(AssertionError):
        cell_count("no statistics here")


# ------------------------------------------------------------------------------
# d_cosim smoke run
# ------------------------------------------------------------------------------

def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+) = (\S+)\s*", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def test_figure_parser():
    found = figures("fine_count = 28\nload_lag = 2.2811E-09\nnoise line\nx = \n")
    assert found == {"fine_count": 28.0, "load_lag": 2.2811e-09}


def test_cosim_smoke():
    tool("iverilog")
    tool("ngspice")
    built = run(["make", "-s", "-C", "rtl", "cosim"])
    assert built.returncode == 0, built.stdout + built.stderr
    assert (ROOT / "build" / "rtl" / "jasil_cosim.vvp").exists()

    # A missing ivlng, libvvp or code model leaves the figures unprinted.
    simulated = run([tool("ngspice"), "-b", "bench/cosim_smoke.sp"], timeout=600)
    log = simulated.stdout + simulated.stderr
    assert simulated.returncode == 0, log[-3000:]
    assert "d_cosim failed" not in log and "Cannot open" not in log, log[-3000:]
    found = figures(log)
    for name, value in SMOKE_CODES.items():
        assert name in found, f"{name} not printed:\n{log[-3000:]}"
        assert found[name] == value, f"{name} = {found[name]}, expected {value}"
    for name, (low, high) in SMOKE_TIMES.items():
        assert name in found, f"{name} not printed:\n{log[-3000:]}"
        assert low < found[name] < high, f"{name} = {found[name]}"
