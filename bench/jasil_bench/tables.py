# ==============================================================================
# tables.py  Loop model tables fitted to the block benches
# ==============================================================================

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jasil_bench import measure, spice
from jasil_bench import arrival, bbpd, dco, divider, pstep

TEMPS_C = (-40.0, 27.0, 125.0)
SUPPLIES_V = (1.14, 1.20, 1.26)
FINE_POINTS = (0, 16, 32, 48, 63)
BANDS = dco.BANDS
MID_BAND = dco.MID_BAND
MID_WORD = dco.MID_WORD
KP_GROUPS = (1, 2, 4, 8, 16)
KP_CHECK = 31
KP_VALUES = 32
REFERENCE_HZ = 250e6
DIVISION = 32
NOMINAL_HZ = REFERENCE_HZ * DIVISION

AC_LOW_HZ = 6.8e9
AC_HIGH_HZ = 9.2e9
AC_POINTS = 49

DIVIDER_STEP_S = 5e-12
DIVIDER_STOP_S = 11.2e-9
DIVIDER_SETTLE_S = 3e-9
DIVIDER_AGREE_S = 1e-12

# Largest misfit allowed at a transient anchor and in the additivity checks, half
# a fine unit
ANCHOR_LIMIT_HZ = 4e6
ADDITIVE_LIMIT_HZ = 4e6
SHIFT_LIMIT_HZ = 5e3

# Largest spread of the kp groups' steps per unit pair for which the model's kp
# times one unit pair's step holds
GROUP_SPREAD_LIMIT_PCT = 5.0

REQUIRED = {
    "": ("corner", "vdd", "temp_c", "reference_hz", "division", "dco", "divider", "detector", "logic", "noise",
         "notes"),
    "dco": ("temps_c", "vdds_v", "fine_points", "freq_hz", "dither_hz", "pstep_hz", "pstep_shift_hz", "sources"),
    "divider": ("delay_s", "delay_tc_s_per_k"),
    "detector": ("offset_s", "window_s", "latency_s"),
    "logic": arrival.FIT_KEYS,
    "noise": ("dco_dbc_hz_1mhz", "detector_jitter_s", "divider_jitter_s", "reference_floor_dbc_hz", "estimate"),
}


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tank arithmetic
# ------------------------------------------------------------------------------

def squared_period(frequency):
    """(f_nominal / f)^2, which is linear in the tank capacitance for a fixed coil."""
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise TableError("frequencies must be finite and positive")
    return (NOMINAL_HZ / frequency) ** 2


def frequency_of(x):
    x = np.asarray(x, dtype=float)
    if not np.all(np.isfinite(x)) or np.any(x <= 0):
        raise TableError("squared periods must be finite and positive")
    return NOMINAL_HZ / np.sqrt(x)


def small_signal_grid(bands, fine):
    """Squared periods over every band and fine point from two small-signal sets.

    bands holds the resonance of each coarse code at the mid word and fine that of the
    mid band at each fine point. The fine array's capacitance is taken as the same in
    every band, so it adds to the band's own.
    """
    bands = squared_period(bands)
    fine = squared_period(fine)
    if bands.shape != (BANDS,) or fine.shape != (len(FINE_POINTS),):
        raise TableError(f"need {BANDS} band and {len(FINE_POINTS)} fine resonances")
    return bands[:, None] + fine[None, :] - fine[FINE_POINTS.index(MID_WORD)]


def fit_correction(small, large, words, scale=None):
    """Large-signal squared period as offset + scale * small-signal + per_unit * word.

    With scale None all three are fitted by least squares (three anchors or more);
    otherwise scale is held and the offset and per-unit term are fitted (two or more).
    Returns (offset, scale, per_unit, worst misfit in Hz).
    """
    small = np.asarray(small, dtype=float)
    large = np.asarray(large, dtype=float)
    words = np.asarray(words, dtype=float)
    if not (small.shape == large.shape == words.shape) or small.ndim != 1:
        raise TableError("anchors must be equal one-dimensional lists")
    needed = 3 if scale is None else 2
    if small.size < needed or np.unique(words).size < 2:
        raise TableError(f"at least {needed} anchors over two fine words are needed")
    x_small = squared_period(small)
    x_large = squared_period(large)
    if scale is None:
        columns = np.column_stack([np.ones_like(x_small), x_small, words])
        (offset, scale, per_unit), *_ = np.linalg.lstsq(columns, x_large, rcond=None)
        if np.linalg.matrix_rank(columns) < 3:
            raise TableError("anchors do not separate the band and fine terms")
    else:
        columns = np.column_stack([np.ones_like(x_small), words])
        (offset, per_unit), *_ = np.linalg.lstsq(columns, x_large - scale * x_small, rcond=None)
    fitted = frequency_of(offset + scale * x_small + per_unit * words)
    return float(offset), float(scale), float(per_unit), float(np.max(np.abs(fitted - large)))


def corrected(x_small, correction, words):
    offset, scale, per_unit = correction[:3]
    return frequency_of(offset + scale * np.asarray(x_small, dtype=float) + per_unit * np.asarray(words))


def interpolate(dco_table, temp_c, vdd, coarse, word):
    """Frequency at a temperature, supply, coarse code and fine word, linear in
    temperature and supply and piecewise linear over the fine points."""
    temps = np.asarray(dco_table["temps_c"], dtype=float)
    supplies = np.asarray(dco_table["vdds_v"], dtype=float)
    points = np.asarray(dco_table["fine_points"], dtype=float)
    table = np.asarray(dco_table["freq_hz"], dtype=float)
    if not 0 <= coarse < table.shape[2]:
        raise TableError(f"coarse code {coarse} is outside the table")

    def weights(axis, value):
        index = int(np.clip(np.searchsorted(axis, value) - 1, 0, axis.size - 2))
        share = (value - axis[index]) / (axis[index + 1] - axis[index])
        return index, share

    t, ts = weights(temps, temp_c)
    v, vs = weights(supplies, vdd)
    result = 0.0
    for i, wi in ((t, 1 - ts), (t + 1, ts)):
        for j, wj in ((v, 1 - vs), (v + 1, vs)):
            curve = table[i, j, coarse]
            f, fs = weights(points, word)
            result += wi * wj * (curve[f] + fs * (curve[f + 1] - curve[f]))
    return float(result)


# ------------------------------------------------------------------------------
# Fit file checks
# ------------------------------------------------------------------------------

def _finite(value, where):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise TableError(f"{where} is not a number: {value!r}") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise TableError(f"{where} is empty or not finite")
    return array


def check_logic(logic, reference_hz):
    """Every arrival of the logic group positive and under a 500 MHz period."""
    for key in arrival.FIT_KEYS:
        value = _finite(logic[key], f"logic.{key}")
        if not 0 < value < 1 / (2 * reference_hz):
            raise TableError(f"logic.{key} of {value:.4g} s must be positive and under a 500 MHz period")


def _increasing(values, where):
    values = _finite(values, where)
    if values.ndim != 1 or values.size < 2 or np.any(np.diff(values) <= 0):
        raise TableError(f"{where} must rise strictly, not {values.tolist()}")
    return values


def check(fit):
    """Raise TableError unless fit is a whole fit file with finite values in order."""
    if not isinstance(fit, dict):
        raise TableError("a fit is a JSON object")
    for section, keys in REQUIRED.items():
        holder = fit if not section else fit.get(section)
        if not isinstance(holder, dict):
            raise TableError(f"fit has no section {section}")
        missing = [key for key in keys if key not in holder]
        if missing:
            raise TableError(f"fit section '{section or 'top'}' lacks {', '.join(missing)}")
    for key in ("vdd", "temp_c", "reference_hz", "division"):
        _finite(fit[key], key)
    for section in ("divider", "detector"):
        for key, value in fit[section].items():
            _finite(value, f"{section}.{key}")
    check_logic(fit["logic"], fit["reference_hz"])
    for key, value in fit["noise"].items():
        if key != "estimate":
            _finite(value, f"noise.{key}")
    if fit["noise"]["estimate"] is not True:
        raise TableError("noise figures must be marked as an estimate")

    table = fit["dco"]
    temps = _increasing(table["temps_c"], "dco.temps_c")
    supplies = _increasing(table["vdds_v"], "dco.vdds_v")
    points = _increasing(table["fine_points"], "dco.fine_points")
    frequency = _finite(table["freq_hz"], "dco.freq_hz")
    shape = (temps.size, supplies.size, BANDS, points.size)
    if frequency.shape != shape:
        raise TableError(f"dco.freq_hz has shape {frequency.shape}, {shape} expected")
    if np.any(frequency <= 0) or np.any(np.diff(frequency, axis=3) <= 0):
        raise TableError("dco.freq_hz must be positive and rise with the fine word")
    if np.any(np.diff(frequency, axis=2) <= 0):
        raise TableError("dco.freq_hz must rise with the coarse code")
    if not (temps[0] <= fit["temp_c"] <= temps[-1] and supplies[0] <= fit["vdd"] <= supplies[-1]):
        raise TableError("the corner lies outside the table")
    for key in ("dither_hz", "pstep_hz"):
        if _finite(table[key], f"dco.{key}") <= 0:
            raise TableError(f"dco.{key} must be positive")
    shift = _finite(table["pstep_shift_hz"], "dco.pstep_shift_hz")
    if shift.shape != (KP_VALUES,):
        raise TableError(f"dco.pstep_shift_hz holds {shift.size} values, {KP_VALUES} expected")
    if not isinstance(table["sources"], dict) or "freq_hz" not in table["sources"]:
        raise TableError("dco.sources must say how freq_hz was made")
    return fit


def load(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"fit file {path} does not exist")
    try:
        fit = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    return check(fit)


# ------------------------------------------------------------------------------
# DCO deck text
# ------------------------------------------------------------------------------

def source_levels(levels, vdd):
    """Voltage of each control source of the DCO deck at one operating point."""
    values = {f"v_coarse{bit}": levels[f"c{bit}"] * vdd for bit in range(4)}
    values.update({f"v_kp{bit}": levels[f"k{bit}"] * vdd for bit in range(5)})
    values["v_pd_q"] = levels["pd"] * vdd
    values["v_pd_qb"] = (1 - levels["pd"]) * vdd
    values.update({f"v_fine{unit}": vdd if levels["fine"] > unit else 0.0 for unit in range(dco.FINE_UNITS)})
    values["v_dither"] = levels["dither"] * vdd
    return values


def ac_text(prefix, states, vdd):
    """Control lines for the small-signal states.

    Each state alters only the sources that differ from the state before, with no reset,
    because a reset costs more than the sweep itself.
    """
    blocks = []
    present = None
    for name, levels in states.items():
        wanted = source_levels(levels, vdd)
        lines = [f"* state {name}"]
        if present is not None:
            lines += [f"alter {source} dc = {value:g}" for source, value in wanted.items()
                      if value != present[source]]
        present = wanted
        lines += [
            f"ac lin {AC_POINTS} {AC_LOW_HZ:g} {AC_HIGH_HZ:g}",
            "let y = 1/(v(tank_p)-v(tank_n))",
            "let yim = imag(y)",
            f"wrdata {prefix}_{name}.txt yim",
            "destroy all",
        ]
        blocks.append("\n".join(lines))
    return "\n\n".join(blocks)


def grid_body(prefix, ac_states, tran_points, vdd, step):
    # the test current sits with the loads, so the transient deck serves both analyses
    loads = dco.loads() + "\niac      tank_n tank_p  dc 0 ac 1"
    tran = [dco.point_text(f"{prefix}_{label}", levels, step) for label, levels in tran_points.items()]
    return spice.body(
        "dco.sp",
        includes=dco.includes(),
        fine_nets=dco.wrapped([f"fine{unit}" for unit in range(dco.FINE_UNITS - 1, -1, -1)]),
        loads=loads,
        controls=dco.controls(),
        kick=f"{dco.KICK_A:g}",
        points="\n\n".join([ac_text(prefix, ac_states, vdd)] + tran),
    )


# ------------------------------------------------------------------------------
# DCO runs
# ------------------------------------------------------------------------------

SUPPLY_WORDS = (0, MID_WORD, FINE_POINTS[-1])
SUPPLY_BANDS = (0, MID_BAND, BANDS - 1)
BIT_BANDS = (0, 1, 2, 4, 8, BANDS - 1)


def grid_states(kind):
    """Small-signal states of a deck: "home" at the corner, "temperature" at the other
    temperatures on the corner's supply, "supply" at the other supplies."""
    if kind == "supply":
        states = {f"band{band}": dco.point(band, MID_WORD) for band in SUPPLY_BANDS}
        states.update({f"fine{word}": dco.point(MID_BAND, word) for word in SUPPLY_WORDS if word != MID_WORD})
        return states
    # Every operating point costs a gmin-stepped .op at -40 C, so away from the corner
    # only the single-bit codes are simulated and the others are summed from them.
    bands = range(BANDS) if kind == "home" else BIT_BANDS
    states = {f"band{band}": dco.point(band, MID_WORD) for band in bands}
    states.update({f"fine{word}": dco.point(MID_BAND, word) for word in FINE_POINTS if word != MID_WORD})
    states["band0_fine0"] = dco.point(0, 0)
    states[f"band{BANDS - 1}_fine{FINE_POINTS[-1]}"] = dco.point(BANDS - 1, FINE_POINTS[-1])
    if kind == "home":
        states["dither"] = dco.point(MID_BAND, MID_WORD, 1)
        states[f"fine{MID_WORD + 1}"] = dco.point(MID_BAND, MID_WORD + 1)
        for kp in (0,) + KP_GROUPS + (KP_CHECK,):
            for pd in (0, 1):
                states[f"kp{kp}_pd{pd}"] = dco.point(MID_BAND, MID_WORD, kp=kp, pd=pd)
    return states


def supply_shift(resonance, base):
    """Change of squared period over the grid from a supply deck's five states.

    The shift at band 8 is taken piecewise linear over the fine word and the shift at
    word 32 piecewise linear over the band, and the two add. base is the grid at the
    corner's supply and the same temperature.
    """
    words = np.array(FINE_POINTS)
    fine_index = [FINE_POINTS.index(word) for word in SUPPLY_WORDS]
    mid = FINE_POINTS.index(MID_WORD)
    along_fine = [squared_period(resonance[f"band{MID_BAND}" if word == MID_WORD else f"fine{word}"])
                  - base[MID_BAND, index] for word, index in zip(SUPPLY_WORDS, fine_index)]
    along_band = [squared_period(resonance[f"band{band}"]) - base[band, mid] for band in SUPPLY_BANDS]
    fine_shift = np.interp(words, SUPPLY_WORDS, along_fine)
    band_shift = np.interp(np.arange(BANDS), SUPPLY_BANDS, along_band)
    return band_shift[:, None] + fine_shift[None, :] - band_shift[MID_BAND]


def run_grid_point(name, temp, vdd, tran_points, kind):
    """Small-signal sweeps and transient anchors at one temperature and supply."""
    step = 1.0 / (dco.NOMINAL_HZ * dco.STEPS_PER_CYCLE)
    states = grid_states(kind)
    first = next(iter(states.values()))
    body = grid_body(name, states, tran_points, vdd, step)
    divider.run(spice.deck(f"JASIL DCO fit {name}", body, temp=temp, vdd=vdd, params=first), name)

    sweeps = {}
    for state in states:
        data = measure.read_wrdata(spice.workdir() / f"{name}_{state}.txt", ["yim"])
        sweeps[state] = (data["frequency"], data["yim"])
    resonance = {state: pstep.tank_resonance(*sweep)[0] for state, sweep in sweeps.items()}

    anchors = {}
    for label in tran_points:
        data = measure.read_wrdata(spice.workdir() / f"{name}_{label}.txt", ["v(tank_p)", "v(tank_n)"])
        anchors[label] = dco.tank_frequency(data["time"], data["v(tank_p)"], data["v(tank_n)"],
                                           dco.SETTLE_S, step)
    return {"resonance": resonance, "sweeps": sweeps, "anchors": anchors}


def band_sums(resonance):
    """Resonance of every coarse code from codes 0, 1, 2, 4 and 8, each bit's
    capacitance added to that of code 0."""
    zero = squared_period(resonance["band0"])
    bits = [squared_period(resonance[f"band{1 << bit}"]) - zero for bit in range(4)]
    codes = np.arange(BANDS)
    x = zero + sum(((codes >> bit) & 1) * bits[bit] for bit in range(4))
    return frequency_of(x)


def band_resonances(resonance):
    if all(f"band{band}" in resonance for band in range(BANDS)):
        return np.array([resonance[f"band{band}"] for band in range(BANDS)])
    return band_sums(resonance)


def small_signal(result):
    resonance = result["resonance"]
    fine = [resonance[f"band{MID_BAND}"] if word == MID_WORD else resonance[f"fine{word}"] for word in FINE_POINTS]
    return small_signal_grid(band_resonances(resonance), fine)


def additivity_error(result):
    """Largest miss of the summed capacitances: code 15 from its bits, and the
    band-plus-fine sum at the two outermost corners of the grid."""
    resonance = result["resonance"]
    grid = frequency_of(small_signal(result))
    top = f"band{BANDS - 1}_fine{FINE_POINTS[-1]}"
    misses = [grid[0, 0] - resonance["band0_fine0"], grid[-1, -1] - resonance[top],
              band_sums(resonance)[-1] - resonance[f"band{BANDS - 1}"]]
    return float(np.max(np.abs(misses)))


def anchor_points(full):
    """Transient anchors: band ends and fine ends at the corner, fine ends elsewhere."""
    points = {f"tran_fine{word}": dco.point(MID_BAND, word) for word in (0, MID_WORD, FINE_POINTS[-1])}
    if full:
        points["tran_band0"] = dco.point(0, MID_WORD)
        points[f"tran_band{BANDS - 1}"] = dco.point(BANDS - 1, MID_WORD)
    else:
        del points[f"tran_fine{MID_WORD}"]
    return points


def anchor_arrays(result, points):
    """Small-signal and transient frequencies and fine words of each anchor."""
    grid = small_signal(result)
    small, large, words = [], [], []
    for label, levels in points.items():
        coarse = sum(levels[f"c{bit}"] << bit for bit in range(4))
        word = levels["fine"]
        small.append(float(frequency_of(grid[coarse, FINE_POINTS.index(word)])))
        large.append(result["anchors"][label])
        words.append(word)
    return small, large, words


def proportional(result):
    """Unit-pair step and centre shift against kp from the tank capacitance."""
    f0, tank = pstep.tank_resonance(*result["sweeps"]["kp0_pd0"])
    capacitance = {state: pstep.capacitance_at(*sweep, f0)
                   for state, sweep in result["sweeps"].items() if state.startswith("kp")}

    def shift(high, low):
        return measure.tank_step(f0, tank, capacitance[high] - capacitance[low])

    steps = {kp: shift(f"kp{kp}_pd1", f"kp{kp}_pd0") for kp in KP_GROUPS + (KP_CHECK,)}
    centre = {}
    for kp in KP_GROUPS + (KP_CHECK,):
        mean = 0.5 * (capacitance[f"kp{kp}_pd1"] + capacitance[f"kp{kp}_pd0"])
        base = 0.5 * (capacitance["kp0_pd1"] + capacitance["kp0_pd0"])
        centre[kp] = measure.tank_step(f0, tank, mean - base)
    shifts = [sum(centre[group] for group in KP_GROUPS if kp & group) for kp in range(KP_VALUES)]
    return steps, shifts, centre[KP_CHECK] - shifts[KP_CHECK]


def unit_pair_step(steps):
    """One unit pair's step, the kp 31 step over 31, and the spread of the groups'
    steps per unit pair about their mean, in percent.

    The model moves the frequency by kp times this step, so every group must move
    the same per unit pair. A spread over the limit fails the fit.
    """
    try:
        spread = pstep.group_spread_pct({kp: steps[kp] for kp in KP_GROUPS})
    except KeyError as error:
        raise TableError(f"no step for kp group {error.args[0]}") from None
    except measure.MeasureError as error:
        raise TableError(str(error)) from None
    if spread > GROUP_SPREAD_LIMIT_PCT:
        raise TableError(f"the kp groups' steps per unit pair spread {spread:.3g} % about their mean, "
                         f"more than {GROUP_SPREAD_LIMIT_PCT:g} %")
    whole = steps.get(KP_CHECK)
    if whole is None or not np.isfinite(whole) or whole <= 0:
        raise TableError(f"the step at kp {KP_CHECK} is {whole!r}, it must be positive")
    return float(whole) / KP_CHECK, spread


def dco_tables(corner, log):
    temps, supplies = TEMPS_C, SUPPLIES_V
    home_t = temps.index(corner["temp"])
    home_v = supplies.index(round(corner["vdd"], 3))
    table = np.zeros((len(temps), len(supplies), BANDS, len(FINE_POINTS)))
    corrections = {}
    results = {}

    # corner first, so its scale serves the other points
    order = [(home_t, home_v)] + [(i, home_v) for i in range(len(temps)) if i != home_t]
    order += [(i, j) for i in range(len(temps)) for j in range(len(supplies)) if j != home_v]
    worst_anchor = 0.0
    worst_sum = 0.0
    grids = {}

    # the decks are independent and run at once; only their reading keeps the order
    plan = {}
    for i, j in order:
        full = (i, j) == (home_t, home_v)
        anchored = j == home_v
        kind = "home" if full else "temperature" if anchored else "supply"
        plan[i, j] = (f"fit_t{i}_v{j}", temps[i], supplies[j], anchor_points(full) if anchored else {}, kind)
    with ThreadPoolExecutor(max_workers=len(order)) as pool:
        runs = {key: pool.submit(run_grid_point, *plan[key]) for key in order}
        for key in order:
            results[key] = runs[key].result()

    for i, j in order:
        full = (i, j) == (home_t, home_v)
        anchored = j == home_v
        name, _, _, points, _ = plan[i, j]
        result = results[i, j]
        if anchored:
            worst_sum = max(worst_sum, additivity_error(result))
            grids[i, j] = small_signal(result)
            scale = None if full else corrections[home_t, home_v][1]
            corrections[i, j] = fit_correction(*anchor_arrays(result, points), scale=scale)
            worst_anchor = max(worst_anchor, corrections[i, j][3])
        else:
            grids[i, j] = grids[i, home_v] + supply_shift(result["resonance"], grids[i, home_v])
            corrections[i, j] = corrections[i, home_v]
        table[i, j] = corrected(grids[i, j], corrections[i, j], np.array(FINE_POINTS)[None, :])
        log(f"{name}: {temps[i]:g} C {supplies[j]:g} V, band {MID_BAND} word {MID_WORD} "
            f"{table[i, j, MID_BAND, FINE_POINTS.index(MID_WORD)] / 1e9:.6f} GHz")
    if worst_anchor > ANCHOR_LIMIT_HZ:
        raise TableError(f"the fitted tank misses a transient anchor by {worst_anchor / 1e6:.3g} MHz")
    if worst_sum > ADDITIVE_LIMIT_HZ:
        raise TableError(f"band and fine capacitances do not add: {worst_sum / 1e6:.3g} MHz off")

    # dither and proportional path at the corner
    home = results[home_t, home_v]
    correction = corrections[home_t, home_v]
    mid = small_signal(home)[MID_BAND, FINE_POINTS.index(MID_WORD)]
    dithered = mid + squared_period(home["resonance"]["dither"]) - squared_period(home["resonance"][f"band{MID_BAND}"])
    dither_hz = float(corrected(dithered, correction, MID_WORD + 1) - corrected(mid, correction, MID_WORD))

    # The table's step at the mid word spans a whole segment of fine points, so the
    # modulator's step is set against the unit above the mid word itself.
    above = mid + squared_period(home["resonance"][f"fine{MID_WORD + 1}"]) - squared_period(home["resonance"][f"band{MID_BAND}"])
    unit_hz = float(corrected(above, correction, MID_WORD + 1) - corrected(mid, correction, MID_WORD))
    if not unit_hz > 0:
        raise TableError(f"the unit above word {MID_WORD} does not raise the frequency: {unit_hz:.4g} Hz")
    steps, shifts, shift_miss = proportional(home)
    pstep_hz, spread = unit_pair_step(steps)
    if abs(shift_miss) > SHIFT_LIMIT_HZ:
        raise TableError(f"centre shift at kp {KP_CHECK} misses the sum of its groups by {shift_miss:.4g} Hz")

    notes = [
        f"transient anchors fit the corrected tank within {worst_anchor / 1e6:.3g} MHz",
        f"band, bit and fine capacitances add within {worst_sum / 1e6:.3g} MHz at code 15 and the grid's outer corners",
        "proportional step of each kp group over kp, Hz per unit pair: "
        + ", ".join(f"kp {kp} {steps[kp] / kp:.4g}" for kp in KP_GROUPS + (KP_CHECK,)),
        f"largest departure of a kp group's step per unit pair from the groups' mean: {spread:.3g} %",
        f"centre shift at kp {KP_CHECK} measured less the sum of its groups: {shift_miss:.4g} Hz",
    ]
    sources = {
        "freq_hz": (
            f".ac tank resonance of band {MID_BAND} at each fine point and of the bands at word {MID_WORD}, "
            "every band at the corner and codes 0, 1, 2, 4 and 8 at the other temperatures on the corner's "
            "supply, where the other codes add the capacitance of their bits. The fine array's capacitance "
            "is added to each band's. At the other supplies the .ac change against the corner's supply is "
            f"taken at bands 0, {MID_BAND} and {BANDS - 1} and words 0, {MID_WORD} and {FINE_POINTS[-1]}, "
            "piecewise linear over band and word. The result is carried to large signal by a linear map of 1/f^2 and the fine "
            f"word, fitted to transients of band {MID_BAND} at words 0, {MID_WORD} and {FINE_POINTS[-1]} and "
            f"of bands 0 and {BANDS - 1} at the corner, refitted in offset and per-unit term to transients at "
            f"words 0 and {FINE_POINTS[-1]} at the other temperatures on the corner's supply, and used "
            "unchanged at the other supplies."),
        "dither_hz": f".ac step of the modulator's unit at band {MID_BAND} word {MID_WORD}, through the corner's map",
        "dither_ratio": f"dither_hz over the .ac step from word {MID_WORD} to {MID_WORD + 1} at band {MID_BAND}, through the same map",
        "pstep_hz": (f".ac capacitance step at kp {KP_CHECK}, band {MID_BAND} word {MID_WORD}, through the "
                     f"tank's resonance and capacitance (pstep bench method), divided by {KP_CHECK}, with every "
                     f"kp group within {GROUP_SPREAD_LIMIT_PCT:g} % of the groups' mean step per unit pair"),
        "pstep_group_hz": f"the same step of each kp group {', '.join(str(kp) for kp in KP_GROUPS)} alone",
        "pstep_shift_hz": ".ac mean capacitance of each kp group against kp 0, summed over the groups of kp",
    }
    return {
        "temps_c": list(temps),
        "vdds_v": list(supplies),
        "fine_points": list(FINE_POINTS),
        "freq_hz": table.tolist(),
        "dither_hz": dither_hz,
        "dither_ratio": dither_hz / unit_hz,
        "pstep_hz": float(pstep_hz),
        "pstep_group_hz": [float(steps[kp]) for kp in KP_GROUPS],
        "pstep_shift_hz": [float(value) for value in shifts],
        "sources": sources,
    }, notes


# ------------------------------------------------------------------------------
# Divider and detector runs
# ------------------------------------------------------------------------------

def feedback_delays(data, vdd):
    """Delay of every fb rise from the tank crossing that made it."""
    t = data["time"]
    level = vdd / 2
    tank = data["v(tank_p)"] - data["v(tank_n)"]

    def rises(name):
        return measure.crossings(t, data[name], level, "rise")

    stages = [
        rises("v(clk500)"),
        rises("v(clk1g)"),
        rises("v(clk2g)"),
        measure.crossings(t, data["v(div2_p)"] - data["v(div2_n)"], 0.0, "rise"),
        measure.crossings(t, data["v(div4_p)"] - data["v(div4_n)"], 0.0, "rise"),
        measure.crossings(t, tank, 0.0, "rise"),
    ]
    feedback = rises("v(fb)")
    feedback = feedback[feedback > DIVIDER_SETTLE_S]
    if feedback.size < 2:
        raise measure.MeasureError(f"{feedback.size} fb rises after {DIVIDER_SETTLE_S:g} s, two needed")
    delays = divider.chain_delays(feedback, stages)
    if np.ptp(delays) > DIVIDER_AGREE_S:
        raise measure.MeasureError(f"fb delays differ by {np.ptp(delays) * 1e12:.3g} ps, the chain has not settled")
    return float(np.mean(delays))


def divider_delay(name, temp, vdd):
    wave = f"{name}.txt"
    body = spice.body("divider.sp", includes=divider.stdcells(), frequency=f"{NOMINAL_HZ:.6g}",
                      step=f"{DIVIDER_STEP_S:.4g}", stop=f"{DIVIDER_STOP_S:.4g}", wave=wave,
                      nets=" ".join(divider.NETS))
    divider.run(spice.deck(f"JASIL divider fit {name}", body, temp=temp), name)
    return feedback_delays(measure.read_wrdata(spice.workdir() / wave, divider.NETS), vdd)


def divider_tables(corner):
    home = corner["temp"]
    other = TEMPS_C[0] if home - TEMPS_C[0] > TEMPS_C[-1] - home else TEMPS_C[-1]
    delay = divider_delay("fit_divider_home", home, corner["vdd"])
    far = divider_delay("fit_divider_far", other, corner["vdd"])
    return {"delay_s": delay, "delay_tc_s_per_k": (far - delay) / (other - home)}, other


def detector_tables(corner):
    """Balance, window and latency from one detector run with graded cycles."""
    vdd = corner["vdd"]
    wave, kinds = bbpd.simulate("fit_bbpd", vdd, bbpd.GRADED_PS)
    t = wave["time"]
    ref_edges, offsets, decided, final = bbpd.cycles(wave, kinds, vdd)
    balance, hysteresis, resolution = bbpd.locate(offsets, final, kinds)

    graded = kinds == "graded"
    errors, window = bbpd.grade(offsets[graded] - balance, decided[graded], np.arange(graded.sum()))
    slow = (kinds == "bisect") & (decided < 0)
    window = bbpd.widen(window, hysteresis, resolution, offsets[slow] - balance)
    if errors:
        raise measure.MeasureError(f"the detector decided {errors} graded points wrongly")

    first = int(np.nonzero(graded)[0][0])
    units = [wave[f"v({node})"] for node in bbpd.UNIT_NODES]
    late = bbpd.latest_switch(t, units, ref_edges[first + 2], vdd / 2, "fall")
    early = bbpd.latest_switch(t, units, ref_edges[first + 1], vdd / 2, "rise")
    return {"offset_s": balance, "window_s": window, "latency_s": max(late, early)}


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

def import_noise():
    try:
        from jasil_bench import noise
    except ImportError as error:
        raise TableError(f"the noise estimate (jasil_bench.noise) is not available: {error}") from None
    return noise


def noise_values(fit):
    """The noise estimate at the corner, taken with the fit's own final gear."""
    result = import_noise().estimate(spice.workdir(), fit)
    values = result.get("noise") if isinstance(result, dict) else None
    if not isinstance(values, dict):
        raise TableError("jasil_bench.noise.estimate returned no noise section")
    return values, result


def logic_delays(vdd):
    """The fit's logic group from one arrival bench run at the corner: the times
    at which the fine word and the dither reach their units after the fb edge,
    in seconds, with the four directions for the record."""
    measured = arrival.delays(vdd)
    if not isinstance(measured, dict):
        raise TableError(f"the arrival measurement returned {measured!r}, not the logic group")
    values = {}
    for key in arrival.FIT_KEYS:
        if key not in measured:
            raise TableError(f"the arrival measurement gave no logic.{key}")
        values[key] = float(_finite(measured[key], f"logic.{key}"))
    check_logic(values, REFERENCE_HZ)
    return values


def build(log=None, with_noise=True):
    """Fit file at the corner of the SIGNOFF_* environment, and the noise estimate."""
    log = log or (lambda text: print(text, file=sys.stderr, flush=True))
    corner = spice.corner()
    if corner["temp"] not in TEMPS_C or round(corner["vdd"], 3) not in SUPPLIES_V:
        raise TableError(f"corner {corner} is not on the table's grid")
    if with_noise:
        # fail before the long runs when the estimate is missing
        import_noise()

    # the DCO grid, divider, detector and arrival decks are independent and run at once
    with ThreadPoolExecutor(max_workers=4) as pool:
        runs = [pool.submit(dco_tables, corner, log), pool.submit(divider_tables, corner),
                pool.submit(detector_tables, corner), pool.submit(logic_delays, corner["vdd"])]
        (table, notes), (divider_part, other), detector_part, logic_part = [run.result() for run in runs]
    notes.append(f"divider delay at {corner['temp']:g} and {other:g} C, drift a straight line between them")
    notes.append("detector balance, window and latency from one detector bench run with graded cycles")
    notes.append("fine word and dither arrival at the units from the fb edge at the detector's pin that the "
                 "same 500 MHz edge makes, mean of both directions, from one arrival bench run")
    fit = {
        "corner": corner["name"], "vdd": corner["vdd"], "temp_c": corner["temp"],
        "reference_hz": REFERENCE_HZ, "division": DIVISION,
        "dco": table, "divider": divider_part, "detector": detector_part, "logic": logic_part,
        "noise": {}, "notes": notes,
    }
    estimate = None
    if with_noise:
        fit["noise"], estimate = noise_values(fit)
        check(fit)
    return fit, estimate


def write(fit, path):
    check(fit)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(fit, indent=1) + "\n")
    return path

