# ==============================================================================
# bbpd.py  Detector decisions, window, offset and latency
# ==============================================================================

import re
from pathlib import Path

import numpy as np

from jasil import measure, spice

PERIOD = 4e-9
SOURCE_EDGE = 30e-12
LEAD_CYCLES = 2
CYCLES_PER_POINT = 2
POINTS_PS = (-5.0, 5.0, -1.0, 1.0, -0.5, 0.5, -0.2, 0.2)
SPEC_WINDOW_PS = 1.0
SETTLE = 1e-9
CLOCK_TO_Q_POINT_PS = 5.0
STEP = "2p"
REFINE_POINTS = 6
REFINE_ROUNDS = 2
REFINE_WIDTH = 0.1e-12


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def pwl(rises, invert=False, edge=SOURCE_EDGE, period=PERIOD):
    """PWL points of a 50 % square wave with the given rising times, in units of vdd."""
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or np.any(np.diff(rises) <= edge + 0.5 * period):
        raise measure.MeasureError("rising edges must be increasing and further apart than half a period")
    low, high = (1, 0) if invert else (0, 1)
    points = [(0.0, low)]
    for rise in rises:
        points += [(rise - edge / 2, low), (rise + edge / 2, high),
                   (rise + period / 2 - edge / 2, high), (rise + period / 2 + edge / 2, low)]
    return " ".join(f"{time * 1e12:.4f}p {{{level}*vdd}}" for time, level in points)


def schedule(points_ps, cycles=CYCLES_PER_POINT, lead=LEAD_CYCLES):
    """Nominal offset of every reference cycle in seconds, and the point each belongs to."""
    offsets = [0.0] * lead
    labels = [-1] * lead
    for index, value in enumerate(points_ps):
        offsets += [value * 1e-12] * cycles
        labels += [index] * cycles
    return np.array(offsets), np.array(labels)


# ------------------------------------------------------------------------------
# Figures from waveforms
# ------------------------------------------------------------------------------

def nearest(edges, times):
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise measure.MeasureError("no edges to match")
    index = np.clip(np.searchsorted(edges, times), 1, max(edges.size - 1, 1))
    below = edges[index - 1]
    above = edges[np.minimum(index, edges.size - 1)]
    return np.where(np.abs(times - below) <= np.abs(above - times), below, above)


def pin_offsets(t, ref, fb, vdd):
    """Reference rising edges and the fb rising edge minus each, both at mid-supply."""
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise measure.MeasureError("no rising edge on ref or fb")
    offsets = nearest(fb_edges, ref_edges) - ref_edges
    if np.any(np.abs(offsets) > PERIOD / 4):
        raise measure.MeasureError("an fb edge is more than a quarter period from its ref edge")
    return ref_edges, offsets


def decisions(t, q, qb, ref_edges, vdd, settle=SETTLE):
    """Decision after each ref edge: 1, 0, or -1 where q and qb are not settled and
    complementary by then. The state must hold until just before the next edge."""
    t = np.asarray(t, dtype=float)
    result = []
    for edge in ref_edges:
        early, late = edge + settle, edge + PERIOD - 0.1e-9
        if late > t[-1]:
            raise measure.MeasureError(f"record ends before the decision at {edge:.4g} s holds")
        values = []
        for when in (early, late):
            q_value = np.interp(when, t, q)
            qb_value = np.interp(when, t, qb)
            if q_value > 0.8 * vdd and qb_value < 0.2 * vdd:
                values.append(1)
            elif q_value < 0.2 * vdd and qb_value > 0.8 * vdd:
                values.append(0)
            else:
                values.append(-1)
        result.append(values[0] if values[0] == values[1] else -1)
    return np.array(result)


def grade(offsets, decided, labels, spec_window=SPEC_WINDOW_PS * 1e-12):
    """Sign errors outside the specified window and the measured window.

    A point is bad when any of its cycles decides wrongly or not at all. The window is the
    largest offset magnitude of a bad point; with none bad it is bounded by the smallest
    offset tried. Offsets are those measured at the pins, which is also how a point is
    placed inside or outside the specified window.
    """
    offsets = np.asarray(offsets, dtype=float)
    decided = np.asarray(decided)
    labels = np.asarray(labels)
    points = sorted(set(labels[labels >= 0].tolist()))
    if not points:
        raise measure.MeasureError("no graded points")
    errors = 0
    bad = []
    magnitudes = []
    for point in points:
        chosen = labels == point
        late = offsets[chosen] > 0
        if np.any(late != late[0]):
            raise measure.MeasureError(f"point {point} has offsets of both signs")
        magnitude = float(np.min(np.abs(offsets[chosen])))
        magnitudes.append(magnitude)
        wrong = np.any(decided[chosen] != late.astype(int))
        if wrong:
            bad.append(float(np.max(np.abs(offsets[chosen]))))
            if magnitude >= spec_window:
                errors += 1
    window = max(bad) if bad else min(magnitudes)
    return errors, window


def bracket(offsets, decided):
    """Largest offset decided early and smallest decided late. Cycles left undecided are
    skipped; decisions must not cross over."""
    offsets = np.asarray(offsets, dtype=float)
    decided = np.asarray(decided)
    early = offsets[decided == 0]
    late = offsets[decided == 1]
    if early.size == 0 or late.size == 0:
        raise measure.MeasureError("decisions never change sign over the offsets tried")
    low, high = float(early.max()), float(late.min())
    if low >= high:
        raise measure.MeasureError(f"an early decision at {low:.3g} s lies above a late one at {high:.3g} s")
    return low, high


def inner_points(low, high, count):
    """count offsets spread evenly inside (low, high), taken alternately from each end."""
    if not high > low or count < 1:
        raise measure.MeasureError("empty refinement interval")
    inside = list(np.linspace(low, high, count + 2)[1:-1])
    order = []
    while inside:
        order.append(inside.pop(0))
        if inside:
            order.append(inside.pop())
    return np.array(order)


def clock_to_q(t, q, ref_edge, vdd):
    """ref edge to the first q crossing of mid-supply within one period."""
    edges = measure.crossings(t, q, vdd / 2, "both")
    after = edges[(edges > ref_edge) & (edges < ref_edge + PERIOD)]
    if after.size == 0:
        raise measure.MeasureError(f"q did not switch after {ref_edge:.4g} s")
    return after[0] - ref_edge


def retimed(t, fb, dec, ref_edges, decided, vdd, margin=0.5e-9):
    """1 when dec shows each cycle's decision after the falling fb edge that follows it."""
    falls = measure.crossings(t, fb, vdd / 2, "fall")
    for edge, value in zip(ref_edges, decided):
        after = falls[(falls > edge) & (falls < edge + PERIOD)]
        if after.size == 0 or value < 0:
            return 0
        when = after[0] + margin
        if when > t[-1]:
            raise measure.MeasureError("record ends before the last retimed decision")
        if int(np.interp(when, t, dec) > vdd / 2) != value:
            return 0
    return 1


def mean_power(t, current, vdd, start, stop):
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (t[0] <= start < stop <= t[-1]):
        raise measure.MeasureError("power window lies outside the record")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(stop, t, current)]))
    return -vdd * np.trapezoid(values, times) / (stop - start)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def kit_cells(names, netlist_text, header_text):
    """Kit stdcell subcircuits that a testbench uses and the netlist does not define.

    Signoff hands a bench only the cells its block uses, so stimulus and load cells are
    copied here from the kit library named by the header's model paths.
    """
    defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", netlist_text))
    wanted = [name for name in dict.fromkeys(names) if name.lower() not in {d.lower() for d in defined}]
    if not wanted:
        return ""
    found = re.search(r"(?m)^\.lib\s+(\S+)/libs\.tech/", header_text)
    if not found:
        raise measure.MeasureError("header names no kit model path")
    library = Path(found.group(1)) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not library.is_file():
        raise measure.MeasureError(f"kit stdcell library {library} does not exist")
    text = library.read_text()
    blocks = []
    for name in wanted:
        block = re.search(rf"(?ms)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not block:
            raise measure.MeasureError(f"kit has no cell {name}")
        blocks.append(block.group(0))
    return "\n".join(blocks) + "\n"


BENCH_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_and2_1", "sg13g2_or2_1")


def simulate(name, ref_rises, fb_rises, fbb_rises, vdd):
    stop = ref_rises[-1] + PERIOD
    body = spice.body("bbpd.sp", ref_pwl=pwl(ref_rises), fb_pwl=pwl(fb_rises),
                      fbb_pwl=pwl(fbb_rises, invert=True), step=STEP,
                      stop=f"{stop * 1e9:.4f}n", data=f"{name}.txt")
    cells = kit_cells(BENCH_CELLS, spice.netlist_path().read_text(), spice.header_text())
    folder = spice.run(spice.deck(f"bbpd {name}", cells + body), name)
    names = ["time", "v(ref)", "v(fb)", "v(fb_b)", "v(q)", "v(qb)", "v(dec)",
             "v(xdut.op)", "v(xdut.on)", "i(vdut)"]
    return measure.read_wrdata(folder / f"{name}.txt", names)


def calibrate(vdd):
    """Pin skews of the stimulus at zero nominal offset: fb against ref, and the fb and
    fb_b crossing against fb."""
    rises = PERIOD * (0.5 + np.arange(3))
    wave = simulate("bbpd_cal", rises, rises, rises, vdd)
    t = wave["time"]
    ref_edges, offsets = pin_offsets(t, wave["v(ref)"], wave["v(fb)"], vdd)
    cross = measure.crossings(t, wave["v(fb)"] - wave["v(fb_b)"], 0.0, "rise")
    fb_edges = ref_edges + offsets
    skew_cross = nearest(cross, fb_edges) - fb_edges
    return float(np.mean(offsets[1:])), float(np.mean(skew_cross[1:]))


def stepped(name, nominal, skew_fb, skew_cross, vdd):
    ref_rises = PERIOD * (0.5 + np.arange(nominal.size))
    fb_rises = ref_rises + nominal - skew_fb
    fbb_rises = fb_rises - 2.0 * skew_cross
    return simulate(name, ref_rises, fb_rises, fbb_rises, vdd)


def run():
    vdd = spice.corner()["vdd"]
    skew_fb, skew_cross = calibrate(vdd)

    nominal, labels = schedule(POINTS_PS)
    wave = stepped("bbpd_steps", nominal, skew_fb, skew_cross, vdd)
    t = wave["time"]

    ref_edges, offsets = pin_offsets(t, wave["v(ref)"], wave["v(fb)"], vdd)
    if ref_edges.size != nominal.size:
        raise measure.MeasureError(f"{ref_edges.size} ref edges, {nominal.size} expected")
    decided = decisions(t, wave["v(q)"], wave["v(qb)"], ref_edges, vdd)
    graded = labels >= 0
    errors, window = grade(offsets[graded], decided[graded], labels[graded])

    low, high = bracket(offsets[graded], decided[graded])
    for round_number in range(REFINE_ROUNDS):
        if high - low <= REFINE_WIDTH:
            break
        nominal_fine, _ = schedule(inner_points(low, high, REFINE_POINTS) * 1e12, cycles=1, lead=1)
        fine = stepped(f"bbpd_refine{round_number}", nominal_fine, skew_fb, skew_cross, vdd)
        edges_fine, offsets_fine = pin_offsets(fine["time"], fine["v(ref)"], fine["v(fb)"], vdd)
        decided_fine = decisions(fine["time"], fine["v(q)"], fine["v(qb)"], edges_fine, vdd)
        low, high = bracket(np.concatenate(([low, high], offsets_fine[1:])),
                            np.concatenate(([0, 1], decided_fine[1:])))
        wrong = decided_fine[1:] != (offsets_fine[1:] > 0).astype(int)
        if np.any(wrong):
            window = max(window, float(np.max(np.abs(offsets_fine[1:][wrong]))))
    offset = 0.5 * (low + high)

    point = POINTS_PS.index(CLOCK_TO_Q_POINT_PS)
    first = int(np.nonzero(labels == point)[0][0])
    if decided[first - 1] != 0:
        raise measure.MeasureError("q was not low ahead of the clock-to-q point")
    latency = clock_to_q(t, wave["v(q)"], ref_edges[first], vdd)

    dec_ok = retimed(t, wave["v(fb)"], wave["v(dec)"], ref_edges[graded], decided[graded], vdd)
    power = mean_power(t, wave["i(vdut)"], vdd, ref_edges[0], ref_edges[-1])

    spice.emit("sign_errors", errors)
    spice.emit("window_ps", window * 1e12)
    spice.emit("offset_ps", offset * 1e12)
    spice.emit("clk_q_ps", latency * 1e12)
    spice.emit("dec_ok", dec_ok)
    spice.emit("power_mw", power * 1e3)


if __name__ == "__main__":
    spice.main(run)
