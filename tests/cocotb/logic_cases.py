# ==============================================================================
# logic_cases.py  Self-checking cases of jasil_logic around the plant
# ==============================================================================

import cocotb
from cocotb.triggers import Timer

import harness
import registers
import scenario
from harness import Checks, Reference, now_s
from scenario import Bench, cold_lock, final_gear_settled

STATE = registers.STATE
LOCK_LIMIT_S = scenario.LOCK_LIMIT_S
SEARCH_LIMIT_S = 12e-6
MID_WORD = 32


def sane_codes(checks, codes, coarse, label):
    checks.check(codes is not None, f"{label}: CODES read")
    if codes is None:
        return
    checks.equal(codes["coarse"], coarse, f"{label}: coarse band")
    checks.within(codes["fine"], MID_WORD - 8, MID_WORD + 8, f"{label}: fine word")


# ------------------------------------------------------------------------------
# Reset
# ------------------------------------------------------------------------------

@cocotb.test()
async def reset_outputs(dut):
    """Every output bit is known in reset, at release and after the start-up."""
    bench = Bench(dut, "reset_outputs")
    checks = bench.checks
    bench.pclk = harness.start_pclk(dut)
    dut.rst_n.value = 0
    for name, _ in harness.top_ports("input"):
        if name not in ("ref_clk", "fb", "dec", "pclk", "rst_n"):
            getattr(dut, name).value = 0
    await Timer(1, unit="ns")

    unknown = {}
    for label, wait_ns in (("in reset with no clock", 0), ("in reset with clocks", 200)):
        if wait_ns:
            bench.link = harness.Link(dut, bench.plant, bench.reference, bias_gates_clock=False).start()
            await Timer(wait_ns, unit="ns")
        found = harness.unknown_bits(dut)
        checks.equal(found, {}, f"unknown outputs {label}")
        for name, bits in found.items():
            unknown[name] = max(unknown.get(name, 0), bits)

    dut.rst_n.value = 1
    for label, wait_ns in (("at release", 20), ("1 us after release", 1000)):
        await Timer(wait_ns, unit="ns")
        found = harness.unknown_bits(dut)
        checks.equal(found, {}, f"unknown outputs {label}")
        for name, bits in found.items():
            unknown[name] = max(unknown.get(name, 0), bits)

    bench.link.stop()
    checks.figure("unknown_outputs", sum(unknown.values()))
    checks.finish()


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

@cocotb.test()
async def cold_start(dut):
    """Cold start through both gears to lock on the nominal plant."""
    bench = Bench(dut, "cold_start")
    checks = bench.checks
    lock_s = await cold_lock(bench)

    status = await bench.status()
    checks.check(status is not None and status["locked"] == 1, f"STATUS locked ({status})")
    checks.check(status is not None and status["band_error"] == 0 and status["lol"] == 0,
                 f"no band error or loss of lock ({status})")
    checks.equal(harness.read_int(dut.alert), 0, "alert")
    sane_codes(checks, await bench.codes(), 8, "at lock")
    checks.within(harness.read_int(dut.kp), 3, 3, "kp in the final gear")
    if lock_s is not None:
        checks.figure("lock_time_us", round(lock_s * 1e6, 3))
        checks.within(lock_s * 1e6, 0.5, 20.0, "lock time (us)")
    bench.link_checks()
    bench.stop()
    checks.finish()


@cocotb.test()
async def band_search_fails(dut):
    """A plant whose bands all lie below the target ends in the error state."""
    fit = scenario.shifted(scenario.fit_dict(), shift_hz=-1.0e9)
    bench = Bench(dut, "band_search_fails", fit=fit)
    checks = bench.checks
    await bench.start()

    fine_seen = set()
    states = []
    stop = now_s() + SEARCH_LIMIT_S
    status = None
    while now_s() < stop:
        status = await bench.status()
        if status is not None:
            if not states or states[-1] != status["state"]:
                states.append(status["state"])
            if status["state"] == STATE["error"]:
                break
        if bench.link.fine_count is not None:
            fine_seen.add(bench.link.fine_count)
        await Timer(scenario.POLL_NS, unit="ns")

    checks.check(status is not None and status["state"] == STATE["error"], f"error state ({status})")
    checks.check(status is not None and status["band_error"] == 1, f"band_error ({status})")
    checks.equal(harness.read_int(dut.alert), 1, "alert")
    await bench.run_for(2e-6)
    checks.equal(bench.locked.rises(), [], "locked never asserted")
    checks.equal(sorted(fine_seen), [MID_WORD], "fine word held at mid-scale, loop never closed")
    checks.check(STATE["acquisition"] not in states, f"no acquisition gear (states {states})")
    status = await bench.status()
    checks.check(status is not None and status["state"] == STATE["error"], "error state kept")
    bench.link_checks()
    bench.stop()
    checks.finish()


@cocotb.test()
async def dead_loop_clock(dut):
    """A divided clock that never runs ends the search in the error state, with the bus alive."""
    bench = Bench(dut, "dead_loop_clock")
    checks = bench.checks
    await bench.start()
    bench.link.hold_clock(True)

    status = await bench.until_status(lambda s: s["state"] == STATE["error"], SEARCH_LIMIT_S)
    checks.check(status is not None, "error state reached")
    checks.check(status is not None and status["loop_clock_dead"] == 1, f"loop_clock_dead ({status})")
    checks.check(status is not None and status["band_error"] == 0, "band_error clear for a dead clock")
    checks.equal(harness.read_int(dut.alert), 1, "alert")
    checks.equal(bench.locked.rises(), [], "locked never asserted")
    for name in registers.ADDRESS:
        await bench.read(name)
    checks.equal(bench.apb.timeouts, 0, "APB transfers without pready")
    checks.check(max(bench.apb.waits, default=0) <= 1, f"APB wait states {max(bench.apb.waits, default=0)}")
    bench.stop()
    checks.finish()


@cocotb.test()
async def gear_shift(dut):
    """Acquisition, middle and final gears in order, lock kept across each shift."""
    reference = Reference()
    reference.modulate(1e-12, 1e6)
    bench = Bench(dut, "gear_shift", reference=reference)
    checks = bench.checks
    await bench.start()

    states = []
    kp_seen = []
    stop = bench.release_s + LOCK_LIMIT_S
    while now_s() < stop:
        status = await bench.status()
        if status is not None and (not states or states[-1] != status["state"]):
            states.append(status["state"])
            kp_seen.append(harness.read_int(dut.kp))
        if status is not None and status["state"] == STATE["final"] and status["locked"]:
            break
        await Timer(scenario.POLL_NS, unit="ns")

    order = [state for state in states if state in (STATE["acquisition"], STATE["middle"], STATE["final"])]
    checks.equal(order, [STATE["acquisition"], STATE["middle"], STATE["final"]], "gear order")
    await bench.run_for(4e-6)
    status = await bench.status()
    checks.check(status is not None and status["state"] == STATE["final"] and status["locked"] == 1,
                 f"final gear and locked 4 us on ({status})")
    checks.check(status is not None and status["lol"] == 0, "lol clear")
    checks.equal(len(bench.locked.falls()), 0, "locked never fell")
    shares = harness_shares(bench.link.decisions[-1024:])
    checks.check(shares is not None and all(0.2 <= s <= 0.8 for s in shares),
                 f"raising share of the last 1024 decisions within 20 to 80 % ({shares})")
    checks.figure("kp_by_state", kp_seen)
    bench.link_checks()
    bench.stop()
    checks.finish()


def harness_shares(decisions):
    from jasil.logic_bench import raising_shares
    try:
        return [round(s, 3) for s in raising_shares(decisions, 64)]
    except ValueError:
        return None


# ------------------------------------------------------------------------------
# Reference dropouts
# ------------------------------------------------------------------------------

@cocotb.test()
async def dropout_in_search(dut):
    """A reference dropout inside a band-search window; the window is repeated and the band kept."""
    reference = Reference()
    bench = Bench(dut, "dropout_in_search", reference=reference)
    checks = bench.checks
    await bench.start()

    status = await bench.until_status(lambda s: s["state"] == STATE["search"], 4e-6)
    checks.check(status is not None, "band search started")
    await bench.run_for(1.5e-6)
    start = now_s()
    reference.drop(start, start + 0.4e-6)
    hold = await bench.until_status(lambda s: s["hold"] == 1, 0.4e-6)
    checks.check(hold is not None, "hold during the dropout")

    locked_at = await bench.until_locked(LOCK_LIMIT_S + 2e-6)
    checks.check(locked_at is not None, "locked after the dropout")
    status = await bench.status()
    checks.check(status is not None and status["band_error"] == 0, f"no band error ({status})")
    sane_codes(checks, await bench.codes(), 8, "after the dropout")
    bench.link_checks()
    bench.stop()
    checks.finish()


@cocotb.test()
async def dropout_in_final_gear(dut):
    """A 1 us dropout in the final gear holds the codes and relocks on the same band."""
    reference = Reference()
    bench = Bench(dut, "dropout_in_final_gear", reference=reference)
    checks = bench.checks
    await final_gear_settled(bench)
    before = await bench.codes()

    start = now_s()
    reference.drop(start, start + 1e-6)
    await bench.run_for(0.5e-6)
    status = await bench.status()
    held = await bench.codes()
    checks.check(status is not None and status["hold"] == 1, f"hold in the dropout ({status})")
    checks.check(held is not None and before is not None and held["coarse"] == before["coarse"], "coarse held")
    checks.check(held is not None and before is not None and abs(held["fine"] - before["fine"]) <= 1,
                 f"fine word held ({before} then {held})")
    relock = await scenario.relock_after(bench, start, start + 1e-6)
    checks.check(relock is not None, "locked after the dropout")
    if relock is not None:
        checks.figure("relock_us", round(relock * 1e6, 3))
    status = await bench.status()
    checks.check(status is not None and status["band_error"] == 0 and status["hold"] == 0, f"hold left ({status})")
    after = await bench.codes()
    checks.check(after is not None and before is not None and after["coarse"] == before["coarse"], "same band")
    bench.link_checks()
    bench.stop()
    checks.finish()


# ------------------------------------------------------------------------------
# Final gear
# ------------------------------------------------------------------------------

@cocotb.test()
async def phase_step(dut):
    """A 5 ps reference step after blanking in the final gear keeps lock."""
    reference = Reference()
    bench = Bench(dut, "phase_step", reference=reference)
    checks = bench.checks
    await final_gear_settled(bench)

    falls = len(bench.locked.falls())
    reference.step(now_s() + 10e-9, 5e-12)
    await bench.run_for(5e-6)
    status = await bench.status()
    checks.equal(len(bench.locked.falls()) - falls, 0, "locked kept through the step")
    checks.check(status is not None and status["lol"] == 0, f"lol clear ({status})")
    checks.check(status is not None and status["state"] == STATE["final"], "still in the final gear")
    bench.link_checks()
    bench.stop()
    checks.finish()


@cocotb.test()
async def hold_and_relock(dut):
    """Reference lost for 2 us: hold freezes the codes, and the loop relocks on its return."""
    reference = Reference()
    bench = Bench(dut, "hold_and_relock", reference=reference)
    checks = bench.checks
    await final_gear_settled(bench)
    before = await bench.codes()

    start = now_s()
    reference.drop(start, start + 2e-6)
    await bench.run_for(0.3e-6)
    first = await bench.codes()
    status = await bench.status()
    checks.check(status is not None and status["hold"] == 1, f"hold asserted ({status})")
    await bench.run_for(1.5e-6)
    second = await bench.codes()
    checks.equal(second, first, "codes frozen in hold")
    checks.check(first is not None and before is not None and first["coarse"] == before["coarse"], "coarse held")

    relock = await scenario.relock_after(bench, start, start + 2e-6)
    checks.check(relock is not None, "relocked within 15 us of the reference's return")
    if relock is not None:
        checks.figure("relock_us", round(max(relock, 0.0) * 1e6, 3))
    status = await bench.status()
    checks.check(status is not None and status["hold"] == 0 and status["band_error"] == 0, f"hold left ({status})")
    bench.link_checks()
    bench.stop()
    checks.finish()


@cocotb.test()
async def drift_flag(dut):
    """The DCO centre moved after the search pushes the fine word past the drift thresholds."""
    checks = Checks(dut, "drift_flag")
    fit = scenario.shifted(scenario.fit_dict(), tc_hz_per_k=-3e6)
    pclk = harness.start_pclk(dut)
    for label, temp, flag, other in (("hot", 97.0, "drift_high", "drift_low"),
                                     ("cold", -43.0, "drift_low", "drift_high")):
        bench = Bench(dut, "drift_flag", fit=fit, pclk=pclk)
        bench.checks = checks
        await bench.start()
        status = await bench.until_status(lambda s: s["state"] == STATE["acquisition"], SEARCH_LIMIT_S)
        checks.check(status is not None, f"{label}: acquisition reached")
        bench.plant.set_temperature(temp)
        status = await bench.until_status(lambda s: s[flag] == 1, 15e-6)
        checks.check(status is not None, f"{label}: {flag} asserted")
        codes = await bench.codes()
        checks.check(status is not None and status[other] == 0, f"{label}: {other} clear")
        checks.equal(harness.read_int(dut.alert), 1, f"{label}: alert")
        if codes is not None:
            checks.figure(f"{label}_fine", codes["fine"])
            if flag == "drift_high":
                checks.check(codes["fine"] >= 55, f"{label}: fine word {codes['fine']} near the top rail")
            else:
                checks.check(codes["fine"] <= 8, f"{label}: fine word {codes['fine']} near the bottom rail")
        bench.link_checks()
        bench.stop()
        await Timer(100, unit="ns")
    checks.finish()


# ------------------------------------------------------------------------------
# Registers
# ------------------------------------------------------------------------------

@cocotb.test()
async def register_access(dut):
    """Every register read at reset, every writable field written and read back."""
    bench = Bench(dut, "register_access")
    checks = bench.checks
    await bench.start()
    bench.link.hold_clock(True)
    apb = bench.apb

    for name, address in registers.ADDRESS.items():
        word = await apb.read(address)
        checks.check(word is not None, f"{name} read")
        if name in registers.RESET and word is not None:
            checks.equal(word & registers.mask(name), registers.RESET[name], f"{name} reset value")

    for name in registers.WRITABLE:
        address = registers.ADDRESS[name]
        original = await apb.read(address)
        for pattern in (0xFFFF, 0x0000, 0xA5A5 if name != "CTRL" else 0x0004):
            await apb.write(address, pattern)
            word = await apb.read(address)
            want = pattern & registers.mask(name)
            checks.check(word is not None and word & registers.mask(name) == want,
                         f"{name} reads {word} after writing {pattern:#06x}")
        if original is not None:
            await apb.write(address, original)

    for name in registers.READ_ONLY:
        address = registers.ADDRESS[name]
        before = await apb.read(address)
        await apb.write(address, 0xFFFF & ~(before or 0))
        after = await apb.read(address)
        checks.equal(after, before, f"{name} unchanged by a write")

    checks.equal(apb.timeouts, 0, "APB transfers without pready")
    bench.stop()
    checks.finish()
