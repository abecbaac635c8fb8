# ==============================================================================
# twin_cases.py  Loop core against the model's twin, cycle for cycle
# ==============================================================================

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, Timer

from harness import Checks, read_int, thermometer_count

FB_NS = 4

# Stimulus phases as (fb cycles, decision rule, ki_shift, manual preset word or None,
# fraction hold, loop inputs held high)
PHASES = (
    (300,  "raise",  6,  None,                False, ()),
    (600,  "lower",  6,  None,                False, ()),
    (400,  "random", 6,  None,                False, ()),
    (16,   "random", 6,  (40 << 16) | 0xFFF0, False, ()),
    (200,  "raise",  4,  None,                False, ()),
    (120,  "random", 6,  None,                True,  ()),
    (200,  "lower",  3,  None,                False, ()),
    (300,  "random", 6,  None,                False, ("acquisition",)),
    (60,   "random", 6,  None,                False, ("acquisition", "aid_raise")),
    (60,   "random", 6,  None,                False, ("acquisition", "aid_lower")),
    (80,   "raise",  6,  None,                False, ("hold",)),
    (40,   "random", 6,  (20 << 16) | 0x0100, False, ("hold",)),
    (400,  "random", 14, None,                False, ()),
)
LOOP_INPUTS = ("hold", "acquisition", "aid_raise", "aid_lower")


def decision(rule, generator):
    if rule == "raise":
        return 1
    if rule == "lower":
        return 0
    return generator.randrange(2)


@cocotb.test()
async def twin_against_loop(dut):
    """jasil_loop and LoopTwin step for step, with carries up and down."""
    from jasil.model.twin import LoopTwin

    checks = Checks(dut, "twin_against_loop")
    generator = random.Random(7)
    twin = LoopTwin()

    for name in ("dec", "manual", "ovr_frac_hold") + LOOP_INPUTS:
        getattr(dut, name).value = 0
    for name in ("ovr_coarse", "ovr_fine", "ovr_frac", "ovr_kp", "gear_kp"):
        getattr(dut, name).value = 0
    dut.gear_ki_shift.value = 6
    dut.rst_n.value = 0
    Clock(dut.fb, FB_NS, unit="ns").start(start_high=False)
    await Timer(20, unit="ns")
    await FallingEdge(dut.fb)
    dut.rst_n.value = 1
    while read_int(dut.rst_loop_n) != 1:
        await FallingEdge(dut.fb)

    pending = None
    thermometer_due = False
    edges = 0
    carries_up = carries_down = 0

    schedule = [(rule, ki_shift, preset, hold, inputs)
                for cycles, rule, ki_shift, preset, hold, inputs in PHASES for _ in range(cycles)]
    for rule, ki_shift, preset, hold, inputs in schedule:
        count = thermometer_count(dut.fine)

        # Outputs of the loop edge one fb cycle back
        # The fine word still shows the count of the last midway edge.
        if pending is not None:
            checks.equal(count, twin.thermometer, f"edge {edges}: thermometer held after the loop edge")
            previous = twin.fine_count
            arguments, keywords = pending
            out = twin.step(*arguments, **keywords)
            word = read_int(dut.integrator.word)
            frac = read_int(dut.frac)
            same = word == out.word and frac == out.frac
            checks.check(same, f"edge {edges}: word {word} frac {frac}, twin word {out.word} frac {out.frac}")
            carries_up += out.fine_count > previous
            carries_down += out.fine_count < previous
            edges += 1
            thermometer_due = True
            pending = None
        # Thermometer launched at the midway edge, as the array takes it on this falling edge
        elif thermometer_due:
            checks.equal(count, twin.thermometer, f"edge {edges}: thermometer at the falling edge "
                                                  "after the midway edge")
            thermometer_due = False

        # Inputs that the next rising edge will see
        dut.gear_ki_shift.value = ki_shift
        dut.manual.value = int(preset is not None)
        if preset is not None:
            dut.ovr_fine.value = preset >> 16
            dut.ovr_frac.value = preset & 0xFFFF
        dut.ovr_frac_hold.value = int(hold)
        for name in LOOP_INPUTS:
            getattr(dut, name).value = int(name in inputs)
        if read_int(dut.timing.loop_edge) == 1:
            pair = read_int(dut.deserialiser.decisions)
            pending = (((pair >> 1) & 1, pair & 1, ki_shift, preset is not None, preset or 0, hold),
                       {"hold_mode": "hold" in inputs, "acquisition": "acquisition" in inputs,
                        "aid_raise": "aid_raise" in inputs, "aid_lower": "aid_lower" in inputs})
        dut.dec.value = decision(rule, generator)
        await FallingEdge(dut.fb)

    checks.check(edges > 1000, f"{edges} loop edges compared")
    checks.check(carries_up >= 3, f"{carries_up} carries up")
    checks.check(carries_down >= 3, f"{carries_down} carries down")
    checks.figure("edges", edges)
    checks.figure("carries_up", carries_up)
    checks.figure("carries_down", carries_down)
    checks.finish()
