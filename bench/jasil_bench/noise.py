# ==============================================================================
# noise.py  Random-jitter estimate from .noise and impulse sensitivity
# ==============================================================================

import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from jasil_bench import measure, spice
from jasil_bench import dco
from jasil.model import linear
from jasil.model.parameters import LoopParameters, ParameterError

# loop and band
REFERENCE_HZ           = 250e6
DIVISION               = 32
BAND_LOW_HZ            = 1e6
BAND_HIGH_HZ           = 125e6
REFERENCE_FLOOR_DBC_HZ = -150.0
COIL_HENRY             = 1.0e-9

# impulse sensitivity run
KICKS                  = 24
KICK_CHARGE_C          = 8e-15
KICK_EDGE_S            = 1e-12
KICK_SPACING_CYCLES    = 2
FIRST_KICK_S           = 0.6e-9
PERIOD_RUN_S           = 0.6e-9
PERIOD_SETTLE_S        = 0.3e-9
ISF_STEPS_PER_CYCLE    = 100
ISF_HARMONICS          = 6
ISF_LARGEST_GAP_RAD    = 2 * math.pi / 8

# bias points and .noise sweep; the hold inductors stay open above 1 kHz. The
# points are independent, so they run as three decks at once, a third each.
BIAS_POINTS            = 24
BIAS_DECKS             = 3
NOISE_START_HZ         = 1e3
NOISE_STOP_HZ          = 1e10
FLICKER_HZ             = 1e3
HOLD_HENRY             = 1e3
FLICKER_SUFFIXES       = ("_flicker", "_1overf")

# edge runs; an edge's white noise is read at 1 GHz, above the flicker corners
CHAIN_STOP_S           = 6.5e-9
CHAIN_STEPS_PER_CYCLE  = 50
EDGE_NOISE_HZ          = 1e9
REF_FIRST_S            = 3.0e-9
TRACE_MARGIN_S         = 5e-12

# final gear of the plan, used where no fit file is given
PLAN_LOOP = {"kp": 3, "ki_shift": 14, "pstep_hz": 50e3, "fine_unit_hz": 7.5e6, "latency_s": 0.5e-9}

LABEL = "estimate from .noise at bias points and impulse sensitivity, not a noise simulation"


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Spectra and integration
# ------------------------------------------------------------------------------

def integrated_jitter(frequency_hz, phase_noise_dbc_hz, carrier_hz, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """Rms jitter in seconds of a single-sided phase noise curve between low and high.

    The curve is integrated piecewise in log-log, exactly for power laws, and both band
    edges must lie inside the curve.
    """
    f = np.asarray(frequency_hz, dtype=float)
    level = np.asarray(phase_noise_dbc_hz, dtype=float)
    if f.ndim != 1 or f.shape != level.shape or f.size < 2:
        raise NoiseError("frequency and phase noise must be equal lists of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level))):
        raise NoiseError("phase noise curve holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and strictly increasing")
    if not (f[0] <= low < high <= f[-1]):
        raise NoiseError(f"band {low:g} to {high:g} Hz is not inside the curve")
    if carrier_hz <= 0:
        raise NoiseError("carrier frequency must be positive")

    grid = np.concatenate([[low], f[(f > low) & (f < high)], [high]])
    density = 10 ** (np.interp(np.log(grid), np.log(f), level) / 10)
    total = 0.0
    for f0, f1, s0, s1 in zip(grid[:-1], grid[1:], density[:-1], density[1:]):
        slope = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * carrier_hz)


def edge_jitter_density(sigma_s, rate_hz):
    """Single-sided density (s^2/Hz) of a white jitter of sigma_s on each edge at rate_hz."""
    return 2 * sigma_s ** 2 / rate_hz


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def kick_times(first, period, count=KICKS, spacing=KICK_SPACING_CYCLES):
    """Start of each kick; each lands 1/count of a period later in the cycle than the last."""
    return first + np.arange(count) * (spacing + 1.0 / count) * period


def largest_gap(phases):
    """Widest stretch of the cycle, in radians, that holds no sample."""
    ordered = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * math.pi))
    if ordered.size == 0:
        return 2 * math.pi
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 2 * math.pi]]))))


def kick_source(starts, charge, edge=KICK_EDGE_S):
    """PWL text of a floating current source, trapezoids of alternating sign."""
    height = charge / (2 * edge)
    points = ["0 0"]
    for index, start in enumerate(starts):
        level = height if index % 2 == 0 else -height
        for offset, value in ((0, 0), (edge, level), (2 * edge, level), (3 * edge, 0)):
            points.append(f"{start + offset:.6e} {value:.6e}")
    return " ".join(points)


def kick_charges(count, charge):
    return np.array([charge if index % 2 == 0 else -charge for index in range(count)])


def crossings_both(t, v):
    rises = measure.crossings(t, v, 0.0, "rise")
    falls = measure.crossings(t, v, 0.0, "fall")
    times = np.concatenate([rises, falls])
    rising = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(times)
    return times[order], rising[order]


def kick_shifts(times, rising, kicks, settle, guard=2 * KICK_EDGE_S):
    """Phase left by each kick and the phase of the cycle at which it landed.

    times are the zero crossings of the differential tank voltage (both directions) and
    kicks the centre times of the kicks. Around each kick, one curve and a step
    at the kick is fitted to the crossings since the last kick and up to the next one, the
    first settle seconds after a kick and the guard before it left out. A small curvature term takes up the drift
    of the slow bias nodes. Returns (shift_s, phase_rad, period_s): the
    step (positive when the crossings come later) and the kick's phase after the last rising
    crossing.
    """
    times = np.asarray(times, dtype=float)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if times.ndim != 1 or times.shape != rising.shape:
        raise NoiseError("crossing times and directions must be equal lists")
    if kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must be strictly increasing")
    if np.any(np.diff(times) <= 0):
        raise NoiseError("crossing times must be strictly increasing")

    gap = np.diff(kicks).max() if kicks.size > 1 else np.inf
    bounds = np.concatenate([[kicks[0] - gap], kicks, [kicks[-1] + gap]])
    index = np.arange(times.size)
    shifts, phases, periods = [], [], []
    for k, kick in enumerate(kicks):
        before = (times > bounds[k] + settle) & (times < kick - guard)
        after = (times > kick + settle) & (times < bounds[k + 2])
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise NoiseError(f"kick {k} at {kick:.4g} s has fewer than three crossings on one side")
        chosen = before | after
        centre = index[chosen] - np.searchsorted(times, kick)
        columns = np.column_stack([np.ones(centre.size), centre, centre ** 2, after[chosen]])
        solution, *_ = np.linalg.lstsq(columns, times[chosen], rcond=None)
        solution = [solution[0], solution[1], solution[3]]
        half_period = solution[1]
        shifts.append(solution[2])
        periods.append(2 * half_period)
        last_rise = times[before & rising]
        if last_rise.size == 0:
            last_rise = times[before & ~rising] - half_period
        phases.append(2 * math.pi * (((kick - last_rise[-1]) / (2 * half_period)) % 1.0))
    return np.array(shifts), np.array(phases), np.array(periods)


def fourier_fit(phases, values, harmonics=ISF_HARMONICS):
    """Least-squares Fourier series (c0, a1, b1, ...) of values sampled at phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.ndim != 1:
        raise NoiseError("phases and values must be equal lists")
    if phases.size < 2 * harmonics + 1:
        raise NoiseError(f"{phases.size} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_eval(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    result = np.full(phases.shape, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        result = result + coefficients[2 * n - 1] * np.cos(n * phases) + coefficients[2 * n] * np.sin(n * phases)
    return result


def sensitivity(shifts, phases, periods, charges, harmonics=ISF_HARMONICS):
    """Phase sensitivity g(phi) in rad per coulomb, as Fourier coefficients.

    A crossing that comes later by s seconds is a phase lag of 2 pi s / T.
    """
    charges = np.asarray(charges, dtype=float)
    if np.any(charges == 0):
        raise NoiseError("a kick carries no charge")
    radians = -2 * math.pi * np.asarray(shifts) / np.asarray(periods)
    return fourier_fit(phases, radians / charges, harmonics)


# ------------------------------------------------------------------------------
# Bias-point noise
# ------------------------------------------------------------------------------

def read_raw(path):
    """Vectors of an ascii ngspice raw file as a dict of arrays.

    Names that repeat (one device may name two generators alike) are summed on reading
    when their squares add, so the dict keeps the power of each name.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path} does not exist")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path} is not an ngspice ascii raw file") from None
    names = []
    for line in lines[start:start + count]:
        fields = line.split()
        if len(fields) < 3:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1].lower())
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(numbers) != points * (count + 1):
        raise NoiseError(f"{path} holds {len(numbers)} fields, {points * (count + 1)} expected")
    try:
        table = np.array(numbers, dtype=float).reshape(points, count + 1)[:, 1:]
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    power = {}
    for index, name in enumerate(names):
        power[name] = power.get(name, 0.0) + table[:, index] ** 2
    return {name: np.sqrt(value) for name, value in power.items()}


def device_spectra(vectors):
    """Total and flicker power density (A^2/Hz) of every device in one .noise result."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("noise result has no frequency or onoise_spectrum")
    names = [name[len("onoise_"):] for name in vectors if name.startswith("onoise_")]
    names = [name for name in names if name != "spectrum"]
    nameset = set(names)
    zero = np.zeros_like(vectors["frequency"])
    devices = {}
    for name in names:
        cuts = [position for position, letter in enumerate(name) if letter == "_"]
        if any(name[:position] in nameset for position in cuts):
            continue
        flicker = sum((vectors["onoise_" + name + suffix] ** 2 for suffix in FLICKER_SUFFIXES
                       if name + suffix in nameset), zero)
        devices[name] = {"total": vectors["onoise_" + name] ** 2, "flicker": flicker}
    if not devices:
        raise NoiseError("noise result names no device")
    return {"frequency": vectors["frequency"], "total": vectors["onoise_spectrum"] ** 2, "devices": devices}


def at_frequency(frequency, density, target):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise NoiseError(f"{target:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(math.log(target), np.log(frequency), np.log(np.maximum(density, 1e-60)))))


def dco_phase_noise(g_coefficients, bias_phases, white, flicker, offsets):
    """Cyclostationary phase noise L(f) in dBc/Hz of the DCO.

    white[j] is the differential tank noise current density (A^2/Hz) at bias phase j. Each
    entry of flicker holds one device's signed flicker amplitude at every phase, the square
    root of its coefficient K (density K/f) with the sign of its path into the tank. The
    bias phases are equally spaced over one cycle. Returns (L_dbc_hz, corner_hz).
    """
    g = fourier_eval(g_coefficients, bias_phases)
    white = np.asarray(white, dtype=float)
    if white.shape != g.shape or np.any(white < 0):
        raise NoiseError("white densities must be one non-negative value a bias phase")
    white_term = float(np.mean(g ** 2 * white))
    flicker_term = 0.0
    for values in flicker:
        values = np.asarray(values, dtype=float)
        if values.shape != g.shape:
            raise NoiseError("flicker amplitudes must be one value a bias phase")
        flicker_term += float(np.mean(g * values)) ** 2
    offsets = np.asarray(offsets, dtype=float)
    omega = 2 * math.pi * offsets
    density = (white_term + flicker_term / offsets) / (2 * omega ** 2)
    corner = flicker_term / white_term if white_term > 0 else math.inf
    return 10 * np.log10(density), corner


def signed_amplitude(differential, positive, negative):
    """Signed flicker amplitude of one device over the bias points of a cycle.

    The three arrays hold the device's power into i_d = (i_p - i_n) / 2, i_p and i_n at
    each bias point. Its paths into the two held tank nodes are taken to keep their signs
    over the cycle. Whether the two signs agree follows from the three powers, summed over
    the cycle so that a path near zero cannot decide it, and the sign of the differential
    path at each point is then that of |H_p| - s |H_n|.
    """
    differential, positive, negative = (np.asarray(v, dtype=float) for v in (differential, positive, negative))
    if differential.shape != positive.shape or differential.shape != negative.shape:
        raise NoiseError("the three noise powers must cover the same bias points")
    if np.any(differential < 0) or np.any(positive < 0) or np.any(negative < 0):
        raise NoiseError("noise powers must be non-negative")
    same = 1.0 if np.sum(positive + negative - 4 * differential) >= 0 else -1.0
    path = np.sqrt(positive) - same * np.sqrt(negative)
    return np.where(path >= 0, 1.0, -1.0) * np.sqrt(differential)


# ------------------------------------------------------------------------------
# Edge noise
# ------------------------------------------------------------------------------

def transition_jitter(current_density, duration, current):
    """Rms shift of one edge from the noise charge gathered while it switches.

    The node's noise current (single-sided density, A^2/Hz) is integrated over the edge's
    duration and divided by the switching current that sets its slew.
    """
    if current_density < 0 or duration <= 0:
        raise NoiseError("noise density must be non-negative and duration positive")
    if current == 0 or not math.isfinite(current):
        raise NoiseError("switching current must be finite and non-zero")
    return math.sqrt(current_density * duration / 2) / abs(current)


def sampler_jitter(current_density, duration, transconductance, slew):
    """Rms timing noise of a sampler from its input noise over the data slew.

    The noise charge gathered over the decision is set against the charge that an input
    difference of one volt steers in the same time.
    """
    if duration <= 0 or current_density < 0:
        raise NoiseError("noise density must be non-negative and duration positive")
    if transconductance == 0 or slew == 0:
        raise NoiseError("sampler gain and data slew must be non-zero")
    voltage = math.sqrt(current_density / (2 * duration)) / abs(transconductance)
    return voltage / abs(slew)


def trace_instants(t, waves, levels, start):
    """Walk back from start through waves, each crossing its level last before the next."""
    instants = []
    moment = start
    for wave, level in zip(waves, levels):
        times = measure.crossings(t, wave, level, "both")
        earlier = times[times < moment]
        if earlier.size == 0:
            raise NoiseError(f"no crossing before {moment:.4g} s")
        moment = earlier[-1]
        instants.append(moment)
    return instants


def follow_instants(t, waves, levels, start):
    """Walk forward from start, each wave crossing its level first after the last."""
    instants = []
    moment = start
    for wave, level in zip(waves, levels):
        times = measure.crossings(t, wave, level, "both")
        later = times[times > moment]
        if later.size == 0:
            raise NoiseError(f"no crossing after {moment:.4g} s")
        moment = later[0]
        instants.append(moment)
    return instants


def slew_at(t, wave, instant):
    t = np.asarray(t, dtype=float)
    index = int(np.clip(np.searchsorted(t, instant), 1, t.size - 1))
    return float((wave[index] - wave[index - 1]) / (t[index] - t[index - 1]))


# ------------------------------------------------------------------------------
# Loop transfer
# ------------------------------------------------------------------------------

def loop_parameters(noise_values, fit=None):
    """Final-gear loop with this estimate's noise values.

    With a fit file (path or dict) its tables are used and its noise section is replaced.
    Without one the loop is the plan's final gear on a straight fine line.
    """
    try:
        if fit is None:
            return LoopParameters.plain(
                reference_hz=REFERENCE_HZ, division=DIVISION, f_centre_hz=REFERENCE_HZ * DIVISION,
                fine_unit_hz=PLAN_LOOP["fine_unit_hz"], pstep_hz=PLAN_LOOP["pstep_hz"],
                kp=PLAN_LOOP["kp"], ki_shift=PLAN_LOOP["ki_shift"],
                latency_cycles=PLAN_LOOP["latency_s"] * REFERENCE_HZ,
                detector_jitter_s=noise_values["detector_jitter_s"],
                dco_dbc_hz_1mhz=noise_values["dco_dbc_hz_1mhz"],
                divider_jitter_s=noise_values["divider_jitter_s"],
                reference_floor_dbc_hz=noise_values["reference_floor_dbc_hz"])
        if not isinstance(fit, dict):
            path = Path(fit)
            if not path.is_file():
                raise NoiseError(f"fit file {path} does not exist")
            fit = json.loads(path.read_text())
        fit = dict(fit, noise=dict(noise_values))
        return LoopParameters.from_fit(fit)
    except ParameterError as error:
        raise NoiseError(f"loop parameters: {error}") from None


def loop_jitter(params, dco_curve, edges, offsets=None):
    """Rms output jitter of each source in the band through the linearised loop.

    dco_curve is (frequency, L dBc/Hz) of the free DCO and edges maps a source to its rms
    jitter per reference edge. The DCO's jitter in the loop adds to the jitter that
    linearises the detector, and so changes the loop gain, so the two are iterated to
    agreement. Returns (by source, total, detector sigma).
    """
    offsets = band_grid() if offsets is None else np.asarray(offsets, dtype=float)
    f_ref = params.reference_hz
    dco_level = np.interp(np.log(offsets), np.log(dco_curve[0]), dco_curve[1])
    dco_density = 2 * 10 ** (dco_level / 10) / (2 * math.pi * params.target_hz) ** 2
    floor_density = 2 * 10 ** (params.reference_floor_dbc_hz / 10) / (2 * math.pi * f_ref) ** 2
    wander = 0.0
    for _ in range(50):
        sigma = math.hypot(linear.effective_jitter_s(params), wander)
        closed = linear.jitter_transfer(params, offsets, sigma)
        low_pass = np.abs(closed) ** 2
        result = {"dco": band_rms(offsets, dco_density * np.abs(1 - closed) ** 2),
                  "reference_floor": band_rms(offsets, floor_density * low_pass)}
        for name, sigma_edge in edges.items():
            result[name] = band_rms(offsets, edge_jitter_density(sigma_edge, f_ref) * low_pass)
        converged = abs(result["dco"] - wander) < 1e-18
        wander = result["dco"]
        if converged:
            break
    total = math.sqrt(sum(value ** 2 for value in result.values()))
    return result, total, sigma


def band_grid(low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points=2000):
    return np.geomspace(low, high, points)


def band_rms(offsets, density):
    """Square root of the integral of a single-sided density over the offsets."""
    return math.sqrt(float(np.trapezoid(density, offsets)))


# ------------------------------------------------------------------------------
# Netlist nets
# ------------------------------------------------------------------------------

def subckt_nets(netlist, name):
    """Ports and inner nets of subcircuit name, read from its element lines."""
    lines = []
    for line in netlist.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    inside, ports, nets = False, [], set()
    for line in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt" and tokens[1] == name.lower():
            inside, ports = True, [token for token in tokens[2:] if "=" not in token]
            continue
        if not inside:
            continue
        if tokens[0].startswith(".ends"):
            return ports, sorted(nets - set(ports) - {"0"})
        if tokens[0].startswith("."):
            continue
        if tokens[0][0] == "x":
            fields = [token for token in tokens[1:] if "=" not in token]
            nets.update(fields[:-1])
        elif tokens[0][0] in "crlvibgef":
            nets.update(tokens[1:3])
    raise NoiseError(f"subcircuit {name} not found")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def _run(text, name, folder):
    # spice.run prints the deck's own CPU time
    spice.run(text, name, folder)


def _dco_body(stimulus, control):
    return spice.body(
        "noise_dco.sp",
        includes=dco.includes(),
        fine_nets=dco.wrapped([f"fine{unit}" for unit in range(dco.FINE_UNITS - 1, -1, -1)]),
        loads=dco.loads(),
        controls=dco.controls(),
        stimulus=stimulus,
        control=control,
    )


ISF_NETS = ["v(tank_p)", "v(tank_n)", "v(xdut.gate_p)", "v(xdut.gate_n)"]
START_KICK = "\n".join([
    "* A 300 fC differential kick puts the tank near its final swing at once.",
    "ikick    tank_n tank_p  pulse(0 15m 0 2p 2p 20p 1)",
])


def isf_schedule(period):
    return kick_times(FIRST_KICK_S, period), kick_charges(KICKS, KICK_CHARGE_C)


def dco_period(folder, run=True):
    """Period of the running DCO at the ISF run's own step, from a short start.

    The kicks must step through the cycle at the DCO's own period, which lies some way
    off the nominal at every corner, so it is measured first.
    """
    nominal = 1.0 / (REFERENCE_HZ * DIVISION)
    step = nominal / ISF_STEPS_PER_CYCLE
    if run:
        control = "\n".join([
            "save v(tank_p) v(tank_n)",
            f"tran {step:.6g} {PERIOD_RUN_S:.6g} 0 {step:.6g}",
            "wrdata noise_period.txt v(tank_p) v(tank_n)",
        ])
        text = spice.deck("JASIL DCO period for the kick schedule", _dco_body(START_KICK, control),
                          params=dco.point(dco.MID_BAND, dco.MID_WORD))
        _run(text, "noise_period", folder)
    data = measure.read_wrdata(Path(folder) / "noise_period.txt", ["v(tank_p)", "v(tank_n)"])
    rises = measure.crossings(data["time"], data["v(tank_p)"] - data["v(tank_n)"], 0.0, "rise")
    rises = rises[rises > PERIOD_SETTLE_S]
    if rises.size < 2:
        raise NoiseError("the DCO gave fewer than two cycles for its period")
    return float((rises[-1] - rises[0]) / (rises.size - 1))


def dco_isf(folder):
    """One transient of the running DCO with small kicks. Returns the ISF and the cycle."""
    nominal = 1.0 / (REFERENCE_HZ * DIVISION)
    period = dco_period(folder)
    starts, charges = isf_schedule(period)
    step = nominal / ISF_STEPS_PER_CYCLE
    stop = starts[-1] + (KICK_SPACING_CYCLES + 1) * period
    stimulus = "\n".join([START_KICK, f"iisf     tank_n tank_p  pwl({kick_source(starts, KICK_CHARGE_C)})"])
    control = "\n".join([
        f"save {' '.join(ISF_NETS)}",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        f"wrdata noise_isf.txt {' '.join(ISF_NETS)}",
    ])
    text = spice.deck("JASIL DCO impulse sensitivity", _dco_body(stimulus, control),
                      params=dco.point(dco.MID_BAND, dco.MID_WORD))
    _run(text, "noise_isf", folder)
    return isf_result(folder)


def isf_result(folder):
    schedule_period = dco_period(folder, run=False)
    starts, charges = isf_schedule(schedule_period)
    nets = ISF_NETS
    data = measure.read_wrdata(Path(folder) / "noise_isf.txt", nets)
    t = data["time"]
    difference = data["v(tank_p)"] - data["v(tank_n)"]
    times, rising = crossings_both(t, difference)
    centres = starts + 1.5 * KICK_EDGE_S
    shifts, phases, periods = kick_shifts(times, rising, centres, 0.5 * schedule_period)
    if largest_gap(phases) > ISF_LARGEST_GAP_RAD:
        raise NoiseError(f"the kicks leave {np.degrees(largest_gap(phases)):.0f} degrees of the cycle unsampled")
    coefficients = sensitivity(shifts, phases, periods, charges)

    # one clean cycle before the first kick
    period = float(np.median(periods))
    rises = times[rising & (times + period < starts[0])]
    if rises.size == 0:
        raise NoiseError("no whole cycle before the first kick")
    origin = rises[-1]
    bias_times = origin + np.arange(BIAS_POINTS) / BIAS_POINTS * period
    bias = {name: np.interp(bias_times, t, data[name]) for name in nets}
    window = (t >= origin) & (t <= origin + period)
    peak = 0.5 * (difference[window].max() - difference[window].min())
    omega = 2 * math.pi / period
    return {
        "coefficients": coefficients, "shifts": shifts, "phases": phases, "charges": charges,
        "period": period, "bias": bias, "bias_phases": 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS,
        "peak_v": peak, "q_max": peak / (omega ** 2 * COIL_HENRY),
    }


def dco_bias_noise(folder, bias):
    """Device noise at each bias point with the tank and the pair's gates held."""
    stimulus = "\n".join([
        "* The tank is held by ideal sources, so their currents are the tank's noise",
        "* currents. The AC-coupled gates are held at their cycle voltages through",
        "* large inductors, which leave them free at every noise frequency.",
        "vhold_p  tank_p  0  0",
        "vhold_n  tank_n  0  0",
        f"lhold_gp gate_p_hold xdut.gate_p {HOLD_HENRY:g}",
        f"lhold_gn gate_n_hold xdut.gate_n {HOLD_HENRY:g}",
        "vhold_gp gate_p_hold 0  0",
        "vhold_gn gate_n_hold 0  0",
        "hsense_p sense_p 0  vhold_p 1",
        "hsense_n sense_n 0  vhold_n 1",
        "esense   sense   0  sense_p sense_n 0.5",
        "vnoise   noise_in 0  dc 0 ac 1",
        "rnoise   noise_in 0  1k",
    ])
    texts = []
    for deck in range(BIAS_DECKS):
        lines = []
        for j in range(deck, BIAS_POINTS, BIAS_DECKS):
            lines += bias_lines(bias, j)
        text = spice.deck("JASIL DCO noise at the bias points of a cycle", _dco_body(stimulus, "\n".join(lines)),
                          params=dco.point(dco.MID_BAND, dco.MID_WORD))
        if re.search(r"(?mi)^\s*\.options.*\bklu\b", text):
            raise NoiseError("the noise deck must not use KLU")
        texts.append(text)
    with ThreadPoolExecutor(max_workers=BIAS_DECKS) as pool:
        runs = [pool.submit(_run, text, f"noise_bias_set{deck}", folder) for deck, text in enumerate(texts)]
        for run in runs:
            run.result()
    return bias_result(folder)


def bias_lines(bias, j):
    """Control lines of bias point j: the held voltages, the noise sweep and the
    two flicker points, each written to its own raw file."""
    lines = [
        f"alter vhold_p dc={bias['v(tank_p)'][j]:.6f}",
        f"alter vhold_n dc={bias['v(tank_n)'][j]:.6f}",
        f"alter vhold_gp dc={bias['v(xdut.gate_p)'][j]:.6f}",
        f"alter vhold_gn dc={bias['v(xdut.gate_n)'][j]:.6f}",
        f"noise v(sense) vnoise dec 1 {NOISE_START_HZ:g} {NOISE_STOP_HZ:g} 1",
        "setplot noise1",
        f"write noise_bias{j}.raw",
        "destroy all",
    ]
    for side in ("p", "n"):
        lines += [f"noise v(sense_{side}) vnoise dec 1 {FLICKER_HZ:g} {10 * FLICKER_HZ:g} 1",
                  "setplot noise1", f"write noise_bias{j}_{side}.raw", "destroy all"]
    return lines


def bias_result(folder):
    points = []
    for j in range(BIAS_POINTS):
        point = device_spectra(read_raw(Path(folder) / f"noise_bias{j}.raw"))
        for side in ("p", "n"):
            point[side] = device_spectra(read_raw(Path(folder) / f"noise_bias{j}_{side}.raw"))
        points.append(point)
    return points


def dco_estimate(folder):
    isf = dco_isf(folder)
    return dco_result(isf, dco_bias_noise(folder, isf["bias"]))


def dco_result(isf, points):
    """Phase noise of the DCO from its impulse sensitivity and bias-point noise."""
    carrier = 1.0 / isf["period"]
    white = [at_frequency(point["frequency"], point["total"], carrier) for point in points]
    names = sorted(set().union(*(point["devices"] for point in points)))
    flicker = []
    for name in names:
        powers = []
        for key in (None, "p", "n"):
            powers.append([at_frequency(point["frequency"] if key is None else point[key]["frequency"],
                                        (point if key is None else point[key])["devices"][name]["flicker"],
                                        FLICKER_HZ) * FLICKER_HZ
                           if name in (point if key is None else point[key])["devices"] else 0.0
                           for point in points])
        if max(powers[0]) > 0:
            flicker.append(signed_amplitude(*powers))
    offsets = np.geomspace(1e3, 1e9, 241)
    level, corner = dco_phase_noise(isf["coefficients"], isf["bias_phases"], white, flicker, offsets)
    g = fourier_eval(isf["coefficients"], np.linspace(0, 2 * math.pi, 256, endpoint=False))
    return {
        "offsets_hz": offsets, "dbc_hz": level, "corner_hz": corner,
        "dbc_hz_1mhz": float(np.interp(6.0, np.log10(offsets), level)),
        "carrier_hz": carrier, "q_max_c": isf["q_max"], "peak_v": isf["peak_v"],
        "isf_rms": float(np.sqrt(np.mean(g ** 2))) * isf["q_max"],
        "isf_dc": float(np.mean(g)) * isf["q_max"],
        "white_a2_hz": white, "isf": isf,
    }


# ------------------------------------------------------------------------------
# Edge noise of the divider chain, detector and reference input
# ------------------------------------------------------------------------------

CHAIN_BLOCKS = {"xdiv4g": "div_cml", "xdiv2g": "div_cml", "xconvert": "cml2cmos", "xdiv1g": "div_tspc",
                "xdiv500": "div_tspc", "xbuf250": "clk_buf", "xdiv250": "div_tspc", "xdet": "bbpd",
                "xrefdrv": "ref_driver"}
CHAIN_NETS = ["tank_p", "tank_n", "div4_p", "div4_n", "div2_p", "div2_n", "clk2g", "clk1g", "clk1g_b",
              "clk500", "clk500_b", "clk500_d", "fb", "fb_b", "ref", "pd_q", "pd_qb", "dec", "pd_x", "pd_y", "ck_idle"]

# fb rising edge traced back to the tank, one switching node a step
DIVIDER_PATH = [
    ("div250.q", ["fb"]), ("div250.a", ["xdiv250.a"]), ("div250.s3", ["xdiv250.s3"]), ("div250.s2", ["xdiv250.s2"]),
    ("buf250.out", ["clk500_d"]), ("buf250.mid", ["xbuf250.ckb"]),
    ("div500.q", ["clk500"]), ("div500.a", ["xdiv500.a"]), ("div500.s3", ["xdiv500.s3"]), ("div500.s2", ["xdiv500.s2"]),
    ("div1g.q", ["clk1g"]), ("div1g.a", ["xdiv1g.a"]), ("div1g.s3", ["xdiv1g.s3"]), ("div1g.s2", ["xdiv1g.s2"]),
    ("cml2cmos.out", ["clk2g"]), ("cml2cmos.en", ["xconvert.en"]), ("cml2cmos.cn", ["xconvert.cn"]),
    ("cml2cmos.ob", ["xconvert.ob"]), ("div2g.out", ["div2_p", "div2_n"]), ("div4g.out", ["div4_p", "div4_n"]),
]
DETECTOR_FB_PATH = [("bbpd.fbn", ["xdet.fbn"]), ("bbpd.fbd", ["xdet.fbd"])]
DETECTOR_FBB_PATH = [("bbpd.fbbn", ["xdet.fbbn"]), ("bbpd.fbbd", ["xdet.fbbd"])]
REFERENCE_PATH = [("ref.out", ["ref"]), ("ref.mid", ["xrefdrv.mid"]), ("ref.in", ["xrefdrv.in"])]
SAMPLER_NODES = ["xdet.dp", "xdet.dn"]
SAMPLER_INPUTS = ["xdet.fbd", "xdet.fbbd"]
SAMPLER_STEP_V = 1e-3


def held_nets(netlist):
    nets = list(CHAIN_NETS)
    for instance, block in CHAIN_BLOCKS.items():
        _, inner = subckt_nets(netlist, block)
        nets += [f"{instance}.{net}" for net in inner]
    return nets


def _hold_name(index):
    return f"vh{index}"


def _chain_body(stimulus, control):
    return spice.body(
        "noise_chain.sp",
        includes=_stdcells(),
        root=spice.project_root(),
        frequency=f"{REFERENCE_HZ * DIVISION:.6g}",
        ref_first=f"{REF_FIRST_S:.6g}",
        period=f"{1 / REFERENCE_HZ:.6g}",
        stimulus=stimulus,
        control=control,
    )


def _stdcells():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f".include {root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


CHAIN_START = "\n".join([
    "* A balanced latch stays balanced in a noiseless run, so a pull on one output",
    "* of each CML divider starts them, and each TSPC s3 node gets a start value.",
    "ikick4   div4_n 0  pulse(0 0.3m 20p 20p 20p 100p 1)",
    "ikick2   div2_n 0  pulse(0 0.3m 20p 20p 20p 100p 1)",
    ".nodeset v(xdiv1g.s3)=0 v(xdiv500.s3)=0 v(xdiv250.s3)=0",
])


def chain_transient(folder, nets):
    step = 1.0 / (REFERENCE_HZ * DIVISION) / CHAIN_STEPS_PER_CYCLE
    vectors = [f"v({net})" for net in nets] + ["v(ref_shape)"]
    control = "\n".join([
        f"save {' '.join(vectors)}",
        f"tran {step:.6g} {CHAIN_STOP_S:.6g} 0 {step:.6g}",
        f"wrdata noise_chain.txt {' '.join(vectors)}",
    ])
    _run(spice.deck("JASIL divider chain, detector and reference input", _chain_body(CHAIN_START, control)),
         "noise_chain", folder)
    return measure.read_wrdata(Path(folder) / "noise_chain.txt", vectors)


def _wave(data, nodes):
    if len(nodes) == 1:
        return data[f"v({nodes[0]})"]
    return data[f"v({nodes[0]})"] - data[f"v({nodes[1]})"]


def _level(wave, window):
    return 0.5 * (wave[window].max() + wave[window].min())


def chain_instants(data, vdd):
    """Switching instant, slew and duration of every transition of the traced edges."""
    t = data["time"]
    window = t > CHAIN_STOP_S - 1 / REFERENCE_HZ
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2, "rise")
    fb_edges = fb_edges[(fb_edges > 2e-9) & (fb_edges < CHAIN_STOP_S - 0.3e-9)]
    if fb_edges.size == 0:
        raise NoiseError("no settled rising fb edge in the chain run")
    ref_edges = measure.crossings(t, data["v(ref)"], vdd / 2, "rise")
    if ref_edges.size == 0:
        raise NoiseError("no rising ref edge in the chain run")

    def levels(path):
        return [0.0 if len(nodes) == 2 else _level(_wave(data, nodes), window) for _, nodes in path]

    def describe(path, instants):
        rows = []
        for (name, nodes), instant, level in zip(path, instants, levels(path)):
            wave = _wave(data, nodes)
            slew = slew_at(t, wave, instant)
            swing = wave[window].max() - wave[window].min()
            rows.append({"name": name, "nodes": nodes, "instant": instant, "slew": slew,
                         "duration": 0.5 * swing / abs(slew), "level": level})
        return rows

    # the walk starts a little after the edge, since each path finds its own level
    start = fb_edges[-1] + TRACE_MARGIN_S
    divider = describe(DIVIDER_PATH, trace_instants(t, [_wave(data, n) for _, n in DIVIDER_PATH],
                                                   levels(DIVIDER_PATH), start))
    fb_b_edge = follow_instants(t, [data["v(fb_b)"]], [vdd / 2], fb_edges[-1] - 0.1e-9)[0]
    detector = describe(DETECTOR_FB_PATH, follow_instants(t, [_wave(data, n) for _, n in DETECTOR_FB_PATH],
                                                          levels(DETECTOR_FB_PATH), fb_edges[-1]))
    detector += describe(DETECTOR_FBB_PATH, follow_instants(t, [_wave(data, n) for _, n in DETECTOR_FBB_PATH],
                                                            levels(DETECTOR_FBB_PATH), fb_b_edge))
    reference = describe(REFERENCE_PATH, trace_instants(t, [_wave(data, n) for _, n in REFERENCE_PATH],
                                                       levels(REFERENCE_PATH), ref_edges[-1] + TRACE_MARGIN_S))

    # sampler at the ref edge, data slew at the crossing of its two inputs
    inputs = data[f"v({SAMPLER_INPUTS[0]})"] - data[f"v({SAMPLER_INPUTS[1]})"]
    crossing = follow_instants(t, [inputs], [0.0], fb_edges[-1])[0]
    balance = float(np.interp(crossing, t, data[f"v({SAMPLER_INPUTS[0]})"]))
    decision = np.abs(data["v(xdet.op)"] - data["v(xdet.on)"])
    after = (t > ref_edges[-1]) & (decision > vdd / 2)
    if not np.any(after):
        raise NoiseError("the sampler never commits after the ref edge")
    # The input pair carries current only once ref has risen, so the sampler is held
    # halfway through its decision.
    duration = float(t[after][0] - ref_edges[-1])
    sampler = {"name": "bbpd.sampler", "nodes": SAMPLER_NODES, "instant": ref_edges[-1] + duration / 2,
               "duration": duration, "slew": slew_at(t, inputs, crossing), "balance": balance}
    return {"dividers": divider, "detector": detector, "reference": reference, "sampler": sampler}


def chain_noise(folder, data, nets, instants):
    """Noise current and switching current of each transition with every net held.

    Every net of the chain is held at its value at the transition's instant, so the held
    source's current on the switching net is the device current that slews it, and the
    noise in that current is what the devices on that net alone inject.
    """
    t = data["time"]
    index = {net: number for number, net in enumerate(nets)}
    rows = instants["dividers"] + instants["detector"] + instants["reference"] + [instants["sampler"]]
    stimulus = [CHAIN_START, "vnoise   noise_in 0  dc 0 ac 1", "rnoise   noise_in 0  1k"]
    stimulus += [f"{_hold_name(number)} {net} 0 0" for number, net in enumerate(nets)]
    for number, row in enumerate(rows):
        holds = [_hold_name(index[node]) for node in row["nodes"]]
        if len(holds) == 1:
            stimulus.append(f"hsense{number} sense{number} 0 {holds[0]} 1")
        else:
            stimulus.append(f"hsense{number}a sense{number}a 0 {holds[0]} 0.5")
            stimulus.append(f"hsense{number} sense{number} sense{number}a {holds[1]} -0.5")
    # one operating point and one .noise a transition
    control = []
    for number, row in enumerate(rows):
        values = {net: float(np.interp(row["instant"], t, data[f"v({net})"])) for net in nets}
        if row["name"] == "bbpd.sampler":
            for net in SAMPLER_INPUTS:
                values[net] = row["balance"]
        control += [f"alter {_hold_name(index[net])} dc={value:.6f}" for net, value in values.items()]
        currents = " ".join(f"i({_hold_name(index[node])})" for node in row["nodes"])
        control += ["op", f"wrdata noise_edge{number}_i.txt {currents}", "destroy all",
                    f"noise v(sense{number}) vnoise dec 2 1e8 1e10",
                    "setplot noise1", f"wrdata noise_edge{number}.txt onoise_spectrum", "destroy all"]
        if row["name"] == "bbpd.sampler":
            for sign in (1, -1):
                control += [f"alter {_hold_name(index[SAMPLER_INPUTS[0]])} dc={row['balance'] + sign * SAMPLER_STEP_V:.6f}",
                            f"alter {_hold_name(index[SAMPLER_INPUTS[1]])} dc={row['balance'] - sign * SAMPLER_STEP_V:.6f}",
                            "op", f"wrdata noise_edge{number}_{'up' if sign > 0 else 'down'}.txt {currents}",
                            "destroy all"]
    text = spice.deck("JASIL edge noise with every net held", _chain_body("\n".join(stimulus), "\n".join(control)))
    if re.search(r"(?mi)^\s*\.options.*\bklu\b", text):
        raise NoiseError("the noise deck must not use KLU")
    _run(text, "noise_edges", folder)

    def current(path, nodes):
        table = measure.read_wrdata(path)
        # an operating point's table opens with a net of its own as the scale
        columns = list(table)[1:]
        if len(columns) != len(nodes):
            raise NoiseError(f"{path} holds {len(columns)} currents, {len(nodes)} expected")
        values = [float(table[name][0]) for name in columns]
        return values[0] if len(values) == 1 else 0.5 * (values[0] - values[1])

    results = {}
    for number, row in enumerate(rows):
        spectrum = measure.read_wrdata(Path(folder) / f"noise_edge{number}.txt", ["onoise_spectrum"])
        density = at_frequency(spectrum["frequency"], spectrum["onoise_spectrum"] ** 2, EDGE_NOISE_HZ)
        switching = current(Path(folder) / f"noise_edge{number}_i.txt", row["nodes"])
        if row["name"] == "bbpd.sampler":
            up = current(Path(folder) / f"noise_edge{number}_up.txt", row["nodes"])
            down = current(Path(folder) / f"noise_edge{number}_down.txt", row["nodes"])
            gain = (up - down) / (4 * SAMPLER_STEP_V)
            sigma = sampler_jitter(density, row["duration"], gain, row["slew"])
            results[row["name"]] = dict(row, density=density, transconductance=gain, jitter=sigma)
        else:
            sigma = transition_jitter(density, row["duration"], switching)
            results[row["name"]] = dict(row, density=density, current=switching, jitter=sigma)
    return results


def edge_estimate(folder):
    netlist = spice.netlist_path().read_text() + (spice.project_root() / "bench" / "ref_driver.sp").read_text()
    nets = held_nets(netlist)
    data = chain_transient(folder, nets)
    instants = chain_instants(data, spice.corner()["vdd"])
    results = chain_noise(folder, data, nets, instants)

    def total(names):
        return math.sqrt(sum(results[name]["jitter"] ** 2 for name in names))

    # The sampler sees the crossing of fbd and fbbd, which moves by the mean of the two
    # edges' shifts weighted by their slews.
    fb_side, fb_b_side = abs(results["bbpd.fbd"]["slew"]), abs(results["bbpd.fbbd"]["slew"])
    weights = (fb_side / (fb_side + fb_b_side), fb_b_side / (fb_side + fb_b_side))
    detector = math.sqrt((weights[0] * total([name for name, _ in DETECTOR_FB_PATH])) ** 2
                         + (weights[1] * total([name for name, _ in DETECTOR_FBB_PATH])) ** 2
                         + results["bbpd.sampler"]["jitter"] ** 2)
    return {
        "dividers": total([name for name, _ in DIVIDER_PATH]),
        "detector": detector,
        "reference_buffer": total([name for name, _ in REFERENCE_PATH]),
        "transitions": results,
    }


# ------------------------------------------------------------------------------
# Estimate
# ------------------------------------------------------------------------------

def source_values(oscillator, edges):
    """The fit's noise section from the DCO and edge estimates."""
    # the reference input buffer switches at the detector's ref input
    return {
        "dco_dbc_hz_1mhz": oscillator["dbc_hz_1mhz"],
        "detector_jitter_s": math.hypot(edges["detector"], edges["reference_buffer"]),
        "divider_jitter_s": edges["dividers"],
        "reference_floor_dbc_hz": REFERENCE_FLOOR_DBC_HZ,
        "estimate": True,
    }


def estimate(workdir, fit=None):
    """Random jitter from 1 to 125 MHz at the signoff corner, an estimate.

    Runs the DCO and edge decks in workdir, takes the final gear from the fit file (path or
    dict) where one is given and from the plan otherwise, and returns rj_ps, its split by
    source and the values of the fit file's noise section.
    """
    folder = Path(workdir)
    if not folder.is_dir():
        raise NoiseError(f"run folder {folder} does not exist")
    oscillator = dco_estimate(folder)
    edges = edge_estimate(folder)
    noise_values = source_values(oscillator, edges)
    params = loop_parameters(noise_values, fit)
    per_edge = {"dividers": edges["dividers"], "detector": edges["detector"],
                "reference_buffer": edges["reference_buffer"]}
    parts, total, sigma = loop_jitter(params, (oscillator["offsets_hz"], oscillator["dbc_hz"]), per_edge)
    by_source = {
        "dco": parts["dco"] * 1e12,
        "dividers": parts["dividers"] * 1e12,
        "detector": parts["detector"] * 1e12,
        "reference": math.hypot(parts["reference_floor"], parts["reference_buffer"]) * 1e12,
    }
    return {
        "estimate": True,
        "label": LABEL,
        "rj_ps": total * 1e12,
        "by_source_ps": by_source,
        "parts_ps": {name: value * 1e12 for name, value in parts.items()},
        "per_edge_ps": {name: value * 1e12 for name, value in per_edge.items()},
        "detector_sigma_ps": sigma * 1e12,
        "dco_open_loop_ps": integrated_jitter(oscillator["offsets_hz"], oscillator["dbc_hz"],
                                              oscillator["carrier_hz"]) * 1e12,
        "loop": "fit" if fit is not None else "plan",
        "noise": noise_values,
        "dco": {key: oscillator[key] for key in ("dbc_hz_1mhz", "corner_hz", "carrier_hz", "q_max_c",
                                                 "peak_v", "isf_rms", "isf_dc")},
        "dco_curve": {"offsets_hz": list(oscillator["offsets_hz"]), "dbc_hz": list(oscillator["dbc_hz"])},
        "transitions_fs": {name: row["jitter"] * 1e15 for name, row in edges["transitions"].items()},
    }


def output_curves(result, params, offsets=None):
    """Phase noise at the output by source in dBc/Hz, through the linearised loop.

    The sampled loop's transfer holds up to half the reference rate, so no offset may
    lie above it.
    """
    offsets = np.geomspace(1e4, BAND_HIGH_HZ, 300) if offsets is None else np.asarray(offsets, dtype=float)
    if offsets.max() > BAND_HIGH_HZ * (1 + 1e-9):
        raise NoiseError("the loop transfer holds only up to half the reference rate")
    f_ref = params.reference_hz
    carrier = params.target_hz
    closed = linear.jitter_transfer(params, offsets, result["detector_sigma_ps"] * 1e-12)
    low_pass = np.abs(closed) ** 2
    free = np.interp(np.log(offsets), np.log(result["dco_curve"]["offsets_hz"]), result["dco_curve"]["dbc_hz"])
    to_dbc = (2 * math.pi * carrier) ** 2 / 2
    curves = {"dco free": free, "dco": free + 10 * np.log10(np.abs(1 - closed) ** 2)}
    for name in ("dividers", "detector", "reference_buffer"):
        density = edge_jitter_density(result["per_edge_ps"][name] * 1e-12, f_ref) * low_pass * to_dbc
        curves[name] = 10 * np.log10(density)
    floor = 10 ** (params.reference_floor_dbc_hz / 10) * params.division ** 2 * low_pass
    curves["reference floor"] = 10 * np.log10(floor)
    total = sum(10 ** (curves[name] / 10) for name in curves if name != "dco free")
    curves["total"] = 10 * np.log10(total)
    return offsets, curves


# ------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------

PLOT_COLOURS = {"dco free": (160, 160, 160), "dco": (31, 119, 180), "dividers": (44, 160, 44),
                "detector": (214, 39, 40), "reference_buffer": (148, 103, 189),
                "reference floor": (255, 127, 14), "total": (0, 0, 0)}
PLOT_NAMES = {"dco free": "DCO FREE", "dco": "DCO IN LOOP", "dividers": "DIVIDERS", "detector": "DETECTOR",
              "reference_buffer": "REF BUFFER", "reference floor": "REF FLOOR", "total": "TOTAL"}

# 3 by 5 glyphs, one string of three bits a row
GLYPHS = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001001001001",
    "8": "111101111101111", "9": "111101111001111", "-": "000000111000000", ".": "000000000000010",
    "/": "001001010100100", ",": "000000000010100", " ": "000000000000000", "(": "010100100100010",
    ")": "010001001001010", "A": "010101111101101", "B": "110101110101110", "C": "011100100100011",
    "D": "110101101101110", "E": "111100110100111", "F": "111100110100100", "G": "011100101101011",
    "H": "101101111101101", "I": "111010010010111", "J": "001001001101010", "K": "101101110101101",
    "L": "100100100100111", "M": "101111111101101", "N": "110101101101101", "O": "010101101101010",
    "P": "110101110100100", "Q": "010101101110011", "R": "110101110101101", "S": "011100010001110",
    "T": "111010010010010", "U": "101101101101111", "V": "101101101101010", "W": "101101111111101",
    "X": "101101010101101", "Y": "101101010010010", "Z": "111001010100111",
}


def _text(image, x, y, string, colour=(0, 0, 0), scale=2):
    for index, letter in enumerate(string.upper()):
        bits = GLYPHS[letter]
        left = x + index * 4 * scale
        for row in range(5):
            for column in range(3):
                if bits[3 * row + column] == "1":
                    image[y + row * scale:y + (row + 1) * scale, left + column * scale:left + (column + 1) * scale] = colour


def _png(path, image, text):
    import struct
    import zlib

    def chunk(kind, data):
        body = kind + data
        return struct.pack(">I", len(data)) + body + struct.pack(">I", zlib.crc32(body) & 0xFFFFFFFF)

    height, width, _ = image.shape
    rows = b"".join(b"\x00" + image[row].astype(np.uint8).tobytes() for row in range(height))
    blob = b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0))
    for key, value in text.items():
        blob += chunk(b"tEXt", key.encode("latin-1") + b"\x00" + value.encode("latin-1"))
    blob += chunk(b"IDAT", zlib.compress(rows, 9)) + chunk(b"IEND", b"")
    Path(path).write_bytes(blob)


def _offset_label(f):
    for size, suffix in ((1e6, "M"), (1e3, "K")):
        if f >= size:
            return f"{f / size:g}{suffix}"
    return f"{f:g}"


def plot(result, params, path, title, heading, x_range=(1e4, BAND_HIGH_HZ), y_range=(-180.0, -60.0)):
    """Output phase noise by source as a small PNG, dBc/Hz against log offset.

    heading is drawn above the plot in capitals, and title goes into the file's text field.
    """
    width, height = 640, 420
    left, right, top, bottom = 52, width - 12, 30, height - 48
    image = np.full((height, width, 3), 255, dtype=np.uint8)

    def x_of(f):
        span = math.log10(x_range[1]) - math.log10(x_range[0])
        return left + (np.log10(f) - math.log10(x_range[0])) / span * (right - left)

    def y_of(level):
        return bottom - (np.asarray(level) - y_range[0]) / (y_range[1] - y_range[0]) * (bottom - top)

    # grid, frame and scales
    for decade in range(int(math.ceil(math.log10(x_range[0]))), int(math.log10(x_range[1])) + 1):
        x = int(round(x_of(10.0 ** decade)))
        image[top:bottom + 1, x] = (210, 210, 210)
        label = _offset_label(10.0 ** decade)
        _text(image, x - 4 * len(label), bottom + 6, label)
    for level in np.arange(y_range[0], y_range[1] + 1, 20):
        y = int(round(y_of(level)))
        image[y, left:right + 1] = (210, 210, 210)
        _text(image, left - 6 - 8 * len(f"{level:.0f}"), y - 5, f"{level:.0f}")
    image[top:bottom + 1, [left, right]] = 0
    image[[top, bottom], left:right + 1] = 0
    _text(image, (left + right) // 2 - 44, bottom + 24, "OFFSET HZ")
    _text(image, 4, top - 22, "DBC/HZ")
    _text(image, left + 60, 8, heading[:68])

    # curves
    offsets, curves = output_curves(result, params, np.geomspace(x_range[0], x_range[1], 4 * (right - left)))
    # the dividers are dashed, since their curve can lie on the reference floor's
    order = [name for name in curves if name != "dividers"] + ["dividers"]
    for name in order:
        xs = np.round(x_of(offsets)).astype(int)
        ys = np.round(y_of(np.clip(curves[name], y_range[0], y_range[1]))).astype(int)
        for x0, y0, x1, y1 in zip(xs[:-1], ys[:-1], xs[1:], ys[1:]):
            if name == "dividers" and (x0 // 8) % 2:
                continue
            for y in range(min(y0, y1), max(y0, y1) + 1):
                image[y, x0:x1 + 1] = PLOT_COLOURS[name]
                if name == "total":
                    image[min(y + 1, bottom), x0:x1 + 1] = PLOT_COLOURS[name]

    # key
    for row, name in enumerate(PLOT_COLOURS):
        y = top + 12 + 16 * row
        image[y + 4:y + 6, right - 150:right - 130] = PLOT_COLOURS[name]
        _text(image, right - 124, y, PLOT_NAMES[name], PLOT_COLOURS[name])

    _png(path, image, {"Title": title, "Description": f"Output phase noise by source. {LABEL}."})


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def bench():
    folder = spice.workdir()
    result = estimate(folder)
    (folder / "noise.json").write_text(json.dumps(result, indent=1, default=float))
    print(f"# random jitter: {LABEL}", flush=True)
    spice.emit("dco_dbc_hz_1mhz", result["dco"]["dbc_hz_1mhz"])
    spice.emit("dco_corner_khz", result["dco"]["corner_hz"] / 1e3)
    spice.emit("dco_isf_rms", result["dco"]["isf_rms"])
    spice.emit("dco_open_loop_ps", result["dco_open_loop_ps"])
    for name, value in result["per_edge_ps"].items():
        spice.emit(f"{name}_edge_fs", value * 1e3)
    for name, value in result["by_source_ps"].items():
        spice.emit(f"rj_{name}_ps", value)
    spice.emit("rj_ps", result["rj_ps"])


def plot_run(summary, path, title, heading):
    """Plot of a noise bench run from the summary it left in its folder."""
    result = json.loads(Path(summary).read_text())
    if result.get("loop") != "plan":
        raise NoiseError("a bench run's summary carries the plan's loop; this one does not")
    plot(result, loop_parameters(result["noise"]), path, title, heading)


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "plot":
        plot_run(*sys.argv[2:])
    else:
        spice.main(bench)
