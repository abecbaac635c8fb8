# ==============================================================================
# ten_cycle.py  Ten reference cycles of the whole top on transistors
# ==============================================================================

import argparse
import sys

import numpy as np

from jasil_bench import measure, spice
from jasil_bench import bbpd, dco, pstep

TARGET_HZ = 8.0e9
DIVIDE = 32
REFERENCE_CYCLES = 10
KP_TEN_CYCLE = 31
STEPS_PER_CYCLE = 50

START_BAND = 8
START_FINE = 32
UNIT_HZ = 8.5e6
BAND_UNITS = 7
SEARCH_RUNS = 3
RESETTLE_UNITS = 2

# 32 f_ref sits this share of the kp 31 step above the early frequency, and the
# first divided edge arrives this much after the detector's balance point.
REFERENCE_SHARE = 0.2
LATE_START_S = 1.5e-12

# Settle run: coarse step, cold start, one reference edge at the end to time the
# reference driver into the detector. The cold start holds the tank 0.1 V apart
# near its common mode, close to its state at a peak of the coil current; a
# wider start drives over 100 mA through the coil in the operating point, which
# fails to converge at the fast corner.
SETTLE_STEPS = 50
SETTLE_NS = 10.0
SETTLE_WINDOWS_NS = ((2.0, 4.0), (4.0, 6.0), (6.0, 8.0))
PROBE_NS = 8.5
EXTRAPOLATION_RATIO = 0.8

# Lock run: the divided clock's first rising edge after the start comes 1.5 ps
# (tt) to 4.5 ps (slow) late against the tank, so the reference is placed from
# the second one, which came by 9.4 ns in every run. The free period is read
# over 30 DCO cycles before the stop.
LOCK_STOP_NS = 10.0
LOCK_MEASURE_FROM_NS = 6.0
LOCK_MEASURE_CYCLES = 30
LOCK_FB_EDGES = 2

# The latch is read just before the next reference edge, because a decision
# that lands inside the metastability window took over 1 ns to resolve at slow.
DECISION_DELAY_S = 3e-9

TANK_NODES = ("xchip.tank_p", "xchip.tank_n")
START_NODES = TANK_NODES + (
    "xchip.ibias_dco", "xchip.ibias_div", "xchip.ibias_buf", "xchip.xbias.n1", "xchip.xbias.pgate",
    "xchip.xcore.vb", "xchip.xcore.bias_f", "xchip.xcore.gate_p", "xchip.xcore.gate_n", "xchip.xcore.tail",
    "xchip.xdiv4g.vb", "xchip.xdiv4g.pbias", "xchip.xdiv4g.ckp", "xchip.xdiv4g.ckn",
    "xchip.xdiv2g.vb", "xchip.xdiv2g.pbias",
    "xchip.xbuffer.g1_p", "xchip.xbuffer.g1_n",
)
COIL_MID = "xchip.xcoil.mid"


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
    return dco.wrapped(names, 12)


def control_lines(levels):
    lines = []
    for name, level in levels.items():
        rail = "vdd" if level else "0"
        lines.append(f"r_{name} {name} {rail} 1k")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Start state
# ------------------------------------------------------------------------------

def settled_value(means, ratio_limit=EXTRAPOLATION_RATIO):
    """Final value of a node from its means over three equal, successive windows.

    A node that settles exponentially gives window means whose differences shrink by a
    constant ratio, and the final value follows from Aitken's extrapolation. The ratio is
    capped at ratio_limit; a node that has stopped, turned back or sped up keeps its last
    mean.
    """
    means = np.asarray(means, dtype=float)
    if means.shape != (3,) or not np.all(np.isfinite(means)):
        raise measure.MeasureError("three finite window means are needed")
    first, second, third = means
    before, after = second - first, third - second
    if before == 0 or after == 0 or (before > 0) != (after > 0) or abs(after) >= abs(before):
        return float(third)
    ratio = min(after / before, ratio_limit)
    return float(third + after * ratio / (1 - ratio))


def coil_current_peaks(t, tank_p, coil_mid):
    """Times at which the coil's current peaks, where the voltage across its inductance
    falls through zero.

    At these instants the tank difference equals the coil resistance times the current,
    so an operating point with the tank nodes held there carries the oscillation's own
    coil current.
    """
    return measure.crossings(t, np.asarray(tank_p) - np.asarray(coil_mid), 0.0, "fall")


def start_values(data, nodes, windows):
    """Each node's value at the coil current's peak, extrapolated to its final value."""
    t = data["time"]
    peaks = coil_current_peaks(t, data[f"v({TANK_NODES[0]})"], data[f"v({COIL_MID})"])
    values = {}
    for node in nodes:
        samples = np.interp(peaks, t, data[f"v({node})"])
        means = []
        for start, stop in windows:
            inside = (peaks >= start) & (peaks < stop)
            if np.count_nonzero(inside) < 4:
                raise measure.MeasureError(f"fewer than four coil current peaks in {start:.3g} to {stop:.3g} s")
            means.append(samples[inside].mean())
        values[node] = settled_value(means)
    return values


def driver_delay(t, ref_clk, edge, vdd):
    """Delay from the reference shape's mid-supply crossing to the detector's pin."""
    rises = measure.crossings(t, ref_clk, vdd / 2, "rise")
    rises = rises[rises > edge]
    if rises.size == 0 or rises[0] > edge + 0.5e-9:
        raise measure.MeasureError("the reference did not reach the detector within 0.5 ns")
    return float(rises[0] - edge)


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------
# With its start state held at -40 C, the second settle run at fast found no
# operating point by Newton's method, the default dynamic and true gmin
# stepping, or the source stepping after them. With gminsteps=50, ngspice runs
# spice3 gmin stepping in their place; that fails too, but the source stepping
# after it then completes. The cold start at fast completes its source stepping
# only after the default and fails with gminsteps=50, so that option stays the
# last try, and a run says which try it took.

OP_FAILED = "The operating point could not be simulated successfully"
OP_RETRY_OPTIONS = ".options method=trap gminsteps=50"

# With the array's carry gates the cold start at fast finds no operating point
# with either search: the stacks of the gates off the count leave nodes that
# float in DC. A shunt of 10 Gohm from every node to ground, 0.12 nA at the
# supply, lets the default search finish. Every deck takes the shunt from its
# first try: at fast the two searches without it failed on each of the three
# decks before the shunt succeeded, about 13 minutes of a sign-off run spent on
# operating points that could not be found. The searches without the shunt stay
# behind it, in their old order. The shunt stays in the transient: on a held
# node of a few fF it draws 0.1 nA, some 0.05 mV over the 2 ns of a hold. At tt
# the bench without it (development run of 2026-12-22) read a correction of
# 0.381 ps against 0.391 ps with it, with the same counts and decisions and the
# same power within 0.01 %; its first settle run ended 197 kHz higher.
OP_SHUNT_OPTIONS = ".options method=trap rshunt=1e10"
OP_PLAIN_OPTIONS = ".options method=trap"


def run_deck(text, name):
    """spice.run with a 10 Gohm node shunt, repeated without it and then with
    gminsteps=50 while the operating point is not found."""
    if text.count(".options method=trap\n") != 1:
        raise spice.BenchError(f"{name}: the deck has no single '.options method=trap' line to extend")
    tries = [(label, text.replace(".options method=trap\n", options + "\n"))
             for label, options in (("op_shunt_ohm = 1e10", OP_SHUNT_OPTIONS),
                                    ("op_shunt_ohm = 0", OP_PLAIN_OPTIONS),
                                    ("op_gmin_steps = 50", OP_RETRY_OPTIONS))]
    for index, (label, deck) in enumerate(tries):
        print(f"{name}_{label}", flush=True)
        try:
            return spice.run(deck, name)
        except spice.BenchError:
            log = spice.workdir() / f"{name}.log"
            if index == len(tries) - 1 or not log.is_file() or OP_FAILED not in log.read_text():
                raise


# ------------------------------------------------------------------------------
# Tank admittance
# ------------------------------------------------------------------------------

def tank_frequencies(band, fine, name):
    """Small-signal resonance with the pair early and late at kp 31, and the step."""
    states = {f"pd{pd}": dco.point(band, fine, kp=KP_TEN_CYCLE, pd=pd) for pd in (0, 1)}
    text = spice.deck("JASIL ten-cycle tank admittance", pstep.body(states, name), params=states["pd0"])
    spice.run(text, name)
    sweeps = {}
    for label in states:
        data = measure.read_wrdata(spice.workdir() / f"{name}_{label}.txt", ["yim"])
        sweeps[label] = (data["frequency"], data["yim"])
    early, tank = pstep.tank_resonance(*sweeps["pd0"])
    late = pstep.capacitance_at(*sweeps["pd1"], early) - pstep.capacitance_at(*sweeps["pd0"], early)
    return early, measure.tank_step(early, tank, late)


def next_codes(band, fine, frequency, target, unit=UNIT_HZ):
    """Codes one search step nearer target, moving to the next band near the fine ends."""
    fine += int(round((target - frequency) / unit))
    while fine > 56 and band < 15:
        band += 1
        fine -= BAND_UNITS
    while fine < 8 and band > 0:
        band -= 1
        fine += BAND_UNITS
    return band, min(max(fine, 0), 64)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(title, levels, vdd, start, saves, stop_ns, maxstep, control, reference=None):
    reference = reference or {"t0": 0.0, "tref": 4.0, "ton": 1000.0, "toff": 2000.0}
    body = spice.body(
        "ten_cycle.sp",
        root=spice.project_root(),
        control_nets=control_nets(),
        controls=control_lines(levels),
        start=start,
        divider_low=f"{vdd - 0.2:.4g}",
        saves=" ".join(saves),
        step="0.1p",
        stop=f"{stop_ns:.6g}n",
        maxstep=maxstep,
        control=control,
        **{key: f"{value:.6g}" for key, value in reference.items()},
    )
    return spice.deck(title, body)


def settle_run(levels, vdd, name, warm=None):
    """Run at a coarse step from a cold start, or from the start values of an earlier
    settle run: start values, free frequency and driver delay."""
    step = 1.0 / (TARGET_HZ * SETTLE_STEPS)
    nodes = START_NODES + (COIL_MID, "ref_clk")
    vectors = " ".join(f"v({node})" for node in nodes)
    start = f".ic v({TANK_NODES[0]})={0.48 * vdd + 0.05:.4g} v({TANK_NODES[1]})={0.48 * vdd - 0.05:.4g}"
    if warm:
        start = start_lines(warm)
    control = (
        ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
        f"wrdata {name}.txt {vectors}\n.endc\n"
    )
    probe = {"t0": PROBE_NS, "tref": 4.0, "ton": PROBE_NS - 1.0, "toff": PROBE_NS + 3.0}
    text = deck_text("JASIL ten-cycle settle run", levels, vdd, start, [f"v({node})" for node in nodes],
                     SETTLE_NS, f"{step * 1e12:.4f}p", control, probe)
    run_deck(text, name)

    data = measure.read_wrdata(spice.workdir() / f"{name}.txt", [f"v({node})" for node in nodes])
    t = data["time"]
    windows = [(start * 1e-9, stop * 1e-9) for start, stop in SETTLE_WINDOWS_NS]
    values = start_values(data, START_NODES, windows)
    difference = data[f"v({TANK_NODES[0]})"] - data[f"v({TANK_NODES[1]})"]
    last = windows[-1]
    keep = (t >= last[0]) & (t <= last[1])
    frequency = measure.trapezoid_warp(measure.frequency(t[keep], difference[keep], 0.0), SETTLE_STEPS, STEPS_PER_CYCLE)
    delay = driver_delay(t, data["v(ref_clk)"], PROBE_NS * 1e-9, vdd)
    return values, frequency, delay


def lock_control(wave, vdd, offset_hz, lead_s, delay_s, cycles):
    """Control block of the lock run: stop, read the free period, place the reference,
    and stop again 0.3 ns after the last reference edge."""
    half = f"{vdd / 2:.6g}"
    return "\n".join([
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"stop when time = {LOCK_STOP_NS:.6g}n",
        "run",
        "let tank_difference = v(xchip.tank_p) - v(xchip.tank_n)",
        "let dco_span = 0",
        "let fb_edge = 0",
        f"meas tran dco_span trig tank_difference val=0 rise=1 td={LOCK_MEASURE_FROM_NS:.6g}n "
        f"targ tank_difference val=0 rise={LOCK_MEASURE_CYCLES + 1} td={LOCK_MEASURE_FROM_NS:.6g}n",
        f"meas tran fb_edge when v(fb)={half} rise=last",
        "if dco_span = 0 | fb_edge = 0",
        '  echo "Error: the free period or the divided edge was not measured at the stop"',
        "  quit",
        "end",
        f"let tdco = dco_span/{LOCK_MEASURE_CYCLES}",
        f"let tfb = {DIVIDE}*tdco",
        f"let tref = {DIVIDE}/(1/tdco + {offset_hz:.6g})",
        f"let first = fb_edge + tfb*ceil(({LOCK_STOP_NS:.6g}n + 0.25*tref + {delay_s:.6g} + 0.2n - fb_edge)/tfb)",
        f"let t0 = first - ({lead_s:.6g}) - ({delay_s:.6g})",
        "alter vt0 dc = t0*1e9",
        "alter vtref dc = tref*1e9",
        "alter vton dc = (t0 - 0.25*tref)*1e9",
        'echo "reference_period = $&tref"',
        f"let last = t0 + {cycles}*tref + 0.3n",
        'echo "first_fb_edge = $&first"',
        "stop when time = $&last",
        "resume",
        f"wrdata {wave} v(xchip.tank_p) v(xchip.tank_n) v(ref_clk) v(fb) v(xchip.pd_q) v(xchip.pd_qb) i(vdda) i(vddd)",
        ".endc",
    ])


def start_lines(values):
    lines = []
    names = list(values)
    for index in range(0, len(names), 4):
        group = names[index:index + 4]
        lines.append(".ic " + " ".join(f"v({name})={values[name]:.6g}" for name in group))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def decisions_at(t, v, times, vdd):
    """Detector output at each time: 1 above 0.8 vdd, 0 below 0.2 vdd, an error between."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise measure.MeasureError("decision times fall outside the waveform")
    levels = np.interp(times, t, v)
    unsettled = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(unsettled):
        raise measure.MeasureError(f"detector output unsettled at {times[unsettled][0]:.6g} s")
    return (levels >= 0.8 * vdd).astype(int)


def free_frequency(t, difference, start, stop):
    """Mean frequency over whole periods in [start, stop] and its change from the first
    half of the window to the second."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(difference, dtype=float)
    middle = 0.5 * (start + stop)
    parts = []
    for low, high in ((start, stop), (start, middle), (middle, stop)):
        keep = (t >= low) & (t <= high)
        parts.append(measure.frequency(t[keep], difference[keep], 0.0))
    return parts[0], parts[2] - parts[1]


def lock_figures(data, vdd, first_fb, cycles=REFERENCE_CYCLES):
    """Counts, decisions, phase advances, pin offsets and power over the reference cycles."""
    time = data["time"]
    reference = measure.crossings(time, data["v(ref_clk)"], vdd / 2, "rise")
    reference = reference[reference > first_fb - 0.5e-9][:cycles + 1]
    if reference.size != cycles + 1:
        raise measure.MeasureError(f"{reference.size} reference edges, expected {cycles + 1}")

    difference = data["v(xchip.tank_p)"] - data["v(xchip.tank_n)"]
    oscillator = measure.crossings(time, difference, 0.0, "rise")
    counts = measure.cycle_counts(reference, oscillator)
    advances = measure.phase_advance(reference, oscillator, DIVIDE)
    feedback = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    offsets = measure.phase_error(reference[:-1], feedback)
    decisions = decisions_at(time, data["v(xchip.pd_q)"], reference[:-1] + DECISION_DELAY_S, vdd)

    supply = -(data["i(vdda)"] + data["i(vddd)"]) * vdd
    power = measure.average(time, supply, reference[0], reference[-1])
    return {"counts": counts, "advances": advances, "offsets": offsets, "decisions": decisions,
            "power": power, "reference": reference}


def correction_figure(advances, decisions):
    """Correction per reference cycle. A record whose decisions all fall on one side
    has none, and the run fails."""
    decisions = np.asarray(decisions)
    late = int(np.count_nonzero(decisions == 1))
    if decisions.size and (late == 0 or late == decisions.size):
        side = "late" if late else "early"
        raise spice.BenchError(f"all {decisions.size} decisions are {side}, so no correction is measured")
    return measure.correction(advances, decisions)


def log_value(log, name):
    for line in log.splitlines():
        if line.startswith(f"{name} ="):
            try:
                return float(line.split("=")[1])
            except ValueError:
                break
    raise spice.BenchError(f"the run did not report {name}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="jasil_bench.ten_cycle")
    parser.add_argument("--steps", type=int, default=STEPS_PER_CYCLE, help="steps a DCO period in the lock run")
    parser.add_argument("--cycles", type=int, default=REFERENCE_CYCLES, help="reference cycles")
    return parser.parse_args(argv)


def run(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    if options.steps < 50 or options.cycles < 2:
        raise spice.BenchError("at least 50 steps a period and two reference cycles are needed")
    cycles = options.cycles
    vdd = spice.corner()["vdd"]

    # settle run and code search
    band, fine = START_BAND, START_FINE
    values, large, delay = settle_run(control_levels(band, fine, KP_TEN_CYCLE), vdd, "settle0")
    small, _ = tank_frequencies(band, fine, "tank0")
    offset = large - small
    print(f"settle0_ghz = {large / 1e9:.6f}")
    print(f"tank0_ghz = {small / 1e9:.6f}")
    tried = {(band, fine): large}
    for attempt in range(1, SEARCH_RUNS + 1):
        band, fine = next_codes(band, fine, tried[(band, fine)], TARGET_HZ)
        if (band, fine) in tried:
            break
        small, _ = tank_frequencies(band, fine, f"tank{attempt}")
        tried[(band, fine)] = small + offset
        print(f"search_{attempt}_band = {band}")
        print(f"search_{attempt}_fine = {fine}")
        print(f"search_{attempt}_ghz = {(small + offset) / 1e9:.6f}")
    (band, fine), _ = min(tried.items(), key=lambda item: abs(item[1] - TARGET_HZ))
    if band != START_BAND or abs(fine - START_FINE) > RESETTLE_UNITS:
        values, large, delay = settle_run(control_levels(band, fine, KP_TEN_CYCLE), vdd, "settle1", values)
        print(f"settle1_ghz = {large / 1e9:.6f}")
    early, step = tank_frequencies(band, fine, "tank_step")
    if step <= 0:
        raise spice.BenchError(f"kp 31 step is {step:.6g} Hz; pd_q = 1 must raise the frequency")
    balance = bbpd.balance()
    spice.emit("band", band)
    spice.emit("fine", fine)
    spice.emit("step_khz", step / 1e3)
    spice.emit("balance_ps", balance * 1e12)
    spice.emit("driver_delay_ps", delay * 1e12)
    for node, value in values.items():
        print(f"start {node} {value:.6f} V")

    # lock run
    maxstep = f"{1.0 / large / options.steps * 1e12:.4f}p"
    wave = "ten_cycle.txt"
    stop_ns = LOCK_STOP_NS + 1.5 + (cycles + 1.2) * DIVIDE / TARGET_HZ * 1e9
    saves = ["v(xchip.tank_p)", "v(xchip.tank_n)", "v(ref_clk)", "v(fb)", "v(xchip.pd_q)", "v(xchip.pd_qb)",
             "i(vdda)", "i(vddd)"]
    control = lock_control(wave, vdd, REFERENCE_SHARE * step, balance + LATE_START_S, delay, cycles)
    text = deck_text("JASIL ten-cycle run", control_levels(band, fine, KP_TEN_CYCLE), vdd,
                     start_lines(values), saves, stop_ns, maxstep, control)
    run_deck(text, "ten_cycle")

    log = (spice.workdir() / "ten_cycle.log").read_text()
    first_fb = log_value(log, "first_fb_edge")
    reference_period = log_value(log, "reference_period")
    data = measure.read_wrdata(spice.workdir() / wave, saves)
    difference = data["v(xchip.tank_p)"] - data["v(xchip.tank_n)"]
    free, drift = free_frequency(data["time"], difference, LOCK_MEASURE_FROM_NS * 1e-9, LOCK_STOP_NS * 1e-9)
    spice.emit("f_early_ghz", free / 1e9)
    spice.emit("free_drift_khz", drift / 1e3)
    spice.emit("reference_mhz", 1e-6 / reference_period)

    settled = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if np.count_nonzero(settled < LOCK_STOP_NS * 1e-9) < LOCK_FB_EDGES:
        raise spice.BenchError(f"fewer than {LOCK_FB_EDGES} divided edges before the stop")
    figures = lock_figures(data, vdd, first_fb, cycles)
    for cycle in range(cycles):
        print(f"count_{cycle} = {figures['counts'][cycle]}")
        print(f"offset_{cycle}_ps = {figures['offsets'][cycle] * 1e12:.4f}")
        print(f"decision_{cycle} = {figures['decisions'][cycle]}")
        print(f"advance_{cycle}_ps = {figures['advances'][cycle] * 1e12:.4f}")
    decisions = figures["decisions"]
    late = int(decisions.sum())
    spice.emit("count_min", figures["counts"].min())
    spice.emit("count_max", figures["counts"].max())
    spice.emit("early_decisions", decisions.size - late)
    spice.emit("late_decisions", late)
    spice.emit("power_mw", figures["power"] * 1e3)

    spice.emit("correction_ps", correction_figure(figures["advances"], decisions) * 1e12)


if __name__ == "__main__":
    spice.main(run)
