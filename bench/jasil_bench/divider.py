# ==============================================================================
# divider.py  Divider chain bench and its edge measurements
# ==============================================================================

import os

import numpy as np

from jasil_bench import measure, spice

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

TANK_HZ = 8.0e9
STOP = 24e-9
SETTLE = 8e-9
TRACE_MARGIN = 2e-9
NETS = ["v(tank_p)", "v(tank_n)", "v(div4_p)", "v(div4_n)", "v(div2_p)", "v(div2_n)", "v(clk2g)",
        "v(clk1g)", "v(clk500)", "v(fb)", "v(fb_b)", "i(vdiv)", "i(vchain)"]


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def ratio(t, output, reference, output_level=0.0, reference_level=0.0):
    """Output cycles over reference cycles, counted between the first and last output rise.

    A divider that keeps lock gives an exact fraction, and one missed or extra edge in the
    window moves the figure by a whole count.
    """
    outputs = measure.crossings(t, output, output_level, "rise")
    references = measure.crossings(t, reference, reference_level, "rise")
    if references.size < 2:
        raise measure.MeasureError("fewer than two reference cycles")
    outputs = outputs[(outputs >= references[0]) & (outputs <= references[-1])]
    if outputs.size < 2:
        raise measure.MeasureError("fewer than two output cycles inside the reference span")
    counts = measure.cycle_counts(outputs, references)
    if np.any(counts == 0):
        raise measure.MeasureError("an output cycle holds no reference edge")
    return counts.size / counts.sum()


def differential_peak(t, vp, vn):
    """Half the mean peak-to-peak of vp - vn, taken cycle by cycle over whole cycles."""
    t, vp, vn = (np.asarray(values, dtype=float) for values in (t, vp, vn))
    if vp.shape != vn.shape:
        raise measure.MeasureError("vp and vn differ in length")
    difference = vp - vn
    rises = measure.crossings(t, difference, 0.0, "rise")
    if rises.size < 2:
        raise measure.MeasureError("fewer than two whole cycles of the difference")
    highs, lows = [], []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = (t >= start) & (t < stop)
        highs.append(difference[inside].max())
        lows.append(difference[inside].min())
    return 0.5 * (np.mean(highs) - np.mean(lows))


def duty(t, v, level):
    """Share of time, in percent, that v spends above level over its whole cycles."""
    v = np.asarray(v, dtype=float)
    return measure.duty_cycle_differential(t, v, np.full(v.shape, float(level)))


def rise_time(t, v, low, high):
    """Median time from v rising through low to its next rise through high."""
    if not low < high:
        raise measure.MeasureError("low must be below high")
    starts = measure.crossings(t, v, low, "rise")
    ends = measure.crossings(t, v, high, "rise")
    if starts.size == 0 or ends.size == 0:
        raise measure.MeasureError("no rising edge through both levels")
    times = []
    for index, start in enumerate(starts):
        later = ends[ends > start]
        if later.size == 0:
            break
        if index + 1 < starts.size and later[0] > starts[index + 1]:
            raise measure.MeasureError(f"edge from {start:.4g} s does not reach the upper level")
        times.append(later[0] - start)
    if not times:
        raise measure.MeasureError("no complete rising edge")
    return float(np.median(times))


def trace_back(output_edges, trigger_edges):
    """The latest trigger edge before each output edge.

    This is the edge that produced the output edge as long as the stage is faster than
    the period of its trigger.
    """
    output_edges = np.asarray(output_edges, dtype=float)
    trigger_edges = np.asarray(trigger_edges, dtype=float)
    if output_edges.size == 0 or trigger_edges.size == 0:
        raise measure.MeasureError("no edges to trace")
    if np.any(np.diff(output_edges) <= 0) or np.any(np.diff(trigger_edges) <= 0):
        raise measure.MeasureError("edges are not strictly increasing")
    index = np.searchsorted(trigger_edges, output_edges, side="left") - 1
    if np.any(index < 0):
        raise measure.MeasureError("an output edge comes before every trigger edge")
    return trigger_edges[index]


def chain_delays(output_edges, triggers):
    """Delay of each output edge from the chain input edge that produced it.

    triggers lists the trigger edges of every stage from the last stage back to the chain
    input. Each edge is traced back one stage at a time.
    """
    if not triggers:
        raise measure.MeasureError("no stages to trace through")
    output_edges = np.asarray(output_edges, dtype=float)
    source = output_edges
    for edges in triggers:
        source = trace_back(source, edges)
    return output_edges - source


def skew(t, rising, falling, level, limit):
    """Mean of each falling crossing of one wave less the nearest rising crossing of the other."""
    rises = measure.crossings(t, rising, level, "rise")
    falls = measure.crossings(t, falling, level, "fall")
    if rises.size == 0 or falls.size == 0:
        raise measure.MeasureError("no rising or no falling crossing")
    index = np.clip(np.searchsorted(falls, rises), 1, max(falls.size - 1, 1))
    before = falls[index - 1]
    after = falls[np.minimum(index, falls.size - 1)]
    nearest = np.where(np.abs(rises - before) <= np.abs(after - rises), before, after)
    offsets = nearest - rises
    if np.any(np.abs(offsets) > limit):
        raise measure.MeasureError("a falling crossing is further than the limit from its rising crossing")
    return float(np.mean(offsets))


def mean_current(t, current, start):
    """Mean of a supply current after start, by the trapezoid rule."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise measure.MeasureError("no samples after the start time")
    span = t[keep][-1] - t[keep][0]
    return float(np.trapezoid(current[keep], t[keep]) / span)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def stdcells():
    return f".include {os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), STDCELLS)}"


def run(text, name):
    """spice.run, which reports the CPU time of the ngspice child on stderr."""
    return spice.run(text, name)


def window(data, start):
    keep = data["time"] >= start
    return {name: values[keep] for name, values in data.items()}


# ------------------------------------------------------------------------------
# Chain bench
# ------------------------------------------------------------------------------

def bench():
    vdd = spice.corner()["vdd"]
    wave = "divider.txt"
    step = 1.0 / TANK_HZ / 100
    body = spice.body("divider.sp", includes=stdcells(), frequency=f"{TANK_HZ:.6g}",
                      step=f"{step:.4g}", stop=f"{STOP:.4g}", wave=wave, nets=" ".join(NETS))
    run(spice.deck("JASIL divider chain from the tank to fb", body), "divider")
    data = window(measure.read_wrdata(spice.workdir() / wave, NETS), SETTLE)
    t = data["time"]
    level = vdd / 2

    tank = data["v(tank_p)"] - data["v(tank_n)"]
    if ratio(t, data["v(fb)"], tank, level, 0.0) != 1 / 32:
        raise measure.MeasureError("fb does not divide the tank by 32 cycle for cycle")

    def rises(name, threshold=level):
        return measure.crossings(t, data[name], threshold, "rise")

    stages = [
        rises("v(clk500)"),
        rises("v(clk1g)"),
        rises("v(clk2g)"),
        measure.crossings(t, data["v(div2_p)"] - data["v(div2_n)"], 0.0, "rise"),
        measure.crossings(t, data["v(div4_p)"] - data["v(div4_n)"], 0.0, "rise"),
        measure.crossings(t, tank, 0.0, "rise"),
    ]
    # Edges in the first TRACE_MARGIN of the window could trace back past its start.
    feedback = rises("v(fb)")
    feedback = feedback[feedback > t[0] + TRACE_MARGIN]
    tap = stages[0][stages[0] > t[0] + TRACE_MARGIN]
    spice.emit("delay_fb_ps", 1e12 * float(np.mean(chain_delays(feedback, stages))))
    spice.emit("delay_500_ps", 1e12 * float(np.mean(chain_delays(tap, stages[1:]))))
    spice.emit("edge_fb_ps", 1e12 * rise_time(t, data["v(fb)"], 0.2 * vdd, 0.8 * vdd))
    spice.emit("fb_skew_ps", 1e12 * skew(t, data["v(fb)"], data["v(fb_b)"], level, 8 / TANK_HZ))
    current = mean_current(t, data["i(vdiv)"], t[0]) + mean_current(t, data["i(vchain)"], t[0])
    spice.emit("power_mw", -1e3 * vdd * current)


if __name__ == "__main__":
    spice.main(bench)
