# ==============================================================================
# lock_cases.py  Lock and relock times for the model bench
# ==============================================================================

import cocotb

import harness
import scenario
from harness import Checks, Reference, now_s
from scenario import BAND_STEP_HZ, Bench

# Twice the specification's lock time, so a slow start is measured rather than cut off
# and a relock is measured from a start that missed 20 us
GRID_LOCK_LIMIT_S = 40e-6


@cocotb.test()
async def lock_grid(dut):
    """Cold start to lock over a grid of starting phase and centre shift."""
    checks = Checks(dut, "lock_grid")
    grid = harness.settings().get("grid") or [[0.0, 0.0]]
    limit_s = harness.settings().get("limit_us", GRID_LOCK_LIMIT_S * 1e6) * 1e-6
    fit = scenario.fit_dict()
    pclk = harness.start_pclk(dut)
    points = []
    for phase, shift in grid:
        moved = scenario.shifted(fit, shift_hz=shift * BAND_STEP_HZ)
        bench = Bench(dut, "lock_grid", fit=moved, start_phase_s=phase * harness.REFERENCE_S, pclk=pclk)
        bench.checks = checks
        lock_s = await scenario.cold_lock(bench, limit_s=limit_s)
        points.append({"phase": phase, "shift": shift,
                       "lock_time_us": None if lock_s is None else round(lock_s * 1e6, 3)})
        bench.link_checks()
        bench.stop()
        await cocotb.triggers.Timer(100, unit="ns")
    checks.figure("grid", points)
    checks.finish()


@cocotb.test()
async def relock(dut):
    """Relock after a 2 us loss of the reference in the final gear."""
    reference = Reference()
    bench = Bench(dut, "relock", fit=scenario.fit_dict(), reference=reference)
    checks = bench.checks
    await scenario.final_gear_settled(bench, GRID_LOCK_LIMIT_S)
    start = now_s()
    reference.drop(start, start + 2e-6)
    relock_s = await scenario.relock_after(bench, start, start + 2e-6)
    checks.check(relock_s is not None, "relocked after the loss")
    checks.figure("relock_limit_us", round(scenario.RELOCK_LIMIT_S * 1e6, 3))
    if relock_s is not None:
        checks.figure("relock_us", round(relock_s * 1e6, 3))
    bench.link_checks()
    bench.stop()
    checks.finish()
