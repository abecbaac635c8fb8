# ==============================================================================
# spice.py  Deck composition and ngspice runs for command benches
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
import traceback
from pathlib import Path


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment from signoff
# ------------------------------------------------------------------------------

def _required(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run the bench through signoff")
    return value


def workdir():
    path = Path(_required("SIGNOFF_DIR"))
    if not path.is_dir():
        raise BenchError(f"run folder {path} does not exist")
    return path


def header_path():
    path = Path(_required("SIGNOFF_HEADER"))
    if not path.is_file():
        raise BenchError(f"header {path} does not exist")
    return path


def netlist_path():
    path = Path(_required("SIGNOFF_NETLIST"))
    if not path.is_file():
        raise BenchError(f"netlist {path} does not exist")
    return path


def corner():
    return {
        "name": _required("SIGNOFF_CORNER"),
        "vdd": float(_required("SIGNOFF_VDD")),
        "temp": float(_required("SIGNOFF_TEMP")),
    }


def project_root():
    return Path(__file__).resolve().parents[2]


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def header_text(temp=None, vdd=None):
    """Signoff's header with its temperature and supply replaced where given."""
    text = header_path().read_text()
    if temp is not None:
        text, count = re.subn(r"(?mi)^\.temp\s+\S+", f".temp {temp:g}", text)
        if count != 1:
            raise BenchError("header has no single .temp line to replace")
    if vdd is not None:
        text, count = re.subn(r"(?mi)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
        if count != 1:
            raise BenchError("header has no single .param vdd line to replace")
    return text


def deck(title, body, temp=None, vdd=None, params=None):
    title = title.strip().splitlines()[0]
    lines = [title, header_text(temp, vdd).rstrip(), f".include {netlist_path()}"]
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value}")
    lines.append(body.rstrip())
    if not re.search(r"(?mi)^\.end\s*$", body):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def body(name, **values):
    """Read bench/NAME and fill {key} fields; other braces are left alone."""
    text = (project_root() / "bench" / name).read_text()
    for key, value in values.items():
        text = text.replace("{" + key + "}", str(value))
    return text


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

_ERROR_LINE = re.compile(
    r"(?i)^\s*(error|fatal)\b|simulation interrupted due to error|timestep too small|"
    r"measure .* failed|no such vector|doanalyses: .*abort"
)


def ngspice_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def check_log(text, deck_path, log_path):
    bad = [line for line in text.splitlines() if _ERROR_LINE.search(line)]
    if bad:
        raise BenchError(f"ngspice reported '{bad[0].strip()}' on {deck_path}; see {log_path}")


# Largest number of batch ngspice runs at once from one bench, unlimited when unset
JOBS = "JASIL_JOBS"


def _job_slots():
    value = os.environ.get(JOBS)
    if not value:
        return None
    try:
        slots = int(value)
    except ValueError:
        raise BenchError(f"{JOBS}={value!r} is not a whole number") from None
    if slots < 1:
        raise BenchError(f"{JOBS}={value!r} must be 1 or more")
    return threading.BoundedSemaphore(slots)


_SLOTS = _job_slots()


def run(text, name, folder=None):
    folder = Path(folder) if folder else workdir()
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    if _SLOTS:
        _SLOTS.acquire()
    try:
        process = subprocess.Popen(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=ngspice_env(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
        )
        with process.stdout:
            output = process.stdout.read()
        # wait4 gives this child's own CPU, which runs of other threads leave alone
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    finally:
        if _SLOTS:
            _SLOTS.release()
    print(f"cpu {name}: {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr, flush=True)
    log_path.write_text(output)
    if process.returncode != 0:
        raise BenchError(f"ngspice exited {process.returncode} on {deck_path}; see {log_path}")
    check_log(output, deck_path, log_path)
    return folder


class Session:
    """Interactive ngspice run that a bench stops and resumes at chosen times.

    Commands go down a pipe. Each step ends with a marker file written by ngspice
    itself, so the bench reads a wrdata file only once ngspice has closed it.
    """

    POLL = 0.2

    def __init__(self, text, name, folder=None):
        self.folder = Path(folder) if folder else workdir()
        self.name = name
        self.deck_path = self.folder / f"{name}.sp"
        self.log_path = self.folder / f"{name}.log"
        self.deck_path.write_text(text)
        self.steps = 0
        self.started = False
        self.log = self.log_path.open("w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck_path.name],
            cwd=self.folder, env=ngspice_env(), stdin=subprocess.PIPE, stdout=self.log,
            stderr=subprocess.STDOUT, text=True,
        )
        self.send("set wr_singlescale", "set wr_vecnames")

    def send(self, *commands):
        if self.process.poll() is not None:
            raise BenchError(f"ngspice exited {self.process.returncode} on {self.deck_path}; "
                             f"see {self.log_path}")
        try:
            self.process.stdin.write("".join(command + "\n" for command in commands))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise BenchError(f"ngspice closed its input on {self.deck_path}; see {self.log_path}")

    def wait(self):
        """Block until every command sent so far has been carried out."""
        self.steps += 1
        marker = self.folder / f"{self.name}.step{self.steps}"
        self.send(f"shell touch {marker.name}")
        while not marker.exists():
            if self.process.poll() is not None:
                raise BenchError(f"ngspice exited {self.process.returncode} on {self.deck_path}; "
                                 f"see {self.log_path}")
            time.sleep(self.POLL)
        marker.unlink()
        self.log.flush()
        check_log(self.log_path.read_text(), self.deck_path, self.log_path)

    def advance(self, stop):
        """Run the transient on to the first time point past stop."""
        self.send("delete all", f"stop when time > {stop:.12g}", "resume" if self.started else "run")
        self.started = True
        self.wait()

    def write(self, path, vectors):
        self.send(f"wrdata {Path(path).name} {' '.join(vectors)}")
        self.wait()
        return self.folder / Path(path).name

    def close(self):
        if self.process.poll() is None:
            self.send("quit")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()
        if self.process.returncode != 0:
            raise BenchError(f"ngspice exited {self.process.returncode} on {self.deck_path}; "
                             f"see {self.log_path}")
        check_log(self.log_path.read_text(), self.deck_path, self.log_path)

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def emit(name, value):
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"figure {name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)
    return value


def simulator_seconds():
    """CPU seconds of every finished child process (the ngspice runs)."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(function):
    # the run's cost is printed for the README's table, failed runs too
    start = time.monotonic()
    failed = False
    try:
        function()
    except Exception:
        traceback.print_exc()
        failed = True
    print(f"cpu_s = {simulator_seconds():.1f}", flush=True)
    print(f"wall_s = {time.monotonic() - start:.1f}", flush=True)
    if failed:
        sys.exit(1)
