# ==============================================================================
# arrival.py  Fine word and dither arrival at the varactor units
# ==============================================================================

import sys

import numpy as np

from jasil_bench import measure, spice
from jasil_bench.bbpd import kit_cells

CLOCK_PERIOD = 0.5e-9
CLOCK_DELAY = 0.2e-9
SOURCE_EDGE = 30e-12
FB_PERIOD = 4e-9
DITHER_PERIOD = 2e-9
RESET_RELEASE = 0.6e-9
LOAD_HIGH = 4e-9
STEP = "2p"
MAX_STEP = "10p"
BENCH_CELLS = ("sg13g2_inv_4", "sg13g2_buf_1")

LOGIC_RESISTANCE = "2k"
LOGIC_ROUTE = "5f"
FINE_EDGE = 40e-12

# A run of the divided clocks alone gives the phase of fb at the corner, and
# the word moves at the two rising fb edges from FIRST_CYCLE on. The load
# pulse follows the first clk500 rise, so the fraction is taken at the next.
START_STOP = 6e-9
START_TOLERANCE = 0.1e-9
FIRST_CYCLE = 1
LOAD_AFTER_CLOCK = 0.5e-9
SETTLE_AFTER = 1.2e-9

# Bits and their roles. Every moving bit rises in the first cycle and falls in
# the second, so each figure has both directions.
DELAY_BITS = (0, 1, 2, 3)
DELAY_LAUNCH = 1.0e-9
SETUP_BITS = tuple(range(4, 28))
SETUP_OFFSETS = np.linspace(1.55e-9, 2.47e-9, len(SETUP_BITS))
HOLD_BITS = tuple(range(28, 52))
HOLD_OFFSETS = np.linspace(-0.46e-9, 0.46e-9, len(HOLD_BITS))
STATIC_BITS = tuple(range(52, 64))

# The static bits hold a count: bit 52 high and the rest low, fine63 among them, so
# unit 53 follows the dither (its AOI sees held52 high and held53 low) and the units
# above it stay on. Unit 0's driver is NOR2(held0, d), so it follows the dither
# whenever bit 0 is low; the fine arrival is read on the delay bits above it.
DITHERED_UNIT = 53
FINE_UNITS = tuple(bit for bit in DELAY_BITS if bit > 0)

# A change is taken at the falling edge while the unit still moves within this
# time of the arrival that the edge alone gives.
PUSH_OUT = 10e-12

# A change that the closing gate cuts in half leaves the held node between the
# rails, so a held node that strays this far counts as passed.
HELD_LIMIT = 0.1
HELD_LEAD = 20e-12

FIT_KEYS = ("fine_delay_s", "dither_delay_s", "fine_rise_delay_s", "fine_fall_delay_s",
            "dither_rise_delay_s", "dither_fall_delay_s")


# ------------------------------------------------------------------------------
# Edge arithmetic
# ------------------------------------------------------------------------------

def latest_before(edges, times):
    """For each time, the latest edge strictly before it."""
    edges = np.asarray(edges, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if edges.size == 0:
        raise measure.MeasureError("no reference edges")
    if np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("reference edges are not strictly increasing")
    index = np.searchsorted(edges, times, side="left") - 1
    if np.any(index < 0):
        raise measure.MeasureError("a crossing comes before every reference edge")
    return edges[index]


def first_after(edges, times):
    """For each time, the first edge strictly after it."""
    edges = np.asarray(edges, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    index = np.searchsorted(edges, times, side="right")
    if edges.size == 0 or np.any(index >= edges.size):
        raise measure.MeasureError("a time has no reference edge after it")
    return edges[index]


def path_delays(clock_rises, unit_crossings, period):
    """Delay of each unit crossing from the clock rise that caused it, the latest rise before
    it. A path slower than a clock period cannot be traced that way and fails."""
    unit_crossings = np.asarray(unit_crossings, dtype=float)
    if unit_crossings.size == 0:
        raise measure.MeasureError("the unit never crossed mid-supply")
    delays = unit_crossings - latest_before(clock_rises, unit_crossings)
    if np.any(delays >= period):
        raise measure.MeasureError("a unit crossing lies a whole clock period after its edge")
    return delays


def divided_lag(clock_rises, fb_edges, causes):
    """Time from each causing clock rise to the first fb crossing after it. fb toggles at every
    clock rise, so that crossing is the one the same edge made."""
    causes = np.asarray(causes, dtype=float)
    following = first_after(fb_edges, causes)
    lag = following - causes
    if np.any(lag >= np.min(np.diff(clock_rises))):
        raise measure.MeasureError("fb did not move at a clock rise that moved a unit")
    return lag


def mean_of(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasureError(f"no {what}")
    return float(np.mean(values))


# ------------------------------------------------------------------------------
# Arrival figures
# ------------------------------------------------------------------------------

def unit_arrivals(t, clk500, fb, unit, vdd, must_follow=None):
    """Delay from the rising clk500 edge to the unit's control node, each direction, and the
    delay from the fb crossing that the same edge made.

    must_follow is "fall" when every crossing must follow a falling fb edge (a fine unit), or
    None when any edge may move the unit (the dither). Returns a dict with rise_s and fall_s
    from clk500 and from fb, named by the control node's direction.
    """
    level = vdd / 2
    clock = measure.crossings(t, clk500, level, "rise")
    fb_rises = measure.crossings(t, fb, level, "rise")
    fb_falls = measure.crossings(t, fb, level, "fall")
    fb_both = np.sort(np.concatenate((fb_rises, fb_falls)))
    result = {}
    for direction in ("rise", "fall"):
        moves = measure.crossings(t, unit, level, direction)
        delays = path_delays(clock, moves, DITHER_PERIOD)
        causes = moves - delays
        lag = divided_lag(clock, fb_both, causes)
        if must_follow is not None:
            wanted = fb_falls if must_follow == "fall" else fb_rises
            made = causes + lag
            if not np.all(np.isin(np.round(made, 15), np.round(wanted, 15))):
                raise measure.MeasureError(f"a unit moved after a clk500 edge that did not make fb {must_follow}")
        result[f"{direction}_s"] = mean_of(delays, f"{direction} crossings")
        result[f"{direction}_fb_s"] = mean_of(delays - lag, f"{direction} crossings")
    return result


def fit_values(fine, dither):
    """The logic group of the fit from the fb-referenced arrivals of both paths."""
    values = {
        "fine_rise_delay_s": fine["rise_fb_s"], "fine_fall_delay_s": fine["fall_fb_s"],
        "dither_rise_delay_s": dither["rise_fb_s"], "dither_fall_delay_s": dither["fall_fb_s"],
    }
    values["fine_delay_s"] = 0.5 * (values["fine_rise_delay_s"] + values["fine_fall_delay_s"])
    values["dither_delay_s"] = 0.5 * (values["dither_rise_delay_s"] + values["dither_fall_delay_s"])
    for key, value in values.items():
        if not (np.isfinite(value) and 0 < value < DITHER_PERIOD):
            raise measure.MeasureError(f"{key} of {value:.4g} s is not positive and under a 500 MHz period")
    return {key: float(values[key]) for key in FIT_KEYS}


def skew(fine, dither):
    """Fine less dither arrival from clk500, the larger in size of the two directions, sign kept."""
    values = np.array([fine["rise_s"] - dither["rise_s"], fine["fall_s"] - dither["fall_s"]])
    if not np.all(np.isfinite(values)):
        raise measure.MeasureError("an arrival is not finite")
    return float(values[np.argmax(np.abs(values))])


# ------------------------------------------------------------------------------
# Timing window
# ------------------------------------------------------------------------------

def change_times(t, wave, vdd, expected):
    """Mid-supply crossings of a fine input, which must number exactly expected."""
    found = measure.crossings(t, wave, vdd / 2, "both")
    if found.size != expected:
        raise measure.MeasureError(f"fine input crossed {found.size} times, {expected} expected")
    return found


def unit_move(t, wave, vdd, after):
    """First mid-supply crossing of a control node after a time."""
    found = measure.crossings(t, wave, vdd / 2, "both")
    found = found[found > after]
    if found.size == 0:
        raise measure.MeasureError("a control node did not move after its input changed")
    return float(found[0])


def setup_limit(offsets, pushes, tolerance=PUSH_OUT):
    """Latest offset of the input change after a rising fb edge at which the unit still moves
    within tolerance of its clocked arrival, with every earlier offset inside it too."""
    offsets = np.asarray(offsets, dtype=float)
    pushes = np.asarray(pushes, dtype=float)
    if offsets.size == 0 or offsets.shape != pushes.shape:
        raise measure.MeasureError("one push-out is needed for each offset")
    order = np.argsort(offsets)
    offsets, pushes = offsets[order], pushes[order]
    late = pushes > tolerance
    if late[0]:
        raise measure.MeasureError("the earliest change is already pushed out; the grid starts too late")
    if not late.any():
        raise measure.MeasureError("no change was pushed out; the grid ends too early")
    return float(offsets[np.argmax(late) - 1])


def hold_limit(offsets, early, tolerance=0.0):
    """Earliest offset of the input change from a rising fb edge after which the unit no longer
    moves before the next falling edge, for that offset and every later one."""
    offsets = np.asarray(offsets, dtype=float)
    early = np.asarray(early, dtype=bool)
    if offsets.size == 0 or offsets.shape != early.shape:
        raise measure.MeasureError("one result is needed for each offset")
    order = np.argsort(offsets)
    offsets, early = offsets[order], early[order]
    if not early[0]:
        raise measure.MeasureError("the earliest change was not passed; the grid starts too late")
    if early[-1]:
        raise measure.MeasureError("the latest change was passed; the grid ends too early")
    last = np.nonzero(early)[0][-1]
    return float(offsets[last + 1])


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def level_pwl(changes, initial, edge=FINE_EDGE):
    """PWL text in units of vdd for a level that takes new values at the given times."""
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(changes):
        if time - edge / 2 <= points[-1][0]:
            raise measure.MeasureError("level changes are closer than one source edge")
        points += [(time - edge / 2, level), (time + edge / 2, value)]
        level = value
    return " ".join(f"{time * 1e12:.4f}p {{{value}*vdd}}" for time, value in points)


def nominal_rises(first_rise):
    return first_rise + FB_PERIOD * np.arange(FIRST_CYCLE, FIRST_CYCLE + 2)


def fine_changes(first_rise):
    """Per bit, the times at which its input rises and then falls, or () for a static bit.

    first_rise is the first rising fb edge at the pins. The bits are set against those edges as
    the chain starts up at the corner, and the measurement takes the real ones from the run.
    """
    rises = nominal_rises(first_rise)
    changes = {}
    for bit in DELAY_BITS:
        changes[bit] = tuple(rise + DELAY_LAUNCH for rise in rises)
    for bit, offset in zip(SETUP_BITS, SETUP_OFFSETS):
        changes[bit] = tuple(rise + offset for rise in rises)
    for bit, offset in zip(HOLD_BITS, HOLD_OFFSETS):
        changes[bit] = tuple(rise + offset for rise in rises)
    for bit in STATIC_BITS:
        changes[bit] = ()
    return changes


def static_level(bit):
    return int(bit < DITHERED_UNIT)


def driver_lines(changes):
    lines = []
    for bit in range(64):
        times = changes[bit]
        if times:
            text = level_pwl([(times[0], 1), (times[1], 0)], 0)
        else:
            level = static_level(bit)
            text = f"0 {{{level}*vdd}} 1n {{{level}*vdd}}"
        lines.append(f"vfine{bit:<3d} fsrc{bit:<3d} 0 PWL({text})")
        lines.append(f"rfine{bit:<3d} fsrc{bit:<3d} fine{bit} {LOGIC_RESISTANCE}")
        lines.append(f"cfine{bit:<3d} fine{bit:<4d} 0 {LOGIC_ROUTE}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Run and figures
# ------------------------------------------------------------------------------

VECTORS = (["v(clk500)", "v(fb)", "v(fb_b)", "v(dither)", "v(xfine.d)"]
           + [f"v(fine{bit})" for bit in range(64)] + [f"v(xfine.ctl{bit})" for bit in range(64)]
           + [f"v(xfine.held{bit})" for bit in HOLD_BITS])


def start(name, vdd):
    """First clk500 and fb rises of the divided clocks alone."""
    wave = f"{name}.txt"
    body = spice.body(
        "arrival_start.sp", clock_delay=f"{CLOCK_DELAY * 1e12:.1f}p", edge=f"{SOURCE_EDGE * 1e12:.0f}p",
        clock_low=f"{(CLOCK_PERIOD / 2 - SOURCE_EDGE) * 1e12:.0f}p",
        clock_period=f"{CLOCK_PERIOD * 1e12:.0f}p", step=STEP, max_step=MAX_STEP,
        stop=f"{START_STOP * 1e9:.3f}n", wave=wave)
    cells = kit_cells(BENCH_CELLS, spice.netlist_path().read_text(), spice.header_text())
    folder = spice.run(spice.deck("JASIL divided clocks for the arrival bench", cells + body), name)
    data = measure.read_wrdata(folder / wave, ["time", "v(clk500)", "v(fb)"])
    clock = measure.crossings(data["time"], data["v(clk500)"], vdd / 2, "rise")
    rises = measure.crossings(data["time"], data["v(fb)"], vdd / 2, "rise")
    if clock.size == 0 or rises.size == 0:
        raise measure.MeasureError("the divided clocks did not start")
    return float(clock[0]), float(rises[0])


def simulate(name, vdd):
    first_clock, first_rise = start(f"{name}_start", vdd)
    changes = fine_changes(first_rise)
    load_rise = first_clock + LOAD_AFTER_CLOCK
    stop = nominal_rises(first_rise)[-1] + FB_PERIOD / 2 + SETTLE_AFTER
    wave = f"{name}.txt"
    body = spice.body(
        "arrival.sp", clock_delay=f"{CLOCK_DELAY * 1e12:.1f}p", edge=f"{SOURCE_EDGE * 1e12:.0f}p",
        clock_low=f"{(CLOCK_PERIOD / 2 - SOURCE_EDGE) * 1e12:.0f}p",
        clock_period=f"{CLOCK_PERIOD * 1e12:.0f}p",
        reset_pwl=level_pwl([(RESET_RELEASE, 1)], 0, 30e-12),
        load_pwl=level_pwl([(load_rise, 1), (load_rise + LOAD_HIGH, 0)], 0, 30e-12),
        fine_drivers=driver_lines(changes), step=STEP, max_step=MAX_STEP,
        stop=f"{stop * 1e9:.3f}n", wave=wave, vectors=" ".join(VECTORS))
    cells = kit_cells(BENCH_CELLS, spice.netlist_path().read_text(), spice.header_text())
    folder = spice.run(spice.deck("JASIL fine word and dither arrival", cells + body), name)
    data = measure.read_wrdata(folder / wave, ["time"] + VECTORS)
    checked_start(data, vdd, first_rise)
    return data, changes


def arrivals(wave, vdd):
    t = wave["time"]
    fine = [unit_arrivals(t, wave["v(clk500)"], wave["v(fb)"], wave[f"v(xfine.ctl{bit})"], vdd, "fall")
            for bit in FINE_UNITS]
    fine = {key: float(np.mean([entry[key] for entry in fine])) for key in fine[0]}
    dither = unit_arrivals(t, wave["v(clk500)"], wave["v(fb)"], wave[f"v(xfine.ctl{DITHERED_UNIT})"], vdd)
    return fine, dither


def dither_pin(wave, vdd):
    """clk500 to sdm1's dither output, named by the output's own direction, for matching the
    array's share of the dither path against another modulator."""
    t = wave["time"]
    result = unit_arrivals(t, wave["v(clk500)"], wave["v(fb)"], wave["v(dither)"], vdd)
    return result["rise_s"], result["fall_s"]


def window(wave, vdd, fine):
    """Setup and hold of the retiming against the fb edges of the run, worse of both directions,
    and the largest excursion of a held node while its input differs."""
    t = wave["time"]
    level = vdd / 2
    rises = measure.crossings(t, wave["v(fb)"], level, "rise")
    falls = measure.crossings(t, wave["v(fb)"], level, "fall")
    clocked = {"rise": fine["rise_s"], "fall": fine["fall_s"]}

    setup = {"rise": ([], []), "fall": ([], [])}
    for bit in SETUP_BITS:
        for change in change_times(t, wave[f"v(fine{bit})"], vdd, 2):
            rise = latest_before(rises, change)[0]
            fall = first_after(falls, rise)[0]
            moved = unit_move(t, wave[f"v(xfine.ctl{bit})"], vdd, change)
            direction = "fall" if np.interp(moved + 50e-12, t, wave[f"v(xfine.ctl{bit})"]) < level else "rise"
            cause = latest_before(measure.crossings(t, wave["v(clk500)"], level, "rise"), fall + 1e-12)[0]
            setup[direction][0].append(change - rise)
            setup[direction][1].append(moved - cause - clocked[direction])
    setup_s = min(setup_limit(*setup[direction]) for direction in setup)

    hold = {"rise": ([], []), "fall": ([], [])}
    swings = []
    for bit in HOLD_BITS:
        held = wave[f"v(xfine.held{bit})"]
        for change in change_times(t, wave[f"v(fine{bit})"], vdd, 2):
            nearest = rises[np.argmin(np.abs(rises - change))]
            fall = first_after(falls, nearest)[0]
            moved = unit_move(t, wave[f"v(xfine.ctl{bit})"], vdd, change)
            direction = "fall" if np.interp(moved + 50e-12, t, wave[f"v(xfine.ctl{bit})"]) < level else "rise"
            swing = held_swing(t, held, change, fall)
            hold[direction][0].append(change - nearest)
            hold[direction][1].append(moved < fall or swing > HELD_LIMIT * vdd)
            swings.append((change - nearest, swing))
    hold_s = max(hold_limit(*hold[direction]) for direction in hold)
    droop = max(swing for offset, swing in swings if offset >= hold_s)
    later = falls[falls > rises[0]]
    high = float(np.median(later - latest_before(rises, later)))
    return setup_s, hold_s, high, droop


def held_swing(t, held, change, fall, lead=HELD_LEAD):
    """Largest excursion of a held node between an input change and the next falling fb edge,
    from its level just ahead of the change."""
    inside = (t > change) & (t < fall)
    if not inside.any():
        raise measure.MeasureError("no sample between an input change and the next falling edge")
    before = np.interp(change - lead, t, held)
    return float(np.max(np.abs(held[inside] - before)))


def static_moves(wave, vdd):
    """Control nodes of the static bits that crossed mid-supply after the first fb rise."""
    t = wave["time"]
    start = measure.crossings(t, wave["v(fb)"], vdd / 2, "rise")[0]
    moved = 0
    for bit in (bit for bit in STATIC_BITS if bit != DITHERED_UNIT):
        found = measure.crossings(t, wave[f"v(xfine.ctl{bit})"], vdd / 2, "both")
        moved += int(np.count_nonzero(found > start))
    return moved


def checked_start(wave, vdd, first_rise):
    """The run's first fb rise must lie where the divided clocks alone put it."""
    rises = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2, "rise")
    if rises.size < FIRST_CYCLE + 2 or abs(rises[0] - first_rise) > START_TOLERANCE:
        raise measure.MeasureError(f"first fb rise at {rises[0] if rises.size else float('nan'):.4g} s, "
                                   f"{first_rise:.4g} s expected")


def delays(vdd=None, name="fit_arrival"):
    """The fit's logic group at the corner of the SIGNOFF_* environment: fine and dither
    arrival at the units from the fb edge at the detector's pin that the same clk500 edge
    makes, each the mean of both directions, with the four directions for the record."""
    vdd = spice.corner()["vdd"] if vdd is None else vdd
    wave, _ = simulate(name, vdd)
    fine, dither = arrivals(wave, vdd)
    return fit_values(fine, dither)


# ------------------------------------------------------------------------------
# Logic paths into sdm1
# ------------------------------------------------------------------------------
# A second deck drives sdm1's logic inputs against one loading edge every two
# clk500 periods, each edge trying one lead of one input. The loading edge is
# the clk500 rise that makes a rising fb edge, as midway between loop edges.

PATH_PERIOD = 4e-9
PATH_FIRST = 3
PATH_STOP_AFTER = 2.0e-9
PATH_EDGE = 30e-12
WORDS = (0xA5, 0x5A)
FULL_WORD = 0xFF
SET_WORD = 0x3C

# Leads before the loading edge at the pins, in ns
# sdm1's flops are reset at their output stage, so a release late in the
# clock's high phase still shows the word sampled at the edge. The reset grid
# runs that far.
LOAD_LEADS = (1.2, 0.9, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0, -0.2, -0.4)
FRAC_LEADS = (0.6, 0.4, 0.25, 0.15, 0.05, -0.05, -0.15, -0.3)
RESET_LEADS = (0.9, 0.5, 0.2, -0.1, -0.3, -0.5, -0.65, -0.8, -0.95, -1.1, -1.3)

# Timing of the inputs that a sweep leaves alone
LOAD_LEAD = 1.0e-9
LOAD_AFTER = 1.0e-9
FRAC_LEAD = 1.5e-9
RESET_LOW = 2.0e-9
RESET_FIRST = 2.5e-9
WORD_CHECK = 1.8e-9
WORD_BEFORE = 0.1e-9
EDGE_MATCH = 0.3e-9

PATH_VECTORS = (["v(clk500)", "v(fb)", "v(load)", "v(sdm_rst_b)"]
                + [f"v(frac{bit})" for bit in range(8)] + [f"v(xmod.b{bit})" for bit in range(8)])


def path_events():
    """Kind, nominal lead in seconds and word of each loading edge, in run order. Every frac
    lead is tried in both directions, and the reset sweep loads the full word.

    A sweep that ends in misses can leave the register holding the next sweep's first word,
    so a load in plain timing (kind set) puts a third word in between."""
    events = []
    for kind, leads, tries in (("load", LOAD_LEADS, 1), ("frac", FRAC_LEADS, 2)):
        events.append(("set", 0.0, SET_WORD))
        for lead in leads:
            events += [(kind, lead * 1e-9, WORDS[(len(events) + index) % 2]) for index in range(tries)]
    events += [("reset", lead * 1e-9, FULL_WORD) for lead in RESET_LEADS]
    return events


def loading_edges(first_clock, first_rise, count):
    """Nominal loading edges: the clk500 rise that makes the first fb rise, then every two
    clk500 periods from PATH_FIRST fb periods on."""
    made = first_clock + DITHER_PERIOD * np.floor((first_rise - first_clock) / DITHER_PERIOD)
    if not 0 < first_rise - made < DITHER_PERIOD:
        raise measure.MeasureError("the first fb rise does not follow a clk500 rise")
    return made + PATH_PERIOD * (PATH_FIRST + np.arange(count))


def path_changes(events, edges):
    """Change times of each logic input: load and sdm_rst_b as (time, level) lists, and each
    frac bit likewise, from the event plan and the nominal edges."""
    load, reset = [], [(edges[0] - RESET_FIRST, 1)]
    frac = {bit: [] for bit in range(8)}
    word = 0
    for (kind, lead, target), edge in zip(events, edges):
        load_lead = lead if kind == "load" else LOAD_LEAD
        load += [(edge - load_lead, 1), (edge + LOAD_AFTER, 0)]
        frac_at = edge - (lead if kind == "frac" else FRAC_LEAD)
        for bit in range(8):
            if (target ^ word) >> bit & 1:
                frac[bit].append((frac_at, target >> bit & 1))
        word = target
        if kind == "reset":
            reset += [(edge - RESET_LOW, 0), (edge - lead, 1)]
    return load, reset, frac


def path_drivers(load, reset, frac):
    lines = []
    for name, changes in [("load", load), ("sdm_rst_b", reset)] + [(f"frac{bit}", frac[bit]) for bit in range(8)]:
        lines.append(f"v{name:<10s} {name}_src 0  PWL({level_pwl(changes, 0, PATH_EDGE)})")
        lines.append(f"x{name:<10s} {name} {name}_src vaux 0  sg13g2_buf_1")
        lines.append(f"cw_{name:<9s} {name} 0  8f  $ wire estimate, as in jasil_analog")
    return "\n".join(lines)


def register_word(t, bits, at, vdd):
    """Word held by sdm1's input register at a time, bit 0 first in bits."""
    if len(bits) != 8:
        raise measure.MeasureError(f"{len(bits)} register bits, 8 expected")
    word = 0
    for bit, wave in enumerate(bits):
        level = float(np.interp(at, t, wave))
        if not np.isfinite(level):
            raise measure.MeasureError(f"register bit {bit} is not finite")
        word |= int(level > vdd / 2) << bit
    return word


def word_taken(before, after, word):
    """A load counts only when the register moves to the word at the edge, so a register that
    kept the word from an earlier load, or took it an edge early, does not pass."""
    return before != word and after == word


def latest_lead(leads, passed):
    """Smallest lead before the loading edge taken with every larger lead, from groups of
    tries. A group passes only when all its tries pass, and it counts at its largest lead."""
    groups = {}
    for lead, ok in zip(leads, passed):
        if not np.isfinite(lead):
            raise measure.MeasureError("a lead is not finite")
        key = round(float(lead) * 1e11)
        groups.setdefault(key, []).append((float(lead), bool(ok)))
    if not groups:
        raise measure.MeasureError("no tries")
    order = sorted(groups.values(), key=lambda group: -max(lead for lead, _ in group))
    results = [(max(lead for lead, _ in group), all(ok for _, ok in group)) for group in order]
    if not results[0][1]:
        raise measure.MeasureError("the largest lead already fails; the grid starts too late")
    failed = [index for index, (_, ok) in enumerate(results) if not ok]
    if not failed:
        raise measure.MeasureError("every lead passed; the grid ends too early")
    return results[failed[0] - 1][0]


def launch_intervals(t, clk500, fb, edges, vdd):
    """The run's loading edges, and from each the time back to the falling fb edge that launches
    load and to the rising fb edge before it, which launches frac and sdm_rst_b."""
    level = vdd / 2
    clock = measure.crossings(t, clk500, level, "rise")
    rises = measure.crossings(t, fb, level, "rise")
    falls = measure.crossings(t, fb, level, "fall")
    if clock.size == 0:
        raise measure.MeasureError("clk500 never rose")
    actual = clock[np.argmin(np.abs(clock[:, None] - np.asarray(edges)[None, :]), axis=0)]
    if np.any(np.abs(actual - edges) > EDGE_MATCH):
        raise measure.MeasureError("a loading edge lies away from the clk500 rise it was set on")
    fall = latest_before(falls, actual)
    rise = latest_before(rises, fall)
    made = first_after(rises, actual)
    if np.any(made - actual >= DITHER_PERIOD / 2):
        raise measure.MeasureError("a loading edge does not make a rising fb edge")
    return actual, actual - fall, actual - rise


def path_leads(t, wave, events, edges, vdd):
    """Measured lead of the swept input at each loading edge, and whether the register moved
    to the event's word at that edge."""
    level = vdd / 2
    load_rises = measure.crossings(t, wave["v(load)"], level, "rise")
    reset_rises = measure.crossings(t, wave["v(sdm_rst_b)"], level, "rise")
    frac_moves = np.sort(np.concatenate([measure.crossings(t, wave[f"v(frac{bit})"], level, "both")
                                         for bit in range(8)]))
    bits = [wave[f"v(xmod.b{bit})"] for bit in range(8)]
    leads, passed = [], []
    for (kind, nominal, word), edge in zip(events, edges):
        if kind == "set":
            leads.append(float("nan"))
            passed.append(register_word(t, bits, edge + WORD_CHECK, vdd) == word)
            continue
        moves = {"load": load_rises, "reset": reset_rises, "frac": frac_moves}[kind]
        near = moves[np.abs(moves - (edge - nominal)) < EDGE_MATCH]
        if near.size == 0:
            raise measure.MeasureError(f"no {kind} change near its loading edge")
        leads.append(edge - float(np.max(near)))
        passed.append(word_taken(register_word(t, bits, edge - WORD_BEFORE, vdd),
                                 register_word(t, bits, edge + WORD_CHECK, vdd), word))
    return np.array(leads), np.array(passed)


def check_sets(events, passed):
    """Every load between sweeps must have taken its word."""
    for (kind, _, word), ok in zip(events, passed):
        if kind == "set" and not ok:
            raise measure.MeasureError(f"the load of {word:#04x} between sweeps was missed")


def path_limits(events, leads, passed):
    """Latest lead that still loads the whole word, for each swept input."""
    limits = {}
    for kind in ("load", "frac", "reset"):
        groups = {}
        for index, (event_kind, nominal, _) in enumerate(events):
            if event_kind == kind:
                groups.setdefault(nominal, []).append(index)
        group_leads = [max(leads[index] for index in members) for members in groups.values()]
        group_passed = [all(passed[index] for index in members) for members in groups.values()]
        limits[kind] = latest_lead(group_leads, group_passed)
    return limits


def budgets(limits, to_fall, to_rise, setup_s, hold_s):
    """Time from each path's launching edge to the latest change that is still taken, less the
    time after it that the change must wait, in seconds."""
    return {
        "fine": setup_s - max(hold_s, 0.0),
        "frac": to_rise - limits["frac"],
        "load": to_fall - limits["load"],
        "reset": to_rise - limits["reset"],
    }


def simulate_paths(name, vdd):
    first_clock, first_rise = start(f"{name}_start", vdd)
    events = path_events()
    edges = loading_edges(first_clock, first_rise, len(events))
    load, reset, frac = path_changes(events, edges)
    wave = f"{name}.txt"
    body = spice.body(
        "arrival_paths.sp", clock_delay=f"{CLOCK_DELAY * 1e12:.1f}p", edge=f"{SOURCE_EDGE * 1e12:.0f}p",
        clock_low=f"{(CLOCK_PERIOD / 2 - SOURCE_EDGE) * 1e12:.0f}p",
        clock_period=f"{CLOCK_PERIOD * 1e12:.0f}p", logic_drivers=path_drivers(load, reset, frac),
        step=STEP, max_step=MAX_STEP, stop=f"{(edges[-1] + PATH_STOP_AFTER) * 1e9:.3f}n", wave=wave,
        vectors=" ".join(PATH_VECTORS))
    cells = kit_cells(BENCH_CELLS, spice.netlist_path().read_text(), spice.header_text())
    folder = spice.run(spice.deck("JASIL logic inputs of the modulator", cells + body), name)
    data = measure.read_wrdata(folder / wave, ["time"] + PATH_VECTORS)
    return data, events, edges


def paths(vdd):
    """Leads of each swept input and the times from the fb edges that launch them to the
    loading edge, the medians over the run."""
    data, events, edges = simulate_paths("arrival_paths", vdd)
    t = data["time"]
    actual, to_fall, to_rise = launch_intervals(t, data["v(clk500)"], data["v(fb)"], edges, vdd)
    leads, passed = path_leads(t, data, events, actual, vdd)
    for (kind, _, word), lead, ok in zip(events, leads, passed):
        print(f"path {kind} lead {lead * 1e12:.0f} ps word {word:#04x} {'taken' if ok else 'missed'}",
              file=sys.stderr)
    check_sets(events, passed)
    return path_limits(events, leads, passed), float(np.median(to_fall)), float(np.median(to_rise))


def run():
    vdd = spice.corner()["vdd"]
    wave, _ = simulate("arrival", vdd)
    fine, dither = arrivals(wave, vdd)
    values = fit_values(fine, dither)
    setup_s, hold_s, high, droop = window(wave, vdd, fine)

    spice.emit("fine_rise_ps", fine["rise_s"] * 1e12)
    spice.emit("fine_fall_ps", fine["fall_s"] * 1e12)
    spice.emit("dither_rise_ps", dither["rise_s"] * 1e12)
    spice.emit("dither_fall_ps", dither["fall_s"] * 1e12)
    spice.emit("skew_ps", skew(fine, dither) * 1e12)
    pin_rise, pin_fall = dither_pin(wave, vdd)
    spice.emit("dither_pin_rise_ps", pin_rise * 1e12)
    spice.emit("dither_pin_fall_ps", pin_fall * 1e12)
    spice.emit("fine_fb_ps", values["fine_delay_s"] * 1e12)
    spice.emit("dither_fb_ps", values["dither_delay_s"] * 1e12)
    spice.emit("setup_after_rise_ns", setup_s * 1e9)
    spice.emit("hold_after_rise_ns", hold_s * 1e9)
    spice.emit("hold_after_fall_ns", (hold_s + FB_PERIOD - high) * 1e9)
    spice.emit("held_droop_mv", droop * 1e3)
    spice.emit("static_moves", static_moves(wave, vdd))

    # Logic paths into sdm1
    limits, to_fall, to_rise = paths(vdd)
    budget = budgets(limits, to_fall, to_rise, setup_s, hold_s)
    spice.emit("load_launch_ns", to_fall * 1e9)
    spice.emit("frac_launch_ns", to_rise * 1e9)
    spice.emit("load_lead_ns", limits["load"] * 1e9)
    spice.emit("frac_lead_ns", limits["frac"] * 1e9)
    spice.emit("sdm_rst_b_lead_ns", limits["reset"] * 1e9)
    spice.emit("fine_budget_ns", budget["fine"] * 1e9)
    spice.emit("frac_budget_ns", budget["frac"] * 1e9)
    spice.emit("load_budget_ns", budget["load"] * 1e9)
    spice.emit("sdm_rst_b_budget_ns", budget["reset"] * 1e9)


if __name__ == "__main__":
    spice.main(run)
