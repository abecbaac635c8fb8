# ==============================================================================
# ten_cycle.py  Ten reference cycles of the whole top on transistors
# ==============================================================================

import numpy as np

from jasil import measure, spice

TARGET_HZ = 8.0e9
REFERENCE_CYCLES = 10
KP_TEN_CYCLE = 31

# Half the design's proportional step at kp = 31 (31 unit pairs of about 50 kHz). It only
# places the reference between the DCO's early and late frequencies; the correction is
# measured, not taken from it.
HALF_STEP_HZ = 0.5 * 31 * 50e3

# The detector balances with the divided edge about 8.5 ps ahead of the reference edge
# (detector sweep of the settling run, tt), so the first reference edge is placed there.
DETECTOR_BALANCE_S = -8.5e-12

# The core's gate bias settles over about 10 ns after start, pulling the frequency.
SETTLE_NS = 12.0

START_BAND = 8
START_FINE = 32
UNIT_HZ = 7.5e6
BAND_UNITS = 7
SEARCH_RUNS = 3


# ------------------------------------------------------------------------------
# Control levels
# ------------------------------------------------------------------------------

def control_levels(band, fine, kp):
    if not (0 <= band <= 15 and 0 <= fine <= 64 and 0 <= kp <= 31):
        raise spice.BenchError(f"codes out of range: band {band}, fine {fine}, kp {kp}")
    levels = {"bias_en": 1}
    levels.update({f"coarse{bit}": (band >> bit) & 1 for bit in range(4)})
    levels.update({f"kp{bit}": (kp >> bit) & 1 for bit in range(5)})
    levels.update({f"fine{unit}": int(unit < fine) for unit in range(64)})
    levels.update({f"frac{bit}": 0 for bit in range(8)})

    # modulator held in reset, so the dither unit stays off
    levels.update({"load": 0, "sdm_rst_b": 0})
    return levels


def control_nets():
    names = [f"coarse{bit}" for bit in range(3, -1, -1)]
    names += [f"kp{bit}" for bit in range(4, -1, -1)]
    names += [f"fine{unit}" for unit in range(63, -1, -1)]
    names += [f"frac{bit}" for bit in range(7, -1, -1)]
    names += ["load", "sdm_rst_b"]
    lines, line = [], []
    for name in names:
        line.append(name)
        if len(line) == 12:
            lines.append(" ".join(line))
            line = []
    if line:
        lines.append(" ".join(line))
    return "\n+ ".join(lines)


def control_lines(levels):
    lines = []
    for name, level in levels.items():
        rail = "vdd" if level else "0"
        lines.append(f"r_{name} {name} {rail} 1k")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ten_cycle_deck(levels, vdd, settle_ns, stop_ns, maxstep, wave):
    body = spice.body(
        "ten_cycle.sp",
        root=spice.project_root(),
        control_nets=control_nets(),
        controls=control_lines(levels),
        half_step_hz=f"{HALF_STEP_HZ:.6g}",
        balance=f"{DETECTOR_BALANCE_S * 1e9:.6g}n",
        half=f"{vdd / 2:.6g}",
        step="0.1p",
        stop=f"{stop_ns:.6g}n",
        maxstep=maxstep,
        settle=f"{settle_ns:.6g}",
        measure_from=f"{settle_ns - 4.5:.6g}",
        probe_load="18f",
        tank_high=f"{vdd * 0.75:.4g}",
        tank_low=f"{vdd * 0.25:.4g}",
        wave=wave,
    )
    return spice.deck("JASIL ten-cycle run", body)


def frequency_of(levels, vdd, name):
    """Free-running DCO frequency at the given codes, from a short coarse-step run."""
    wave = f"{name}.txt"
    text = ten_cycle_deck(levels, vdd, settle_ns=3.0, stop_ns=3.0, maxstep="2.5p", wave=wave)

    # no reference in a search run: drop the stop and the reference set-up
    control = (
        ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        f"wrdata {wave} v(xchip.tank_p) v(xchip.tank_n)\n.endc\n"
    )
    head, _, _ = text.partition(".control")
    spice.run(head + control + ".end\n", name)
    data = measure.read_wrdata(spice.workdir() / wave, ["v(xchip.tank_p)", "v(xchip.tank_n)"])
    difference = data["v(xchip.tank_p)"] - data["v(xchip.tank_n)"]
    time = data["time"]
    keep = time > 1.5e-9

    # search runs take 50 steps a cycle, the ten-cycle run 200
    return measure.trapezoid_warp(measure.frequency(time[keep], difference[keep], 0.0), 50, 200)


def choose_codes(vdd):
    """Band and fine word nearest 8.0 GHz, starting from the tank plan's centre."""
    band, fine = START_BAND, START_FINE
    tried = {}
    for attempt in range(SEARCH_RUNS):
        frequency = frequency_of(control_levels(band, fine, KP_TEN_CYCLE), vdd, f"search{attempt}")
        tried[(band, fine)] = frequency
        print(f"search_{attempt}_band = {band}")
        print(f"search_{attempt}_fine = {fine}")
        print(f"search_{attempt}_ghz = {frequency / 1e9:.6f}")
        units = int(round((TARGET_HZ - frequency) / UNIT_HZ))
        if units == 0:
            break
        fine += units
        while fine > 56 and band < 15:
            band += 1
            fine -= BAND_UNITS
        while fine < 8 and band > 0:
            band -= 1
            fine += BAND_UNITS
        fine = min(max(fine, 0), 64)
        if (band, fine) in tried:
            break
    (band, fine), frequency = min(tried.items(), key=lambda item: abs(item[1] - TARGET_HZ))
    return band, fine, frequency


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(wave_path, vdd, first_edge):
    names = ["v(xchip.tank_p)", "v(xchip.tank_n)", "v(ref_clk)", "v(xchip.pd_q)", "i(vdda)", "i(vddd)"]
    data = measure.read_wrdata(wave_path, names)
    time = data["time"]
    reference = measure.crossings(time, data["v(ref_clk)"], vdd / 2, "rise")
    reference = reference[reference > first_edge - 50e-12][:REFERENCE_CYCLES + 1]
    if reference.size != REFERENCE_CYCLES + 1:
        raise spice.BenchError(f"{reference.size} reference edges, expected {REFERENCE_CYCLES + 1}")

    oscillator = measure.crossings(time, data["v(xchip.tank_p)"] - data["v(xchip.tank_n)"], 0.0, "rise")
    counts = measure.cycle_counts(reference, oscillator)
    advances = measure.phase_advance(reference, oscillator, 32)

    # the detector's latch settles a few hundred ps after the edge; read it 1 ns later
    decisions = measure.levels_at(time, data["v(xchip.pd_q)"], reference[:-1] + 1e-9, vdd / 2)

    supply = -(data["i(vdda)"] + data["i(vddd)"]) * vdd
    power = measure.average(time, supply, reference[0], reference[-1])
    return counts, decisions, advances, power


def run():
    corner = spice.corner()
    vdd = corner["vdd"]
    band, fine, frequency = choose_codes(vdd)
    spice.emit("band", band)
    spice.emit("fine", fine)
    spice.emit("f_start_ghz", frequency / 1e9)

    # trap with a fixed maximum step of the DCO period over 200
    maxstep = f"{1.0 / frequency / 200 * 1e12:.4f}p"
    settle_ns = SETTLE_NS
    stop_ns = settle_ns + 1.4 + 4.01 + REFERENCE_CYCLES * 4.01 + 0.4
    wave = "ten_cycle.txt"
    text = ten_cycle_deck(control_levels(band, fine, KP_TEN_CYCLE), vdd, settle_ns, stop_ns, maxstep, wave)
    spice.run(text, "ten_cycle")

    log = (spice.workdir() / "ten_cycle.log").read_text()
    first = None
    for line in log.splitlines():
        if line.startswith("first_ref ="):
            first = float(line.split("=")[1])
    if first is None:
        raise spice.BenchError("the run did not report its first reference edge")

    counts, decisions, advances, power = figures(spice.workdir() / wave, vdd, first)
    for cycle, (count, decision, advance) in enumerate(zip(counts, decisions, advances)):
        print(f"count_{cycle} = {count}")
        print(f"decision_{cycle} = {decision}")
        print(f"advance_{cycle}_ps = {advance * 1e12:.4f}")
    spice.emit("count_min", counts.min())
    spice.emit("count_max", counts.max())
    spice.emit("late_decisions", int(decisions.sum()))
    spice.emit("power_mw", power * 1e3)

    # A run whose decisions all fall on one side has no correction to report; the
    # figure is left out, so its row fails as not measured.
    if 0 < decisions.sum() < decisions.size:
        spice.emit("correction_ps", measure.correction(advances, decisions) * 1e12)
    else:
        print(f"correction not measured: all {decisions.size} decisions are {decisions[0]}")


if __name__ == "__main__":
    spice.main(run)
