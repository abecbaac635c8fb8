# ==============================================================================
# units.py  Large-signal fine unit steps in the running DCO
# ==============================================================================

import math
import numbers

import numpy as np

from jasil_bench import dco, measure, spice

BAND = dco.MID_BAND
PAIRS = (4, 20, 36, 52)
DITHER_COUNT = 37
NOMINAL_HZ = dco.NOMINAL_HZ
STEPS_PER_CYCLE = dco.STEPS_PER_CYCLE
KICK_A = dco.KICK_A

# Every point starts alike and is read over the same window, so the start's
# drift, about 2 MHz a ns, is common to all points and leaves their differences.
WINDOW_START_S = 0.6e-9
WINDOW_S = 0.4e-9
MIN_CROSSINGS = 5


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
    """Tank frequency at the centre of [start, stop] from every zero crossing of the
    differential voltage, by a least-squares fit of the crossing times with one
    offset for rising and one for falling crossings and a square term for drift.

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
    for _ in range(4):
        line = np.column_stack([count, rising, np.ones_like(count)])
        (half_period, _, offset), *_ = np.linalg.lstsq(line, clock, rcond=None)
        if half_period <= 0:
            raise measure.MeasureError("crossing times do not increase")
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
# Points and deck text
# ------------------------------------------------------------------------------

def points(pairs=PAIRS, dither_count=DITHER_COUNT):
    """Operating points as label: levels, counts k, k + 1 and k + 2 of every pair
    and the dither at its count."""
    ordered = sorted(pairs)
    units = sorted(unit + offset for unit in ordered for offset in (0, 1))
    if (len(set(units)) != len(units) or units[0] < 0 or units[-1] + 1 > dco.FINE_UNITS
            or any(high - low < 3 for low, high in zip(ordered[:-1], ordered[1:]))):
        raise ValueError(f"pairs {pairs} must be distinct, three or more apart, within the array")
    if dither_count not in units:
        raise ValueError(f"dither count {dither_count} must be one of the units {units}")
    result = {f"count{count}": dco.point(BAND, count) for unit in ordered for count in (unit, unit + 1, unit + 2)}
    result["dither"] = dco.point(BAND, dither_count, 1)
    return result


def point_text(name, levels, step):
    lines = [f"* point {name}"]
    lines += [f"alterparam {key}={value}" for key, value in levels.items()]
    lines += [
        "reset",
        "save v(tank_p) v(tank_n)",
        f"tran {step:.6g} {WINDOW_START_S + WINDOW_S:.6g} 0 {step:.6g}",
        f"wrdata {name}.txt v(tank_p) v(tank_n)",
        "destroy all",
    ]
    return "\n".join(lines)


def body(chosen, step):
    return spice.body(
        "units.sp",
        includes=dco.includes(),
        fine_nets=dco.wrapped([f"fine{unit}" for unit in range(dco.FINE_UNITS - 1, -1, -1)]),
        loads=dco.loads(),
        controls=dco.controls(),
        kick=f"{KICK_A:g}",
        points="\n\n".join(point_text(f"units_{label}", levels, step) for label, levels in chosen.items()),
    )


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def steps_of(found, pairs=PAIRS, dither_count=DITHER_COUNT):
    """Each unit's step and the dither step from the frequency of every point."""
    steps = {}
    for unit in pairs:
        for count in (unit, unit + 1):
            steps[count] = found[f"count{count + 1}"] - found[f"count{count}"]
    return steps, found["dither"] - found[f"count{dither_count}"]


def run():
    chosen = points()
    step = 1.0 / (NOMINAL_HZ * STEPS_PER_CYCLE)
    spice.run(spice.deck("JASIL fine unit steps", body(chosen, step), params=next(iter(chosen.values()))), "units")
    found = {}
    for label in chosen:
        data = measure.read_wrdata(spice.workdir() / f"units_{label}.txt", ["v(tank_p)", "v(tank_n)"])
        difference = data["v(tank_p)"] - data["v(tank_n)"]
        found[label] = window_frequency(data["time"], difference, WINDOW_START_S,
                                        min(WINDOW_START_S + WINDOW_S, data["time"][-1]))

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
    spice.emit(f"f{DITHER_COUNT}_ghz", found[f"count{DITHER_COUNT}"] / 1e9)

    # spread last, since a fold leaves it undefined
    spice.emit("unit_sigma", figures["sigma"])
    spice.emit("pair_worst", figures["pair_worst"])


if __name__ == "__main__":
    spice.main(run)
