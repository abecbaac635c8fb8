# ==============================================================================
# harness.py  Reference, plant link, APB driver and checks
# ==============================================================================

import heapq
import json
import math
import os
import re
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
TOP_SOURCE = ROOT / "rtl" / "jasil_logic.sv"

REFERENCE_S  = 4e-9
PCLK_NS      = 20
LINK_STEP_S  = 1e-9
APB_WAIT     = 16
MISSES_KEPT  = 20


def settings():
    return json.loads(os.environ.get("JASIL_LOGIC_SETTINGS", "{}") or "{}")


def now_s():
    return get_sim_time("ps") * 1e-12


# ------------------------------------------------------------------------------
# Checks and records
# ------------------------------------------------------------------------------

class Checks:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.count = 0
        self.missed = 0
        self.misses = []
        self.figures = {}

    def check(self, condition, what):
        self.count += 1
        if not condition:
            self.missed += 1
            if len(self.misses) < MISSES_KEPT:
                self.misses.append(what)
                self.dut._log.error("miss: %s", what)
        return bool(condition)

    def equal(self, got, want, what):
        return self.check(got == want, f"{what}: {got} where {want} is expected")

    def within(self, value, low, high, what):
        return self.check(value is not None and low <= value <= high,
                          f"{what}: {value} outside {low} to {high}")

    def figure(self, name, value):
        self.figures[name] = value
        self.dut._log.info("%s = %s", name, value)

    def finish(self):
        path = os.environ.get("JASIL_LOGIC_RECORDS")
        record = {"case": self.case, "checks": self.count, "missed": self.missed, "misses": self.misses,
                  "figures": self.figures}
        if path:
            with open(path, "a") as stream:
                stream.write(json.dumps(record) + "\n")
        assert self.count > 0, f"{self.case} made no check"
        assert not self.missed, f"{self.case}: {self.missed} of {self.count} checks missed"


# ------------------------------------------------------------------------------
# Top-level ports
# ------------------------------------------------------------------------------

_PORT = re.compile(r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", re.MULTILINE)


def top_ports(direction):
    """Names and widths of the top's ports, read from its ANSI port list."""
    text = TOP_SOURCE.read_text()
    ports = [(name, int(high) - int(low) + 1 if high else 1)
             for kind, high, low, name in _PORT.findall(text) if kind == direction]
    if not ports:
        raise RuntimeError(f"no {direction} port found in {TOP_SOURCE.name}")
    return ports


def unknown_bits(dut):
    """Output bits that read X or Z, by port."""
    found = {}
    for name, width in top_ports("output"):
        text = read_bits(getattr(dut, name))
        bad = sum(1 for bit in text if bit.lower() in "xzuw-")
        if len(text) != width:
            bad = width
        if bad:
            found[name] = bad
    return found


def read_bits(signal):
    """The signal's value as a string of 0, 1, x and z."""
    # Read through the simulator handle, because building a LogicArray on every
    # read costs ten times as much and the plant link reads at 1 GHz.
    return signal._handle.get_signal_val_binstr()


def read_int(signal):
    try:
        return int(read_bits(signal), 2)
    except ValueError:
        return None


def thermometer_count(signal):
    """Ones of a thermometer code, -1 for a word that is not one, None when unknown."""
    word = read_int(signal)
    if word is None:
        return None
    count = word.bit_count()
    return count if word == (1 << count) - 1 else -1


# ------------------------------------------------------------------------------
# Reference source
# ------------------------------------------------------------------------------

class Reference:
    """Rising edges of the reference with phase steps, sinusoidal modulation and dropouts."""

    def __init__(self, period_s=REFERENCE_S, first_s=2e-9, offset_ppm=0.0):
        self.period_s = period_s * (1 - 1e-6 * offset_ppm)
        self.first_s = first_s
        self.origin_s = 0.0
        self.index = 0
        self.steps = []
        self.modulation = (0.0, 0.0)
        self.dropouts = []

    def step(self, at_s, size_s):
        self.steps.append((at_s, size_s))

    def modulate(self, amplitude_s, frequency_hz):
        self.modulation = (amplitude_s, frequency_hz)

    def drop(self, start_s, stop_s):
        self.dropouts.append((start_s, stop_s))

    def lost(self, t_s):
        return any(start <= t_s < stop for start, stop in self.dropouts)

    def edge(self, index):
        """Time of edge index from the link's start. Steps, modulation and dropouts
        are given in simulation time."""
        ideal = self.first_s + index * self.period_s
        at_s = self.origin_s + ideal
        shift = sum(size for at, size in self.steps if at_s >= at)
        amplitude, frequency = self.modulation
        if amplitude:
            shift += amplitude * math.sin(2 * math.pi * frequency * ideal)
        return ideal + shift

    def edges(self, start_s, stop_s):
        """Edges from start_s to stop_s, both counted from the link's start."""
        found = []
        while True:
            t = self.edge(self.index)
            if t >= stop_s:
                return found
            self.index += 1
            if t >= start_s and not self.lost(self.origin_s + t):
                found.append(t)


# ------------------------------------------------------------------------------
# Plant link
# ------------------------------------------------------------------------------

class Link:
    """Runs the plant beside the logic in steps of LINK_STEP_S.

    The logic's outputs are read at the start of each step and applied to the plant,
    which returns its fb and dec events for the step. These and the reference's edges
    are then driven into the logic at their own times, rounded to 1 ps. The plant and
    the reference start at the link's own start and every time is counted in whole
    picoseconds from there, so a case runs the same wherever it falls in the simulation.
    """

    def __init__(self, dut, plant, reference, step_s=LINK_STEP_S, bias_gates_clock=True):
        self.dut = dut
        self.plant = plant
        self.reference = reference
        self.step_s = step_s
        self.bias_gates_clock = bias_gates_clock
        self.clock_held = None
        self.dead = False
        self.pending = []
        self.order = 0
        self.decisions = []
        self.decision_times = []
        self.origin_s = 0.0
        self.origin_ps = 0
        self.unknown_reads = 0
        self.not_thermometer = 0
        self.fine_count = None
        self.last = None
        self.task = None

    def start(self):
        self.origin_ps = get_sim_time("ps")
        self.origin_s = self.origin_ps * 1e-12
        self.reference.origin_s = self.origin_s
        self.reference.index = 0
        self.dut.ref_clk.value = 0
        self.dut.fb.value = 0
        self.dut.dec.value = 0
        self.task = cocotb.start_soon(self.run())
        return self

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    def hold_clock(self, held):
        self.dead = held
        self._gate_clock()

    def _gate_clock(self, bias=1):
        held = self.dead or (self.bias_gates_clock and not bias)
        if held != self.clock_held:
            self.plant.hold_clock(held)
            self.clock_held = held

    def outputs(self):
        """The logic's outputs for the plant, or the last good set where one reads unknown."""
        dut = self.dut
        values = [read_int(dut.coarse), read_int(dut.kp), read_int(dut.frac),
                  read_int(dut.load), read_int(dut.bias_en)]
        fine = thermometer_count(dut.fine)
        if None in values or fine is None:
            self.unknown_reads += 1
        elif fine < 0:
            self.not_thermometer += 1
        else:
            coarse, kp, frac, load, bias = values
            self.last = (coarse, fine, kp, frac, load)
            self.fine_count = fine
            return self.last, bias
        return self.last, values[4]

    def _push(self, t_s, name, value):
        t_ps = max(self.origin_ps + int(round(t_s * 1e12)), get_sim_time("ps"))
        heapq.heappush(self.pending, (t_ps, self.order, name, value))
        self.order += 1

    async def run(self):
        dut = self.dut
        step_ps = int(round(self.step_s * 1e12))
        elapsed_ps = 0
        half = 0.5 * self.reference.period_s
        while True:
            applied, bias = self.outputs()
            self._gate_clock(1 if bias is None else bias)
            if applied is not None:
                self.plant.apply(*applied)
            start = elapsed_ps * 1e-12
            elapsed_ps += step_ps
            stop = elapsed_ps * 1e-12
            references = self.reference.edges(start, stop)
            for edge in references:
                self._push(edge, "ref", 1)
                self._push(edge + half, "ref", 0)
            for event_s, name, value in self.plant.advance(stop, references):
                self._push(event_s, name, value)

            stop_ps = self.origin_ps + elapsed_ps
            while self.pending and self.pending[0][0] < stop_ps:
                t_ps, _, name, value = heapq.heappop(self.pending)
                wait = t_ps - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                if name == "ref":
                    dut.ref_clk.value = value
                elif name == "fb":
                    dut.fb.value = value
                elif name == "dec":
                    dut.dec.value = value
                    self.decisions.append(int(value))
                    self.decision_times.append(t_ps * 1e-12)
            wait = stop_ps - get_sim_time("ps")
            if wait > 0:
                await Timer(wait, unit="ps")


# ------------------------------------------------------------------------------
# Watchers
# ------------------------------------------------------------------------------

class Trace:
    """Times and levels of one single-bit output, from its first value on."""

    def __init__(self, signal):
        self.signal = signal
        self.times = [now_s()]
        self.levels = [read_int(signal)]
        self.task = cocotb.start_soon(self.run())

    async def run(self):
        while True:
            await self.signal.value_change
            self.times.append(now_s())
            self.levels.append(read_int(self.signal))

    def rises(self):
        return [t for t, before, after in zip(self.times[1:], self.levels, self.levels[1:])
                if before == 0 and after == 1]

    def falls(self):
        return [t for t, before, after in zip(self.times[1:], self.levels, self.levels[1:])
                if before == 1 and after == 0]

    def level(self):
        return self.levels[-1]

    def stop(self):
        self.task.cancel()


# ------------------------------------------------------------------------------
# APB3 driver
# ------------------------------------------------------------------------------

class Apb:
    """APB3 master on pclk. A transfer waits at most APB_WAIT cycles for pready."""

    def __init__(self, dut):
        self.dut = dut
        self.timeouts = 0
        self.waits = []
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def _transfer(self, address, write, data=0):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        value = None
        for cycle in range(APB_WAIT):
            await RisingEdge(dut.pclk)
            if read_int(dut.pready) == 1:
                value = read_int(dut.prdata)
                self.waits.append(cycle)
                break
        else:
            self.timeouts += 1
            value = None
        await FallingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value

    async def read(self, address):
        return await self._transfer(address, False)

    async def write(self, address, data):
        await self._transfer(address, True, data)


def start_pclk(dut):
    clock = Clock(dut.pclk, PCLK_NS, unit="ns")
    clock.start()
    return clock


async def reset(dut, hold_ns=100):
    dut.rst_n.value = 0
    await Timer(hold_ns, unit="ns")
    dut.rst_n.value = 1
    return now_s()
