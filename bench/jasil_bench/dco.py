# ==============================================================================
# dco.py  DCO bench: band coverage, fine range, drift, supply, power
# ==============================================================================

import re

import numpy as np

from jasil_bench import fit, measure, spice

BLOCKS = ("coil", "varactor_array", "bias_cgm", "cml_buffer", "div_cml")
BANDS = 16
FINE_UNITS = 64
# The count is six bits, so fine63 is never high; the dither moves the unit above the
# count, and the top count with the dither high puts all 64 units in their low state.
TOP_WORD = FINE_UNITS - 1
MID_BAND = 8
MID_WORD = 32
NOMINAL_HZ = 8.0e9
STEPS_PER_CYCLE = 50
STOP_S = 0.75e-9
SETTLE_S = 0.3e-9
KICK_A = 15e-3
COLD_C = -40.0
HOT_C = 125.0
SUPPLY_LOW_V = 1.14
SUPPLY_HIGH_V = 1.26

# input of the second div_cml, which loads the first
DIVIDER_INPUT_F = 24e-15


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def tank_frequency(t, vp, vn, settle, step):
    """Oscillation frequency of the differential tank voltage after settle, over whole
    periods, corrected for the lag of trapezoidal integration at the given step."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(vp, dtype=float) - np.asarray(vn, dtype=float)
    edges = measure.crossings(t, difference, 0.0, "rise")
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise measure.MeasureError(f"{edges.size} rising edges after {settle:.3g} s, at least 3 needed")
    return fit.trap_corrected((edges.size - 1) / (edges[-1] - edges[0]), step)


def band_figures(lows, highs):
    """Coverage of the coarse bands from the frequency of each band at the bottom (lows)
    and top (highs) of its fine range, listed by coarse code.

    Returns the lowest frequency, the highest frequency, the smallest overlap of adjacent
    bands (top of band k less bottom of band k + 1; negative is a gap) and the mean band
    step taken at both ends of the fine range.
    """
    lows = np.asarray(lows, dtype=float)
    highs = np.asarray(highs, dtype=float)
    if lows.ndim != 1 or lows.shape != highs.shape or lows.size < 2:
        raise measure.MeasureError("lows and highs must be equal lists of two or more bands")
    if not (np.all(np.isfinite(lows)) and np.all(np.isfinite(highs))):
        raise measure.MeasureError("band frequencies must be finite")
    if np.any(lows <= 0) or np.any(highs <= lows):
        raise measure.MeasureError("every band must have 0 < low < high")
    low, _ = measure.worst(lows, "min")
    high, _ = measure.worst(highs, "max")
    overlap, _ = measure.worst(highs[:-1] - lows[1:], "min")
    step = 0.5 * (np.mean(np.diff(lows)) + np.mean(np.diff(highs)))
    return {"low": low, "high": high, "overlap": overlap, "step": float(step)}


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def point(coarse, word, dither=0, kp=0, pd=0):
    """Parameter values of one operating point, as the deck's control sources read them."""
    if not (0 <= coarse < BANDS and 0 <= word <= TOP_WORD and dither in (0, 1)
            and 0 <= kp < 32 and pd in (0, 1)):
        raise ValueError(f"codes out of range: coarse {coarse}, fine {word}, dither {dither}, kp {kp}, pd {pd}")
    levels = {f"c{bit}": (coarse >> bit) & 1 for bit in range(4)}
    levels.update({f"k{bit}": (kp >> bit) & 1 for bit in range(5)})
    levels.update({"fine": word, "dither": dither, "pd": pd})
    return levels


def controls():
    lines = []
    for bit in range(3, -1, -1):
        lines.append(f"v_coarse{bit} s_coarse{bit} 0 {{c{bit}*vdd}}")
        lines.append(f"r_coarse{bit} s_coarse{bit} coarse{bit} 1k")
    for bit in range(4, -1, -1):
        lines.append(f"v_kp{bit} s_kp{bit} 0 {{k{bit}*vdd}}")
        lines.append(f"r_kp{bit} s_kp{bit} kp{bit} 1k")
    lines.append("v_pd_q s_pd_q 0 {pd*vdd}")
    lines.append("r_pd_q s_pd_q pd_q 1k")
    lines.append("v_pd_qb s_pd_qb 0 {(1-pd)*vdd}")
    lines.append("r_pd_qb s_pd_qb pd_qb 1k")
    for unit in range(FINE_UNITS - 1, -1, -1):
        lines.append(f"v_fine{unit} s_fine{unit} 0 {{fine > {unit} ? vdd : 0}}")
        lines.append(f"r_fine{unit} s_fine{unit} fine{unit} 1k")
    lines.append("v_dither s_dither 0 {dither*vdd}")
    lines.append("r_dither s_dither dither 1k")
    return "\n".join(lines)


def loads():
    value = f"{DIVIDER_INPUT_F * 1e15:g}f"
    return "\n".join([
        "xbuffer  tank_p tank_n out_p out_n ibias_buf vddb 0  cml_buffer",
        "cout_p   out_p  0  150f  $ lane load",
        "cout_n   out_n  0  150f  $ lane load",
        "xdivider tank_p tank_n div4_p div4_n ibias_div vddb 0  div_cml",
        f"cdiv_p   div4_p 0  {value}  $ input of the second divider",
        f"cdiv_n   div4_n 0  {value}  $ input of the second divider",
        "cw_div_p div4_p 0  3f  $ wire estimate, 20 um",
        "cw_div_n div4_n 0  3f  $ wire estimate, 20 um",
    ])


def includes():
    """Blocks that the signoff netlist does not already define."""
    defined = set(re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", spice.netlist_path().read_text()))
    root = spice.project_root()
    return "\n".join(f".include {root}/spice/{block}.spice" for block in BLOCKS if block not in defined)


def wrapped(names, width=10):
    rows = [" ".join(names[index:index + width]) for index in range(0, len(names), width)]
    return "\n+ ".join(rows)


def point_text(name, levels, step):
    lines = [f"* point {name}"]
    lines += [f"alterparam {key}={value}" for key, value in levels.items()]
    lines += [
        "reset",
        "save v(tank_p) v(tank_n) i(vcore)",
        f"tran {step:.6g} {STOP_S:.6g} 0 {step:.6g}",
        f"wrdata {name}.txt v(tank_p) v(tank_n) i(vcore)",
        "destroy all",
    ]
    return "\n".join(lines)


def body(deck, points, step):
    return spice.body(
        "dco.sp",
        includes=includes(),
        fine_nets=wrapped([f"fine{unit}" for unit in range(FINE_UNITS - 1, -1, -1)]),
        loads=loads(),
        controls=controls(),
        kick=f"{KICK_A:g}",
        points="\n\n".join(point_text(f"{deck}_{label}", levels, step) for label, levels in points.items()),
    )


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def simulate(title, name, points, temp=None, vdd=None):
    """Frequency and core supply current at each point, all run in one deck."""
    step = 1.0 / (NOMINAL_HZ * STEPS_PER_CYCLE)
    first = next(iter(points.values()))
    spice.run(spice.deck(title, body(name, points, step), temp=temp, vdd=vdd, params=first), name)
    results = {}
    for label in points:
        data = measure.read_wrdata(spice.workdir() / f"{name}_{label}.txt", ["v(tank_p)", "v(tank_n)", "i(vcore)"])
        t = data["time"]
        frequency = tank_frequency(t, data["v(tank_p)"], data["v(tank_n)"], SETTLE_S, step)
        current = -measure.average(t, data["i(vcore)"], SETTLE_S, t[-1])
        results[label] = (frequency, current)
    return results


def run():
    corner = spice.corner()
    points = {}
    for band in range(BANDS):
        points[f"band{band}_low"] = point(band, 0, 0)
        points[f"band{band}_high"] = point(band, TOP_WORD, 1)
    points["mid"] = point(MID_BAND, MID_WORD, 0)
    points["mid_dither"] = point(MID_BAND, MID_WORD, 1)
    points["mid_top"] = point(MID_BAND, TOP_WORD, 1)
    result = simulate("JASIL DCO bands", "dco_bands", points)

    lows = [result[f"band{band}_low"][0] for band in range(BANDS)]
    highs = [result[f"band{band}_high"][0] for band in range(BANDS)]
    bands = band_figures(lows, highs)
    f_mid, current = result["mid"]
    spice.emit("band_low_ghz", bands["low"] / 1e9)
    spice.emit("band_high_ghz", bands["high"] / 1e9)
    spice.emit("band_overlap_mhz", bands["overlap"] / 1e6)
    spice.emit("band_step_mhz", bands["step"] / 1e6)
    spice.emit("fine_range_mhz", (result["mid_top"][0] - result[f"band{MID_BAND}_low"][0]) / 1e6)
    spice.emit("unit_mhz", (result["mid_dither"][0] - f_mid) / 1e6)
    spice.emit("f_mid_ghz", f_mid / 1e9)
    spice.emit("power_mw", 1e3 * current * corner["vdd"])

    # temperature and supply ends at band 8, fine 32
    mid = {"mid": points["mid"]}
    ends = {}
    for label, temp, vdd, same in (
        ("cold", COLD_C, None, corner["temp"] == COLD_C),
        ("hot", HOT_C, None, corner["temp"] == HOT_C),
        ("vdd_low", None, SUPPLY_LOW_V, corner["vdd"] == SUPPLY_LOW_V),
        ("vdd_high", None, SUPPLY_HIGH_V, corner["vdd"] == SUPPLY_HIGH_V),
    ):
        if same:
            ends[label] = f_mid
        else:
            ends[label] = simulate(f"JASIL DCO mid, {label}", f"dco_{label}", mid, temp=temp, vdd=vdd)["mid"][0]
    spice.emit("drift_mhz", (ends["cold"] - ends["hot"]) / 1e6)
    spice.emit("vdd_low_mhz", (ends["vdd_low"] - f_mid) / 1e6)
    spice.emit("vdd_high_mhz", (ends["vdd_high"] - f_mid) / 1e6)


if __name__ == "__main__":
    spice.main(run)
