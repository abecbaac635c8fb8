# ==============================================================================
# units.py  Large-signal fine unit steps in the running DCO
# ==============================================================================

import math
import numbers

import numpy as np

from jasil_bench import dco, measure, spice

BAND = dco.MID_BAND
PAIRS = (4, 20, 36, 52)
DITHER_PAIR = 36
DITHER_COUNT = DITHER_PAIR + 1
NOMINAL_HZ = dco.NOMINAL_HZ
STEPS_PER_CYCLE = dco.STEPS_PER_CYCLE
KICK_A = dco.KICK_A

# Reads of a pair k, k + 1 as counts above k, then of the dither as its level
PAIR_OFFSETS = (0, 1, 2, 0, 1)
DITHER_LEVELS = (0, 1, 0, 1)

# Timing of every run. Each read is the window WINDOW_S long that starts
# SETTLE_S after its change reaches the tank, late enough that the gate bias of
# the core has taken up most of the step.
START_S = 1.4e-9
DWELL_S = 0.62e-9
DITHER_DWELL_S = 1.0e-9
SETTLE_S = 0.26e-9
WINDOW_S = 0.36e-9
TAIL_S = 0.2e-9
EDGE_S = 20e-12
MIN_CROSSINGS = 5

# Weights of the reads of a pair and of the dither, each blind to a drift up
# to the square of time
LOWER_WEIGHTS = np.array([-1.0, 2.0, 0.0, -2.0, 1.0]) / 3
UPPER_WEIGHTS = np.array([2.0, -6.0, 6.0, -2.0, 0.0]) / 6
DITHER_WEIGHTS = np.array([-1.0, 3.0, -3.0, 1.0]) / 4


# ------------------------------------------------------------------------------
# Crossings and frequency
# ------------------------------------------------------------------------------

def crossings_cubic(t, v):
    """Times at which v crosses zero in either direction, each from the cubic
    through the two samples either side of it, with the direction (+1 or -1).

    A straight line between samples misplaces a crossing of an 8 GHz tank wave at
    50 points a cycle by up to about 1e-4 of a period, which is as large as the
    frequency steps measured here over a few cycles.
    """
    t, v = measure._check_wave(t, v)
    if np.any(np.diff(t) <= 0):
        raise measure.MeasureError("time must increase strictly")
    above = v > 0
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[(index >= 1) & (index + 2 < t.size)]
    direction = np.where(above[index + 1], 1, -1)
    if index.size == 0:
        return np.zeros(0), np.zeros(0, dtype=int)

    # Lagrange cubic on the four samples about each crossing
    nodes = np.stack([t[index + offset] for offset in (-1, 0, 1, 2)])
    values = np.stack([v[index + offset] for offset in (-1, 0, 1, 2)])

    def cubic(x):
        total = np.zeros_like(x)
        slope = np.zeros_like(x)
        for i in range(4):
            weight = np.ones_like(x)
            derivative = np.zeros_like(x)
            for j in range(4):
                if j == i:
                    continue
                scale = nodes[i] - nodes[j]
                derivative = derivative * (x - nodes[j]) / scale + weight / scale
                weight = weight * (x - nodes[j]) / scale
            total += values[i] * weight
            slope += values[i] * derivative
        return total, slope

    low, high = nodes[1].copy(), nodes[2].copy()
    x = low - values[1] * (high - low) / (values[2] - values[1])
    for _ in range(8):
        value, slope = cubic(x)
        below = np.sign(value) == np.sign(values[1])
        low = np.where(below, x, low)
        high = np.where(below, high, x)
        newton = x - value / np.where(slope != 0, slope, np.inf)
        inside = (newton >= low) & (newton <= high)
        x = np.where(inside, newton, 0.5 * (low + high))
    return x, direction


def trapezoid_time(t, times, omega):
    """Times mapped onto the clock of a tank at omega integrated by the trapezoidal
    rule, in which each step h lasts (2 / omega) atan(omega h / 2)."""
    steps = np.diff(t)
    if np.any(omega * steps >= math.pi):
        raise measure.MeasureError("time step is too long for the frequency")
    warped = np.concatenate([[0.0], np.cumsum(2.0 / omega * np.arctan(0.5 * omega * steps))])
    return np.interp(times, t, warped)


def window_frequency(t, difference, start, stop):
    """Tank frequency over [start, stop] from every zero crossing of the differential
    voltage, as the slope of a least-squares line through the crossing times with
    one offset for rising and one for falling crossings.

    The crossings are first placed on the trapezoidal rule's own clock, so the
    figure is the frequency of the circuit and not of its integration, on any mix
    of step lengths.
    """
    t, difference = measure._check_wave(t, difference)
    if not (t[0] <= start < stop <= t[-1]):
        raise measure.MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    times, direction = crossings_cubic(t, difference)
    keep = (times >= start) & (times <= stop)
    times, direction = times[keep], direction[keep]
    if times.size < MIN_CROSSINGS:
        raise measure.MeasureError(f"{times.size} crossings from {start:.4g} to {stop:.4g} s, "
                                   f"at least {MIN_CROSSINGS} needed")
    if np.any(direction[1:] == direction[:-1]):
        raise measure.MeasureError(f"crossings from {start:.4g} s do not alternate")

    # half periods counted from the window's centre, bending with any drift
    count = np.arange(times.size, dtype=float)
    rising = (direction > 0).astype(float)
    inside = (t >= times[0] - 1e-9) & (t <= times[-1] + 1e-9)
    grid = t[inside]
    clock, centre = times, 0.5 * (start + stop)
    omega = None
    for _ in range(4):
        line = np.column_stack([count, rising, np.ones_like(count)])
        (half_period, _, offset), *_ = np.linalg.lstsq(line, clock, rcond=None)
        if half_period <= 0:
            raise measure.MeasureError("crossing times do not increase")
        if times.size > 4:
            shift = count - (centre - offset) / half_period
            bend = np.column_stack([shift, shift ** 2, rising, np.ones_like(count)])
            (half_period, *_), *_ = np.linalg.lstsq(bend, clock, rcond=None)
        omega = math.pi / half_period
        clock = trapezoid_time(grid, times, omega)
        centre = float(trapezoid_time(grid, [0.5 * (start + stop)], omega)[0])
    return omega / (2 * math.pi)


# ------------------------------------------------------------------------------
# Unit figures
# ------------------------------------------------------------------------------

def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise measure.MeasureError(f"{what} is {value!r}, not a finite number")
    return float(value)


def unit_figures(steps, dither, local, pairs):
    """Figures of the unit steps, in Hz, against the dither-driven step.

    steps maps each unit to its step, dither is the step of the dither pin and
    local the unit that the dither bridges. pairs lists the lower unit of each
    pair of neighbours. The units' spread is taken from the log ratio of
    neighbours, less its mean over the pairs, which removes the slow rise of the
    step with the count and any bias that every pair shares.
    """
    if not isinstance(steps, dict) or len(steps) < 2:
        raise measure.MeasureError("steps of two or more units expected")
    if local not in steps:
        raise measure.MeasureError(f"local unit {local} has no step")
    if len(pairs) < 2 or any(unit not in steps or unit + 1 not in steps for unit in pairs):
        raise measure.MeasureError(f"two or more whole pairs of neighbours expected, not {list(pairs)}")
    values = {unit: _finite(value, f"step of unit {unit}") for unit, value in steps.items()}
    dither = _finite(dither, "dither step")
    if dither <= 0:
        raise measure.MeasureError(f"dither step {dither:.4g} Hz is not positive")
    smallest, _ = measure.worst(list(values.values()), "min")
    ratios = {unit: value / dither for unit, value in values.items()}
    figures = {
        "ratios": ratios,
        "worst": max(ratios.values(), key=lambda ratio: abs(ratio - 1.0)),
        "smallest": smallest,
        "dither_ratio": dither / values[local],
    }
    if smallest <= 0:
        return figures | {"sigma": math.nan, "pair_worst": math.nan}

    logs = np.array([math.log(values[unit + 1] / values[unit]) for unit in pairs])
    spread = logs - logs.mean()
    figures["sigma"] = float(math.sqrt(np.sum(spread ** 2) / (2 * (logs.size - 1))))
    figures["pair_worst"] = float(math.exp(spread[np.argmax(np.abs(spread))]))
    return figures


# ------------------------------------------------------------------------------
# Arrival and reads
# ------------------------------------------------------------------------------

def period_series(t, difference):
    """Frequency over each whole period, from every crossing to the next but one,
    at the period's centre."""
    times, _ = crossings_cubic(t, difference)
    if times.size < 3:
        raise measure.MeasureError(f"{times.size} crossings, the tank does not oscillate")
    return 0.5 * (times[2:] + times[:-2]), 1.0 / (times[2:] - times[:-2])


def arrival_delay(centres, frequency, switches, dwell):
    """Median delay from each control change to the tank, taken where the
    frequency over a period passes halfway from the level before the change to the
    level late in the dwell after it."""
    centres = np.asarray(centres, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    delays = []
    for switch in switches:
        before = frequency[(centres > switch - 0.2e-9) & (centres < switch)]
        late = frequency[(centres > switch + 0.7 * dwell) & (centres < switch + dwell)]
        if before.size == 0 or late.size == 0:
            raise measure.MeasureError(f"no period either side of the change at {switch:.4g} s")
        half = 0.5 * (before.mean() + late.mean())
        after = np.nonzero(centres > switch)[0]
        passed = after[(frequency[after] - half) * np.sign(late.mean() - before.mean()) > 0]
        if late.mean() == before.mean() or passed.size == 0:
            raise measure.MeasureError(f"the change at {switch:.4g} s does not reach the tank")
        index = passed[0]
        if index == 0:
            raise measure.MeasureError(f"the change at {switch:.4g} s has no period before it")
        low, high = frequency[index - 1], frequency[index]
        crossing = centres[index - 1] + (half - low) / (high - low) * (centres[index] - centres[index - 1])
        delays.append(crossing - switch)
    delay = float(np.median(delays))
    if not 0 <= delay < dwell - SETTLE_S - WINDOW_S + TAIL_S:
        raise measure.MeasureError(f"control to tank delay {delay:.4g} s leaves no window in the dwell")
    return delay


def reads(t, difference, changes, delay):
    """Frequency over the window after each change, at the same offset from every
    change's arrival at the tank."""
    return [window_frequency(t, difference, change + delay + SETTLE_S, change + delay + SETTLE_S + WINDOW_S)
            for change in changes]


# ------------------------------------------------------------------------------
# Runs and deck text
# ------------------------------------------------------------------------------

def check_pairs(pairs, dither_pair):
    if dither_pair not in pairs:
        raise ValueError(f"dither pair {dither_pair} must be one of the pairs")
    if (len(set(pairs)) != len(pairs) or min(pairs) < 0 or max(pairs) + 2 > dco.FINE_UNITS
            or any(abs(high - low) < 3 for low in pairs for high in pairs if high != low)):
        raise ValueError(f"pairs {pairs} must be distinct, three or more apart, within the array")


def fine_changes():
    """Changes of the fine word in every run, the first read's virtual change first."""
    return [START_S + (index - 1) * DWELL_S for index in range(len(PAIR_OFFSETS))]


def dither_changes():
    """Changes of the dither pin in its run, the first read's virtual change first.
    The last fine state is held a whole dither dwell before the first."""
    first = fine_changes()[-1] + DITHER_DWELL_S
    return [first + (index - 1) * DITHER_DWELL_S for index in range(len(DITHER_LEVELS))]


def runs(pairs=PAIRS, dither_pair=DITHER_PAIR):
    """Every run of the deck as (label, counts, dither levels, stop), each from its
    own start. The dither run reads its pair first."""
    check_pairs(pairs, dither_pair)
    result = []
    for unit in sorted(pairs):
        counts = tuple(unit + offset for offset in PAIR_OFFSETS)
        if unit == dither_pair:
            result.append((f"pair{unit}", counts, DITHER_LEVELS, dither_changes()[-1] + DITHER_DWELL_S + TAIL_S))
        else:
            result.append((f"pair{unit}", counts, (0,) * len(DITHER_LEVELS), fine_changes()[-1] + DWELL_S + TAIL_S))
    return result


def run_params(counts, levels):
    params = {f"n{index}": count for index, count in enumerate(counts)}
    params.update({f"d{index}": level for index, level in enumerate(levels)})
    return params


def pwl(values, times):
    """PWL text that holds each value from its time on."""
    points = [f"0 {values[0]}"]
    for previous, value, time in zip(values[:-1], values[1:], times):
        points.append(f"{time:.6g} {previous}")
        points.append(f"{time + EDGE_S:.6g} {value}")
    return "pwl(" + " ".join(points) + ")"


def controls(vdd):
    coarse = dco.point(BAND, 0)
    lines = []
    for bit in range(3, -1, -1):
        lines.append(f"v_coarse{bit} s_coarse{bit} 0 {coarse[f'c{bit}'] * vdd:g}")
        lines.append(f"r_coarse{bit} s_coarse{bit} coarse{bit} 1k")
    for bit in range(4, -1, -1):
        lines.append(f"v_kp{bit} s_kp{bit} 0 0")
        lines.append(f"r_kp{bit} s_kp{bit} kp{bit} 1k")
    lines.append("v_pd_q s_pd_q 0 0")
    lines.append("r_pd_q s_pd_q pd_q 1k")
    lines.append(f"v_pd_qb s_pd_qb 0 {vdd:g}")
    lines.append("r_pd_qb s_pd_qb pd_qb 1k")

    times = fine_changes()[1:]
    for unit in range(dco.FINE_UNITS - 1, -1, -1):
        values = [f"{{n{index} > {unit} ? vdd : 0}}" for index in range(len(PAIR_OFFSETS))]
        lines.append(f"v_fine{unit} s_fine{unit} 0 {pwl(values, times)}")
        lines.append(f"r_fine{unit} s_fine{unit} fine{unit} 1k")
    values = [f"{{d{index}*vdd}}" for index in range(len(DITHER_LEVELS))]
    lines.append(f"v_dither s_dither 0 {pwl(values, dither_changes()[1:])}")
    lines.append("r_dither s_dither dither 1k")
    return "\n".join(lines)


def run_text(label, counts, levels, stop, step):
    lines = [f"* run {label}"]
    lines += [f"alterparam {key}={value}" for key, value in run_params(counts, levels).items()]
    lines += [
        "reset",
        "save v(tank_p) v(tank_n)",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata units_{label}.txt v(tank_p) v(tank_n)",
        "destroy all",
    ]
    return "\n".join(lines)


def body(vdd, step, chosen):
    return spice.body(
        "units.sp",
        includes=dco.includes(),
        fine_nets=dco.wrapped([f"fine{unit}" for unit in range(dco.FINE_UNITS - 1, -1, -1)]),
        loads=dco.loads(),
        controls=controls(vdd),
        kick=f"{KICK_A:g}",
        runs="\n\n".join(run_text(*run, step) for run in chosen),
    )


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def steps_of(found, pairs=PAIRS):
    """Each unit's step and the dither step from the reads of every run."""
    steps = {}
    for unit in pairs:
        values = np.asarray(found[f"pair{unit}"], dtype=float)
        steps[unit] = float(LOWER_WEIGHTS @ values)
        steps[unit + 1] = float(UPPER_WEIGHTS @ values)
    dither = float(DITHER_WEIGHTS @ np.asarray(found["dither"], dtype=float))
    return steps, dither


def run():
    corner = spice.corner()
    chosen = runs()
    step = 1.0 / (NOMINAL_HZ * STEPS_PER_CYCLE)
    first = run_params(*chosen[0][1:3])
    spice.run(spice.deck("JASIL fine unit steps", body(corner["vdd"], step, chosen), params=first), "units")

    # one fine delay for every run, so every pair is read at the same times
    waves, delays = {}, []
    for label, *_ in chosen:
        data = measure.read_wrdata(spice.workdir() / f"units_{label}.txt", ["v(tank_p)", "v(tank_n)"])
        waves[label] = (data["time"], data["v(tank_p)"] - data["v(tank_n)"])
        centres, frequency = period_series(*waves[label])
        delays.append(arrival_delay(centres, frequency, fine_changes()[1:], DWELL_S))
    fine_delay = float(np.median(delays))
    found = {label: reads(*waves[label], fine_changes(), fine_delay) for label, *_ in chosen}
    centres, frequency = period_series(*waves[f"pair{DITHER_PAIR}"])
    dither_delay = arrival_delay(centres, frequency, dither_changes()[1:], DITHER_DWELL_S)
    found["dither"] = reads(*waves[f"pair{DITHER_PAIR}"], dither_changes(), dither_delay)

    steps, dither = steps_of(found)
    units = sorted(steps)
    for unit in units:
        spice.emit(f"step{unit}_khz", steps[unit] / 1e3)
    spice.emit("dither_khz", dither / 1e3)
    figures = unit_figures(steps, dither, DITHER_COUNT, PAIRS)
    for unit in units:
        spice.emit(f"ratio{unit}", figures["ratios"][unit])
    spice.emit("ratio_worst", figures["worst"])
    spice.emit("step_min_khz", figures["smallest"] / 1e3)
    spice.emit("dither_ratio", figures["dither_ratio"])
    spice.emit("f_dither_ghz", found["dither"][0] / 1e9)
    spice.emit("fine_delay_ps", fine_delay * 1e12)
    spice.emit("dither_delay_ps", dither_delay * 1e12)

    # spread last, since a fold leaves it undefined
    spice.emit("unit_sigma", figures["sigma"])
    spice.emit("pair_worst", figures["pair_worst"])


if __name__ == "__main__":
    spice.main(run)
