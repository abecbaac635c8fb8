# ==============================================================================
# loop.py  Fit and settling run of the closed loop
# ==============================================================================

import csv
import dataclasses
import math
import os
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from jasil_bench import fit, measure, spice

TARGET_HZ = 8.0e9
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1.0 / REFERENCE_HZ

KP_FINAL = 3
KI_SHIFT_FINAL = 14
INITIAL_ERROR = 5e-12
RESIDUAL_CYCLES = 32
PHASE_LEAD = 0.1e-9

# Reference-cycle plan of the settling run
# The logic releases the modulator at the first loop edge after reset, in the
# second cycle of manual mode. Eight manual cycles leave it running for six
# cycles, past the two that its empty input register takes, before the
# record's first cycle. The DCO's excess phase is held until that cycle, so the
# modulator's start never reaches the phase, and the model runs its modulator
# through the step.
RESET_CYCLES = 5
MANUAL_CYCLES = 8
MODULATOR_LEAD = 4  # fewest cycles before the step: two of empty register and two to spare
RELEASE_LEAD = MANUAL_CYCLES - 2  # cycles the deck's modulator runs before the record, and the model before its step
CHUNK_CYCLES = 16
SETTLE_CAP = 512

# Settling test
SETTLE_WINDOW = 64
SHARE_LOW = 0.40
SHARE_HIGH = 0.60
TREND_LIMIT = 2.0
INTEGRAL_BITS = 22
FRACTION_BITS = 16

MAX_STEP = "29.7p"
RELTOL = "3e-3"

# Array retiming in the settling deck
# From the fb crossing to the middle of a fine bit's edge at the DCO model: the
# input bridge, the clock inverter, the flop's own output delay, half the output
# bridge's ramp and the 1 kohm driver into the model's input. The input bridge
# may add up to one time step more.
BRIDGE_IN_DELAY = 10.3e-12
ARRAY_CLOCK_DELAY = 1.3e-12
ARRAY_FLOP_DELAY = 1e-12
BRIDGE_OUT_EDGE = 20.3e-12
FINE_DRIVER_R = 1e3
FINE_INPUT_C = 2.8e-15
ARRAY_PATH = (BRIDGE_IN_DELAY + ARRAY_CLOCK_DELAY + ARRAY_FLOP_DELAY + 0.5 * BRIDGE_OUT_EDGE
              + FINE_DRIVER_R * FINE_INPUT_C)
FINE_DELAY_LIMIT = 1.8e-9

# The ref pin's edge lags the start of the source ramp by about 140 ps at tt.
# The decision windows are centred on the lag that the alignment run measures,
# and this value serves the runs before it.
REFERENCE_PIN_DELAY = 140e-12


class LoopError(spice.BenchError):
    pass


# ------------------------------------------------------------------------------
# Transistor DCO points
# ------------------------------------------------------------------------------

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

START_BAND = 8
MID_WORD = 32
KP_WIDE = 31
BAND_SEARCH_RUNS = 4
STEPS_PER_CYCLE = 50
POINT_STOP = 4e-9
WIDE_STOP = 7e-9
POINT_SETTLE = 1e-9
KICK_CURRENT = 10e-3
AC_SPAN = 0.005


def stdcells():
    """The kit's cell library, for the bench's own reference and control buffers."""
    return f".include {os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), STDCELLS)}"


def dco_levels(band, word, dither=0, kp=KP_FINAL, pd=0):
    # A count of 64 would leave no unit above it for the modulator to drive
    if not (0 <= band <= 15 and 0 <= word <= fit.FINE_WORD_MAX and 0 <= kp <= 31):
        raise LoopError(f"codes out of range: band {band}, fine {word}, kp {kp}")
    levels = {f"coarse{bit}": (band >> bit) & 1 for bit in range(4)}
    levels.update({f"kp{bit}": (kp >> bit) & 1 for bit in range(5)})
    levels.update({f"fine{unit}": int(unit < word) for unit in range(64)})
    levels.update({"dither": int(bool(dither)), "pd_q": int(bool(pd)), "pd_qb": int(not pd)})
    return levels


def control_lines(levels):
    return "\n".join(f"r_{name} {name} {'vdd' if level else '0'} 1k" for name, level in levels.items())


def point_body(levels, run_text):
    return spice.body(
        "loop_fit_dco.sp",
        includes=stdcells(),
        fine_nets=wrapped([f"fine{unit}" for unit in range(63, -1, -1)]),
        controls=control_lines(levels),
        chain="",
        run=run_text,
    )


def tran_point(levels, vdd, name, stop=POINT_STOP):
    """Free-running frequency, corrected for the trapezoidal phase lag."""
    wave = f"{name}.txt"
    step = 1.0 / (TARGET_HZ * STEPS_PER_CYCLE)
    run_text = spice.body(
        "loop_fit_tran.sp",
        kick=f"{KICK_CURRENT:.6g}",
        step=f"{step:.6g}",
        stop=f"{stop:.6g}",
        wave=wave,
        nets="v(tank_p) v(tank_n)",
    )
    spice.run(spice.deck(f"JASIL loop fit {name}", point_body(levels, run_text)), name)
    data = measure.read_wrdata(spice.workdir() / wave, ["v(tank_p)", "v(tank_n)"])
    time = data["time"]
    keep = time >= POINT_SETTLE
    frequency = measure.frequency(time[keep], data["v(tank_p)"][keep] - data["v(tank_n)"][keep], 0.0)
    return fit.trap_corrected(frequency, step)


def ac_point(levels, frequency, name):
    """Tank susceptance at the frequency and its slope against angular frequency."""
    wave = f"{name}.txt"
    run_text = spice.body(
        "loop_fit_ac.sp",
        f_low=f"{frequency * (1 - AC_SPAN):.9g}",
        f_high=f"{frequency * (1 + AC_SPAN):.9g}",
        wave=wave,
    )
    spice.run(spice.deck(f"JASIL loop fit {name}", point_body(levels, run_text)), name)
    data = measure.read_wrdata(spice.workdir() / wave, ["yim"])
    f, b = data["frequency"], data["yim"]
    if f.size != 3:
        raise LoopError(f"{name}: {f.size} ac points, 3 expected")
    slope = (b[2] - b[0]) / (2 * np.pi * (f[2] - f[0]))
    return float(b[1]), float(slope)


def together(*calls):
    """Results of independent ngspice runs, each a (function, arguments) pair,
    run at once as separate single-threaded processes."""
    with ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        return [future.result() for future in futures]


def search_band(vdd):
    """Coarse band whose mid-scale frequency is nearest the target.

    The start band and both its neighbours run at once, since the search always
    visits one neighbour next. The search itself reads only the bands it visits.
    """
    first = [band for band in (START_BAND - 1, START_BAND, START_BAND + 1) if 0 <= band <= 15]
    ready = dict(zip(first, together(
        *[(tran_point, (dco_levels(band, MID_WORD), vdd, f"fit_band{band}")) for band in first])))
    measured = {}
    band = START_BAND
    for _ in range(BAND_SEARCH_RUNS):
        if band in ready:
            measured[band] = ready.pop(band)
        else:
            measured[band] = tran_point(dco_levels(band, MID_WORD), vdd, f"fit_band{band}")
        print(f"fit_band{band}_mid_ghz = {measured[band] / 1e9:.6f}")
        if len(measured) == 1:
            band = fit.next_band(band, measured[band], TARGET_HZ)
            continue
        nearest = fit.choose_band(measured, TARGET_HZ)
        guess = nearest + int(round((TARGET_HZ - measured[nearest]) / fit.band_step(measured)))
        guess = min(max(guess, 0), 15)
        if guess in measured:
            return nearest, measured
        band = guess
    raise LoopError(f"band search did not settle in {BAND_SEARCH_RUNS} runs: {measured}")


def neighbour_word(word):
    """The count whose step is compared with the modulator's: the one above, or the
    one below at the top count, where no unit lies above."""
    return word + 1 if word < fit.FINE_WORD_MAX else word - 1


def proportional_calls(band, word, vdd):
    """The two wide transient points, the divider chain, the four .ac points of the
    proportional step and the two of the modulator's step at one fine word, as
    calls for together."""
    return [
        (tran_point, (dco_levels(band, word, kp=KP_WIDE, pd=0), vdd, "fit_wide_early", WIDE_STOP)),
        (tran_point, (dco_levels(band, word, kp=KP_WIDE, pd=1), vdd, "fit_wide_late", WIDE_STOP)),
        (divider_delays, (vdd, band, word)),
        *[(ac_point, (dco_levels(band, word, kp=kp, pd=pd), TARGET_HZ, f"fit_ac{kp}_{side}"))
          for kp in (KP_FINAL, KP_WIDE) for pd, side in ((0, "early"), (1, "late"))],
        (ac_point, (dco_levels(band, word, dither=1), TARGET_HZ, "fit_ac_dither")),
        (ac_point, (dco_levels(band, neighbour_word(word)), TARGET_HZ, "fit_ac_neighbour")),
    ]


def carry_ratio(word, base, dithered, neighbour):
    """The modulator's step over the unit step, from the .ac susceptance at the word,
    with the bit set, and at the neighbouring count (all at kp 3 early).

    The transient points resolve a single unit's step only to several percent,
    while the susceptance steps of two static states are exact to the model's
    need. Above the word the neighbour's step is the same unit's; at the top
    count it is the unit below.
    """
    step = neighbour - base if neighbour_word(word) > word else base - neighbour
    ratio = (dithered - base) / step
    if not (math.isfinite(ratio) and 0.5 < ratio < 1.5):
        raise LoopError(f"modulator's step over the unit at word {word} is {ratio:.4g}, not near one")
    return float(ratio)


def fit_corner(vdd):
    band, measured = search_band(vdd)
    words = {MID_WORD: measured[band]}
    ends = (0, fit.FINE_WORD_MAX)
    for word, frequency in zip(ends, together(
            *[(tran_point, (dco_levels(band, word), vdd, f"fit_fine{word}")) for word in ends])):
        words[word] = frequency
    fine = fit.fit_fine(list(words), list(words.values()))
    guess = fit.preset(fine, fine.unit_at(MID_WORD), TARGET_HZ).word

    # Dither step at the preset word
    # The proportional points run beside it at the guessed word, which the preset
    # keeps nearly always, and run again only where the preset moves.
    calls = [(tran_point, (dco_levels(band, guess, dither=1), vdd, f"fit_dither{guess}"))]
    if guess not in words:
        calls.append((tran_point, (dco_levels(band, guess), vdd, f"fit_fine{guess}")))
    results = together(*calls, *proportional_calls(band, guess, vdd))
    high = results[0]
    if guess not in words:
        words[guess] = results[1]
    low = words[guess]
    dither_hz = high - low
    fine = fit.fit_fine(list(words), list(words.values()))
    ac = results[len(calls) + 3:]
    ratio = carry_ratio(guess, ac[0][0], ac[4][0], ac[5][0])
    carry_hz = ratio * fine.unit_at(guess)
    if not fit.holds_target(fine, carry_hz, TARGET_HZ):
        low_hz, high_hz = fit.fine_range(fine, carry_hz)
        raise LoopError(f"band {band} spans {low_hz:.6g} to {high_hz:.6g} Hz and misses the target")
    chosen = fit.preset(fine, carry_hz, TARGET_HZ)

    # Proportional step
    # The step at kp 3 is too small for a short transient, so it is taken at kp 31
    # and scaled by the ratio of the two susceptance steps at the operating point.
    results = results[len(calls):]
    if chosen.word != guess:
        results = together(*proportional_calls(band, chosen.word, vdd))
        ratio = carry_ratio(chosen.word, results[3][0], results[7][0], results[8][0])
    early, late, chain = results[:3]
    ac = iter(results[3:7])
    steps = {}
    for kp in (KP_FINAL, KP_WIDE):
        (b0, slope0), (b1, slope1) = next(ac), next(ac)
        steps[kp] = -(b1 - b0) / (np.pi * (slope0 + slope1))
    if steps[KP_WIDE] <= 0 or late <= early:
        raise LoopError(f"pd_q high does not raise the frequency: ac {steps[KP_WIDE]:.4g} Hz, "
                        f"transient {late - early:.4g} Hz at kp {KP_WIDE}")
    pstep_hz = (late - early) * steps[KP_FINAL] / steps[KP_WIDE]
    print(f"fit_pstep_wide_hz = {late - early:.6g}")
    print(f"fit_pstep_ac_hz = {steps[KP_FINAL]:.6g}")
    print(f"fit_dither_tran_hz = {dither_hz:.6g}")

    delay_fb, delay_500, edge, skew_fb_b, edge_fb_b = chain
    return fit.DcoParameters(
        band=band, f_base=fine.f_base, unit_hz=fine.unit_hz, unit_curve_hz=fine.unit_curve_hz,
        dither_hz=dither_hz, dither_ratio=ratio, pstep_hz=pstep_hz, delay_fb=delay_fb, delay_500=delay_500, edge=edge,
        skew_fb_b=skew_fb_b, edge_fb_b=edge_fb_b,
        word=chosen.word, fraction=chosen.fraction, preset_error_hz=chosen.error_hz,
    )


# ------------------------------------------------------------------------------
# Divider chain
# ------------------------------------------------------------------------------

CHAIN_STOP = 11e-9
CHAIN_SETTLE = 3e-9
CHAIN_STEP = 5e-12
CHAIN_NETS = ["v(tank_p)", "v(tank_n)", "v(div4_p)", "v(div4_n)", "v(div2_p)", "v(div2_n)",
              "v(clk2g)", "v(clk1g)", "v(clk500)", "v(fb)", "v(fb_b)"]


def rise_time(time, values, low, high):
    """Median 10 to 90 % time of the rising edges between levels low and high."""
    starts = measure.crossings(time, values, low, "rise")
    ends = measure.crossings(time, values, high, "rise")
    index = np.searchsorted(ends, starts)
    keep = index < ends.size
    if not np.any(keep):
        raise measure.MeasureError("no complete rising edge")
    return float(np.median(ends[index[keep]] - starts[keep]))


def divider_delays(vdd, band, word):
    """Delays from a tank crossing to clk500 and to fb, the fb edge time, and the
    delay and edge time of the falling fb_b against the rising fb.

    Every stage is measured from the latest input crossing of either sense, which
    holds while a stage is faster than half its input period. The last stage is taken
    from the rising edge of clk500 only, because the modulator and the model both
    count on fb rising a fixed time after a rising clk500 edge.
    """
    wave = "fit_chain.txt"
    run_text = spice.body(
        "loop_fit_tran.sp",
        kick=f"{KICK_CURRENT:.6g}",
        step=f"{CHAIN_STEP:.6g}",
        stop=f"{CHAIN_STOP:.6g}",
        wave=wave,
        nets=" ".join(CHAIN_NETS),
    )
    body = spice.body(
        "loop_fit_dco.sp",
        includes=stdcells(),
        fine_nets=wrapped([f"fine{unit}" for unit in range(63, -1, -1)]),
        controls=control_lines(dco_levels(band, word)),
        chain=spice.body("loop_fit_chain.sp"),
        run=run_text,
    )
    spice.run(spice.deck("JASIL loop fit divider chain", body), "fit_chain")
    data = measure.read_wrdata(spice.workdir() / wave, CHAIN_NETS)
    time = data["time"]
    keep = time >= CHAIN_SETTLE
    time = time[keep]
    wave_of = {name: values[keep] for name, values in data.items()}

    def both(values, level):
        return measure.crossings(time, values, level, "both")

    stages = [
        both(wave_of["v(tank_p)"] - wave_of["v(tank_n)"], 0.0),
        both(wave_of["v(div4_p)"] - wave_of["v(div4_n)"], 0.0),
        both(wave_of["v(div2_p)"] - wave_of["v(div2_n)"], 0.0),
        both(wave_of["v(clk2g)"], vdd / 2),
        both(wave_of["v(clk1g)"], vdd / 2),
        both(wave_of["v(clk500)"], vdd / 2),
    ]
    delay_500 = fit.chain_delay(stages)
    clock = measure.crossings(time, wave_of["v(clk500)"], vdd / 2, "rise")
    feedback = measure.crossings(time, wave_of["v(fb)"], vdd / 2, "rise")
    delay_fb = delay_500 + fit.stage_delay(clock, feedback)
    edge = rise_time(time, wave_of["v(fb)"], 0.1 * vdd, 0.9 * vdd)
    skew, edge_fb_b = fall_skew(time, wave_of["v(fb)"], wave_of["v(fb_b)"], vdd)
    return delay_fb, delay_500, edge, skew, edge_fb_b


def fall_skew(time, fb, fb_b, vdd):
    """Median delay of the falling fb_b edge nearest each rising fb edge (negative
    where fb_b falls first), and the fb_b fall time."""
    rising = measure.crossings(time, fb, vdd / 2, "rise")
    falling = measure.crossings(time, fb_b, vdd / 2, "fall")
    if rising.size == 0 or falling.size == 0:
        raise measure.MeasureError("fb or fb_b has no edge")
    nearest = falling[np.argmin(np.abs(falling[None, :] - rising[:, None]), axis=1)]
    skew = float(np.median(nearest - rising))
    if abs(skew) > 0.25 * REFERENCE_PERIOD:
        raise measure.MeasureError(f"fb_b falls {skew * 1e12:.1f} ps from fb, not beside it")
    return skew, rise_time(time, -np.asarray(fb_b), -0.9 * vdd, -0.1 * vdd)


# ------------------------------------------------------------------------------
# Logic image
# ------------------------------------------------------------------------------

def build_logic(folder, band, word, fraction, kp):
    """Icarus image of the loop logic with the preset codes as its reset values."""
    if shutil.which("iverilog") is None:
        raise LoopError("iverilog is not on the path")
    sources = sorted((spice.project_root() / "rtl").glob("*.sv"))
    if not sources:
        raise LoopError("rtl/ holds no SystemVerilog")
    image = folder / "jasil_cosim.vvp"
    command = [
        "iverilog", "-g2012", "-s", "jasil_cosim", "-o", str(image),
        f"-Pjasil_cosim.RESET_COARSE={band}",
        f"-Pjasil_cosim.RESET_KP={kp}",
        f"-Pjasil_cosim.RESET_FINE={word}",
        f"-Pjasil_cosim.RESET_FRACTION={fraction}",
    ] + [str(path) for path in sources]
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed:\n{result.stdout}")
    return image


# ------------------------------------------------------------------------------
# Settling deck
# ------------------------------------------------------------------------------

def bits(value, width):
    if not 0 <= value < (1 << width):
        raise LoopError(f"{value} does not fit in {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def override_levels(band, word, fraction, kp, ki_shift):
    """Levels of the logic's inputs after rst_n, fb, dec and manual, in d_cosim order."""
    if not 0 <= word <= fit.FINE_WORD_MAX:
        raise LoopError(f"fine word {word} is outside 0 to {fit.FINE_WORD_MAX}")
    return ([0] + bits(band, 4) + bits(word, 6) + bits(kp, 5) + bits(kp, 5)
            + bits(ki_shift, 4) + bits(fraction, 16))


OVERRIDE_NAMES = (
    ["ovr_frac_hold"] + [f"ovr_coarse{bit}" for bit in range(3, -1, -1)]
    + [f"ovr_fine{bit}" for bit in range(5, -1, -1)] + [f"ovr_kp{bit}" for bit in range(4, -1, -1)]
    + [f"gear_kp{bit}" for bit in range(4, -1, -1)] + [f"gear_ki_shift{bit}" for bit in range(3, -1, -1)]
    + [f"ovr_frac{bit}" for bit in range(15, -1, -1)]
)


def wrapped(names, per_line=12):
    rows = [" ".join(names[i:i + per_line]) for i in range(0, len(names), per_line)]
    return "\n+ ".join(rows)


def dither_ratio(parameters):
    """Fitted step of the modulator's bit over the fine unit at the fit's own word:
    the .ac ratio where the fit measured it, else the transient dither step over
    the fitted unit."""
    if parameters.dither_ratio is not None:
        return float(parameters.dither_ratio)
    unit = parameters.unit_hz + parameters.unit_curve_hz * (2 * parameters.word + 1)
    ratio = parameters.dither_hz / unit
    if not (math.isfinite(ratio) and ratio > 0):
        raise LoopError(f"dither step {parameters.dither_hz:.6g} Hz over unit {unit:.6g} Hz is no ratio")
    return ratio


def carry_step_hz(parameters, count):
    """Step of the modulator's bit at a count, the fitted ratio times that count's unit."""
    count = np.asarray(count, dtype=float)
    return dither_ratio(parameters) * (parameters.unit_hz + parameters.unit_curve_hz * (2 * count + 1))


def fine_counts(data, vdd):
    """Count of the integral word (its top six bits) at every sample."""
    count = np.zeros_like(data["time"])
    for bit in range(FRACTION_BITS, INTEGRAL_BITS):
        count += (1 << (bit - FRACTION_BITS)) * (data[f"v(integral{bit})"] > vdd / 2)
    return count


def dco_text(parameters, phase0, t_start=0.0):
    values = {
        "f_base": parameters.f_base,
        "unit_hz": parameters.unit_hz,
        "unit_curve_hz": parameters.unit_curve_hz,
        "dither_ratio": dither_ratio(parameters),
        "pstep_hz": parameters.pstep_hz,
        "f_nominal": TARGET_HZ,
        "delay_fb": parameters.delay_fb,
        "delay_500": parameters.delay_500,
        "edge": parameters.edge,
        "skew_fb_b": parameters.skew_fb_b,
        "edge_fb_b": parameters.edge_fb_b,
        "r_out": parameters.r_out,
        "phase0": phase0,
        "t_start": t_start,
    }
    return "\n+ ".join(f"{name}={value:.12g}" for name, value in values.items())


def array_clock_delay(fine_delay_s):
    """Clock delay of the deck's array flops that puts the fine word at the DCO
    model fine_delay_s after the falling fb edge."""
    try:
        fine_delay_s = float(fine_delay_s)
    except (TypeError, ValueError):
        raise LoopError(f"fine delay {fine_delay_s!r} is not a number") from None
    if not math.isfinite(fine_delay_s) or not ARRAY_PATH + 1e-12 <= fine_delay_s < FINE_DELAY_LIMIT:
        raise LoopError(f"fine delay {fine_delay_s!r} s lies outside {ARRAY_PATH + 1e-12:.3g} to "
                        f"{FINE_DELAY_LIMIT:.3g} s")
    return fine_delay_s - ARRAY_PATH


def settle_body(parameters, image, vdd, phase0, ref_delay, stop, fine_delay_s,
                pin_delay=REFERENCE_PIN_DELAY):
    levels = override_levels(parameters.band, parameters.word, parameters.fraction,
                             KP_FINAL, KI_SHIFT_FINAL)
    nets = ["high" if level else "0" for level in levels]
    digital = [f"d_{name}" for name in OVERRIDE_NAMES]
    fine = [f"fine{unit}" for unit in range(63, -1, -1)]

    drivers = [f"xout_{name} {name} {name}_out vdd 0  sg13g2_buf_1" for name in
               [f"frac{bit}" for bit in range(7, -1, -1)] + ["load", "sdm_rst_b"]]
    drivers += [f"cw_{name} {name} 0 2f  $ wire estimate" for name in
                [f"frac{bit}" for bit in range(7, -1, -1)] + ["load", "sdm_rst_b"]]
    drivers += [f"rout_{name} {name}_out {name} 1k" for name in fine]

    integral = [f"integral{bit}" for bit in range(INTEGRAL_BITS - 1, -1, -1)]

    reset_release = RESET_CYCLES * REFERENCE_PERIOD + 0.5 * REFERENCE_PERIOD
    manual_release = (RESET_CYCLES + MANUAL_CYCLES) * REFERENCE_PERIOD + 0.5 * REFERENCE_PERIOD
    return spice.body(
        "loop.sp",
        root=spice.project_root(),
        dco_params=dco_text(parameters, phase0, phase_release(ref_delay)),
        ref_delay=f"{ref_delay:.12g}",
        window_a=f"{ref_delay + pin_delay - 40e-12:.12g}",
        window_b=f"{ref_delay + pin_delay + 41.2e-12:.12g}",
        vvp=image,
        override_nets=wrapped(nets),
        override_digital=wrapped(digital),
        fine_digital=wrapped([f"d_{name}" for name in fine]),
        array_digital=wrapped([f"d_array_{name}" for name in fine]),
        array_flops="\n".join(f"aarray_{name} d_{name} d_array_clock NULL NULL d_array_{name} NULL array_flop"
                              for name in fine),
        array_clock_delay=f"{array_clock_delay(fine_delay_s):.5g}",
        fine_outputs=wrapped([f"{name}_out" for name in fine]),
        integral_digital=wrapped([f"d_{name}" for name in integral]),
        integral_outputs=wrapped(integral),
        integral_saves=wrapped([f"v({name})" for name in integral], 8),
        output_drivers="\n".join(drivers),
        stdcells=stdcells(),
        reset_release=f"{reset_release:.12g}",
        reset_release_end=f"{reset_release + 23.7e-12:.12g}",
        manual_release=f"{manual_release:.12g}",
        manual_release_end=f"{manual_release + 23.7e-12:.12g}",
        step="1p",
        stop=f"{stop:.12g}",
        maxstep=MAX_STEP,
        reltol=RELTOL,
    )


# ------------------------------------------------------------------------------
# Detector balance
# ------------------------------------------------------------------------------

SWEEP_HZ = 1.5e6
SWEEP_START = 20e-12
SWEEP_CYCLES = 100
SWEEP_SKIP = 2
EDGE_CYCLES = 4
EDGE_SHARE = 0.7
EDGE_RUNS = 6
EDGE_TOLERANCE = 0.05
SKEW_TOLERANCE = 0.3e-12
DECISION_DELAY = 1e-9


def balance_point(errors, decisions):
    """Phase error that best splits late decisions (1) from early ones (0).

    The cycles are sorted by error and split where the fewest decisions fall on the
    wrong side, and the balance point is midway between the two errors at the split.
    More than a fifth of the decisions on the wrong side means a detector that does
    not follow the phase, and fails.
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.shape != decisions.shape or errors.size < 4:
        raise measure.MeasureError("errors and decisions must be equal arrays of four or more")
    if not np.all(np.isfinite(errors)) or not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("errors must be finite and decisions 0 or 1")
    order = np.argsort(errors)
    ranked = decisions[order]
    if ranked.min() == ranked.max():
        raise measure.MeasureError("every decision is the same, so the sweep missed the balance point")

    # wrong[k]: late decisions among the k lowest errors plus early ones above them
    late_below = np.concatenate(([0], np.cumsum(ranked)))
    early_above = np.concatenate((np.cumsum((1 - ranked)[::-1])[::-1], [0]))
    wrong = late_below + early_above
    split = int(np.argmin(wrong[1:-1])) + 1
    if wrong[split] > 0.2 * errors.size:
        raise measure.MeasureError(f"{wrong[split]} of {errors.size} decisions disagree with the "
                                   "phase error at the best split")
    return 0.5 * (errors[order][split - 1] + errors[order][split])


def levels_at(time, values, instants, threshold):
    return (np.interp(instants, time, values) > threshold).astype(int)


def detector_run(parameters, vdd, cycles, sweep_hz, start, name, frozen=False,
                 pin_delay=REFERENCE_PIN_DELAY):
    """Phase-domain DCO at the preset word, fast by sweep_hz, into the detector.

    With frozen set, the excess phase is held for the whole run. The decision
    window is placed about the ref pin's edge, pin_delay after the source ramp starts.
    """
    fine = fit.FineFit(parameters.f_base, parameters.unit_hz, parameters.unit_curve_hz)
    swept = dataclasses.replace(
        parameters, f_base=parameters.f_base + TARGET_HZ - fine.frequency(parameters.word) + sweep_hz)
    levels = {f"fine{unit}": int(unit < parameters.word) for unit in range(64)}
    levels["dither"] = 0
    ref_delay = reference_delay(parameters)
    wave = f"{name}.txt"
    body = spice.body(
        "loop_detector.sp",
        root=spice.project_root(),
        stdcells=stdcells(),
        fine_nets=wrapped([f"fine{unit}" for unit in range(63, -1, -1)]),
        dco_params=dco_text(swept, -start * TARGET_HZ, 1.0 if frozen else 0.0),
        controls=control_lines(levels),
        ref_delay=f"{ref_delay:.12g}",
        window_a=f"{ref_delay + pin_delay - 40e-12:.12g}",
        window_b=f"{ref_delay + pin_delay + 41.2e-12:.12g}",
        stop=f"{ref_delay + (cycles + 0.6) * REFERENCE_PERIOD:.12g}",
        maxstep=MAX_STEP,
        reltol=RELTOL,
        wave=wave,
    )
    spice.run(spice.deck(f"JASIL loop {name}", body), name)
    return measure.read_wrdata(spice.workdir() / wave, ["v(ref)", "v(fb)", "v(fb_b)", "v(pd_q)"])


def match_edge(parameters, vdd):
    """Source edges, fb_b skew and output resistor that give fb and fb_b the
    transistor chain's edges at the detector.

    A first run shows how much the output resistor and the detector's input add to
    the source edge, and that is removed in quadrature. Where it alone exceeds
    EDGE_SHARE of the target, the resistor is scaled down. The edges are then
    scaled and the skew shifted until the fb rise time, the fb_b fall time and the
    fb_b skew at the detector are within EDGE_TOLERANCE and SKEW_TOLERANCE.
    """
    target = parameters.edge
    target_fall = parameters.edge_fb_b
    target_skew = parameters.skew_fb_b
    data = detector_run(parameters, vdd, EDGE_CYCLES, 0.0, 0.0, "loop_edge")
    seen = rise_time(data["time"], data["v(fb)"], 0.1 * vdd, 0.9 * vdd)
    load = math.sqrt(max(seen * seen - target * target, 0.0))
    r_out = parameters.r_out
    if load > EDGE_SHARE * target:
        r_out *= EDGE_SHARE * target / load
        load = EDGE_SHARE * target
    matched = dataclasses.replace(
        parameters, edge=math.sqrt(target * target - load * load),
        edge_fb_b=math.sqrt(max(target_fall * target_fall - load * load, 0.25 * target_fall * target_fall)),
        r_out=r_out)

    for attempt in range(EDGE_RUNS):
        data = detector_run(matched, vdd, EDGE_CYCLES, 0.0, 0.0, f"loop_edge{attempt}")
        seen = rise_time(data["time"], data["v(fb)"], 0.1 * vdd, 0.9 * vdd)
        skew, fall = fall_skew(data["time"], data["v(fb)"], data["v(fb_b)"], vdd)
        if (abs(seen / target - 1) <= EDGE_TOLERANCE and abs(fall / target_fall - 1) <= EDGE_TOLERANCE
                and abs(skew - target_skew) <= SKEW_TOLERANCE):
            return matched
        scale = target / seen
        matched = dataclasses.replace(
            matched, edge=matched.edge * scale, edge_fb_b=matched.edge_fb_b * target_fall / fall,
            skew_fb_b=matched.skew_fb_b + target_skew - skew, r_out=matched.r_out * scale)
    raise LoopError(f"fb rise {seen * 1e12:.1f} ps, fb_b fall {fall * 1e12:.1f} ps and skew "
                    f"{skew * 1e12:.2f} ps do not reach {target * 1e12:.1f}, {target_fall * 1e12:.1f} and "
                    f"{target_skew * 1e12:.2f} ps in {EDGE_RUNS} runs")


def alignment(parameters, vdd):
    """Phase error with phase0 at zero, the fb rise time the detector sees, and the
    delay from the start of the reference source's ramp to the ref pin."""
    data = detector_run(parameters, vdd, EDGE_CYCLES, 0.0, 0.0, "loop_align", frozen=True)
    reference, errors = phase_record(data, vdd)
    seen = rise_time(data["time"], data["v(fb)"], 0.1 * vdd, 0.9 * vdd)
    pin = np.median((reference - reference_delay(parameters)) % REFERENCE_PERIOD)
    skew, fall = fall_skew(data["time"], data["v(fb)"], data["v(fb_b)"], vdd)
    print(f"fb_b_skew_model_ps = {skew * 1e12:.4g}")
    print(f"fb_b_fall_model_ps = {fall * 1e12:.4g}")
    return float(np.median(errors[1:])), seen, float(pin)


def sweep_span():
    """Change of the phase error over one detector sweep, in seconds."""
    return SWEEP_CYCLES * SWEEP_HZ * REFERENCE_PERIOD / TARGET_HZ


def detector_switch(parameters, vdd, aligned, falling, pin_delay=REFERENCE_PIN_DELAY):
    """Phase error at which the detector's decision changes in one sweep direction.

    A falling sweep starts SWEEP_START late and ends early, a rising one covers the
    same span the other way, whatever the alignment of the unshifted model.
    """
    if falling:
        data = detector_run(parameters, vdd, SWEEP_CYCLES, SWEEP_HZ, SWEEP_START - aligned, "loop_detector",
                            pin_delay=pin_delay)
    else:
        data = detector_run(parameters, vdd, SWEEP_CYCLES, -SWEEP_HZ, SWEEP_START - sweep_span() - aligned,
                            "loop_detector_rising", pin_delay=pin_delay)
    reference, errors = phase_record(data, vdd)
    decisions = levels_at(data["time"], data["v(pd_q)"], reference + DECISION_DELAY, vdd / 2)

    # the first decisions come from the latch's power-up state
    return balance_point(errors[SWEEP_SKIP:], decisions[SWEEP_SKIP:])


def detector_balance(parameters, vdd, aligned, pin_delay=REFERENCE_PIN_DELAY):
    """Balance point and hysteresis of the detector at its own inputs.

    A sweep from late to early changes the decision at one phase error and a sweep
    from early to late at another when the latch keeps its state near balance. The
    loop settles between the two, so the balance point is their midpoint and the
    hysteresis is how far the rising switch lies above the falling one.
    """
    falling, rising = together((detector_switch, (parameters, vdd, aligned, True, pin_delay)),
                               (detector_switch, (parameters, vdd, aligned, False, pin_delay)))
    return 0.5 * (falling + rising), rising - falling


def reference_delay(parameters):
    """Reference edges near the fb edges, kept off the whole-picosecond grid."""
    return round(parameters.delay_fb, 12) + 0.37e-12


# ------------------------------------------------------------------------------
# Phase-error record
# ------------------------------------------------------------------------------

def settling_figures(errors, last=RESIDUAL_CYCLES):
    """Initial error, mean and peak-to-peak of the last cycles, in seconds."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < last + 1:
        raise measure.MeasureError(f"{errors.size} cycles in the record, more than {last} needed")
    residual = measure.residual_pp(errors, last)
    return float(errors[0]), float(errors[-last:].mean()), residual


def early_share(decisions, window=SETTLE_WINDOW):
    """Share of early decisions (0) among the last window decisions."""
    decisions = np.asarray(decisions)
    if decisions.size < window:
        raise measure.MeasureError(f"{decisions.size} decisions, {window} needed")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise measure.MeasureError("decisions must be 0 or 1")
    return float(np.mean(decisions[-window:] == 0))


def integral_trend(words, window=SETTLE_WINDOW):
    """Trend figure of the integral word over the last window cycles.

    The window's steps (word changes from one cycle to the next) are split into two
    halves. In each half the net change is set against the bang-bang spread, the
    root-sum-square of its steps, which is how far the word would wander with the
    same steps in random order. The figure is the larger of the two ratios, so a
    word that rises and then falls within the window still reads as trending. A
    half without steps reads 0.
    """
    words = np.asarray(words, dtype=float)
    if words.size < window + 1:
        raise measure.MeasureError(f"{words.size} integral words, {window + 1} needed")
    if not np.all(np.isfinite(words)):
        raise measure.MeasureError("integral words must be finite")
    steps = np.diff(words[-(window + 1):])
    figure = 0.0
    for half in (steps[:window // 2], steps[window // 2:]):
        spread = math.sqrt(float(np.sum(half * half)))
        if spread > 0:
            figure = max(figure, abs(float(np.sum(half))) / spread)
    return figure


def settle_state(decisions, words):
    """Early share, trend figure and whether the record has settled.

    The record has settled when the early share of the last SETTLE_WINDOW decisions
    lies within SHARE_LOW to SHARE_HIGH and the integral word's trend figure is at
    most TREND_LIMIT.
    """
    share = early_share(decisions)
    trend = integral_trend(words)
    return share, trend, SHARE_LOW <= share <= SHARE_HIGH and trend <= TREND_LIMIT


def integral_words(data, vdd, instants):
    """Integral word read from its bits at the given instants."""
    word = np.zeros(len(instants))
    for bit in range(INTEGRAL_BITS):
        word += (1 << bit) * levels_at(data["time"], data[f"v(integral{bit})"], instants, vdd / 2)
    return word


def early_cycles(decisions):
    """First and last cycle of the record with an early decision."""
    early = np.flatnonzero(np.asarray(decisions) == 0)
    if early.size == 0:
        raise measure.MeasureError("the record holds no early decision")
    return int(early[0]), int(early[-1])


def dither_phase(time, dither, fraction_word, vdd, dither_hz, instants):
    """Phase that the modulator's quantisation adds at each fb edge, in seconds of fb time.

    The modulator's bit runs the DCO dither_hz fast while high, one value or one
    a sample. Its duty, less the word it has loaded (fraction_word / 256),
    integrates to the phase that the modulator alone adds. fb reads the phase one
    chain delay late, so the instants are the fb edges less that delay. A fast DCO
    moves fb earlier, so the contribution to the phase error has the opposite sign.
    """
    time = np.asarray(time, dtype=float)
    excess = (np.asarray(dither, dtype=float) / vdd - np.asarray(fraction_word, dtype=float) / 256.0) \
        * np.broadcast_to(np.asarray(dither_hz, dtype=float), time.shape)
    cumulative = np.concatenate(([0.0], np.cumsum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time))))
    at_edges = np.interp(instants, time, cumulative)
    return -(at_edges - at_edges[0]) / TARGET_HZ


def fraction_word(data, vdd):
    """Word held in the modulator's input register, bit 0 up."""
    word = np.zeros_like(data["time"])
    for bit in range(8):
        word += (1 << bit) * (data[f"v(xmod.b{bit})"] > vdd / 2)
    return word


def write_record(path, cycles, reference, errors, dither, decisions, words):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "ref_ns", "error_ps", "dither_ps", "late", "integral"])
        for cycle, edge, error, phase, late, word in zip(cycles, reference, errors, dither, decisions, words):
            writer.writerow([cycle, f"{edge * 1e9:.6f}", f"{error * 1e12:.5f}", f"{phase * 1e12:.5f}",
                             int(late), f"{word:.10g}"])


# ------------------------------------------------------------------------------
# Model agreement
# ------------------------------------------------------------------------------

SMOOTH_HALF = 4
LOAD_CYCLES = 8


@dataclasses.dataclass
class Agreement:
    step: float
    run_crossing: int
    model_crossing: int
    run_slew: float
    model_slew: float
    rms: float
    error_pct: float


def dither_slope(dither, skip=LOAD_CYCLES):
    """Least-squares slope of the dither contribution from cycle skip on, in seconds a cycle."""
    dither = np.asarray(dither, dtype=float)
    if dither.size < skip + 2 or not np.all(np.isfinite(dither)):
        raise measure.MeasureError(f"a dither record of {dither.size} cycles has no slope")
    cycles = np.arange(dither.size)
    return float(np.polyfit(cycles[skip:], dither[skip:], 1)[0])


def without_drift(dither, skip=LOAD_CYCLES):
    """Dither contribution less its least-squares slope from cycle skip on.

    The removed part is a steady frequency offset of the modulator, which the
    integral path takes up like any other offset, and the zero-mean rest is the
    quantisation that the comparison removes.
    """
    slope = dither_slope(dither, skip)
    return np.asarray(dither, dtype=float) - slope * np.arange(len(dither))


def smoothed(values, half=SMOOTH_HALF):
    """Centred moving average over 2 * half + 1 cycles, the window cut short at the ends."""
    values = np.asarray(values, dtype=float)
    sums = np.concatenate(([0.0], np.cumsum(values)))
    index = np.arange(values.size)
    low = np.maximum(index - half, 0)
    high = np.minimum(index + half + 1, values.size)
    return (sums[high] - sums[low]) / (high - low)


def first_crossing(relative):
    """First cycle at which a record that starts off zero reaches or passes zero."""
    sign = np.sign(relative[0])
    passed = np.flatnonzero(relative * sign <= 0)
    if passed.size == 0:
        raise measure.MeasureError("the phase error never crosses its settled value")
    return int(passed[0])


# A model whose first crossing comes more than 20 % after the run's misses the
# agreement row whatever its shape, so the record need not wait for it.
MODEL_CROSSING_SLACK = 1.2


def record_needed(errors, dither, last=RESIDUAL_CYCLES, slack=MODEL_CROSSING_SLACK):
    """Cycles a settling record needs before the step comparison can be made.

    The record, less its dither contribution and taken about the mean of its last
    cycles, must reach its first zero crossing, leave room for a model crossing up
    to slack times later, and hold last cycles after that. A record that has not
    crossed yet needs at least one cycle more than it holds.
    """
    errors = np.asarray(errors, dtype=float)
    dither = np.asarray(dither, dtype=float)
    if errors.ndim != 1 or errors.size != dither.size or errors.size < 2 * last:
        raise measure.MeasureError(f"records of {errors.size} and {dither.size} cycles cannot be "
                                   f"judged, {2 * last} or more of each needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(dither))):
        raise measure.MeasureError("the records must be finite")
    cleaned = errors - without_drift(dither)
    relative = smoothed(cleaned - cleaned[-last:].mean())
    try:
        crossing = first_crossing(relative)
    except measure.MeasureError:
        return errors.size + 1
    return max(math.ceil(slack * crossing) + last, 2 * last)


def step_agreement(run_errors, model_errors, last=RESIDUAL_CYCLES):
    """Agreement of the model's step response with the settling run's.

    Both records start at the step's edge, have the dither contribution removed and
    are taken about the mean of their own last cycles. What is left of the dither
    after its removal is averaged out over 2 * SMOOTH_HALF + 1 cycles. The error is
    the larger of the difference in the cycle of the first zero crossing, against
    the run's, and the rms difference over the cycles up to the later crossing,
    against the step.
    """
    records = []
    for name, errors in (("run", run_errors), ("model", model_errors)):
        errors = np.asarray(errors, dtype=float)
        if errors.ndim != 1 or errors.size < 2 * last:
            raise measure.MeasureError(f"the {name} record holds {errors.size} cycles, "
                                       f"{2 * last} or more needed")
        if not np.all(np.isfinite(errors)):
            raise measure.MeasureError(f"the {name} record must be finite")
        records.append(smoothed(errors - errors[-last:].mean()))
    run, model = records
    step = float(run[0])
    if step == 0 or np.sign(model[0]) != np.sign(step):
        raise measure.MeasureError(f"the records start at {run[0]:.4g} and {model[0]:.4g} s about "
                                   "their settled values, not on one side")
    run_crossing, model_crossing = first_crossing(run), first_crossing(model)
    span = max(run_crossing, model_crossing)
    if span == 0:
        raise measure.MeasureError("the records cross zero at their first cycle")
    if span > min(run.size, model.size) - last:
        raise measure.MeasureError(f"the first crossing at cycle {span} lies inside the last {last} "
                                   "cycles, so a record has not settled")
    rms = math.sqrt(float(np.mean((run[:span] - model[:span]) ** 2)))
    timing = abs(model_crossing - run_crossing) / max(run_crossing, 1)
    return Agreement(
        step=step, run_crossing=run_crossing, model_crossing=model_crossing,
        run_slew=abs(step) / max(run_crossing, 1), model_slew=abs(float(model[0])) / max(model_crossing, 1),
        rms=rms, error_pct=100 * max(timing, rms / abs(step)),
    )


def decision_latency(time, drive, reference, decisions, vdd):
    """Median delay from a reference edge to the proportional drive's switching.

    Only cycles whose decision differs from the one before switch the drive, and
    the first drive crossing within half a reference period of the edge counts.
    """
    time = np.asarray(time, dtype=float)
    crossings = measure.crossings(time, np.asarray(drive, dtype=float), vdd / 2, "both")
    delays = []
    for cycle in range(1, len(decisions)):
        if decisions[cycle] == decisions[cycle - 1]:
            continue
        inside = (crossings > reference[cycle]) & (crossings < reference[cycle] + REFERENCE_PERIOD / 2)
        after = crossings[inside]
        if after.size:
            delays.append(after[0] - reference[cycle])
    if not delays:
        raise measure.MeasureError("no decision change switched the proportional drive")
    return float(np.median(delays))


def modulator_offset(dither, skip=LOAD_CYCLES):
    """Frequency by which the modulator runs its dither unit above its word, in Hz.

    The dither contribution to the fb edge (seconds, one value a cycle) changes
    by -offset / f * T_ref a cycle for a steady offset, since a fast DCO moves fb
    earlier; the slope is fitted from cycle skip on.
    """
    return -dither_slope(dither, skip) * TARGET_HZ / REFERENCE_PERIOD


def model_step(gear_fit, cycles, lead=RELEASE_LEAD):
    """Final-gear model's record of the settling run's step, dither contribution removed.

    The model is built from the small fit alone. Its first recorded edge lies
    INITIAL_ERROR late of its own settled phase, and its modulator runs through
    the step. The deck's first edge lies INITIAL_ERROR late of the balance from its
    sweep, its best estimate of where it will settle.

    Like the deck's logic, the model starts from the fit's preset word, and its
    modulator runs lead cycles before the step, as long as the deck's runs before
    its record, so that the integral word sits where the deck's does within the
    byte that the modulator takes. After a long lock it sits anywhere in that
    byte, and how soon its rise after the step carries into the next byte moves
    the first crossing by up to a fifth.
    """
    from jasil.model import figures, gear

    params = gear.final_gear_parameters(gear_fit, random_sources=False)
    fraction = int(gear_fit["dco"]["fraction"]) / (1 << fit.FRACTION_BITS)
    record = figures.settled_step(params, error_s=INITIAL_ERROR, cycles=cycles, fraction=fraction,
                                  lock_cycles=lead)
    errors = np.asarray(record["phase_error_s"], dtype=float)
    dither = np.asarray(record["dither_s"], dtype=float)
    if errors.size != cycles or dither.size != cycles:
        raise LoopError(f"the model returned {errors.size} cycles, {cycles} asked for")
    return errors - without_drift(dither), record


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def release_time():
    return (RESET_CYCLES + MANUAL_CYCLES) * REFERENCE_PERIOD + 0.5 * REFERENCE_PERIOD


def phase_release(ref_delay):
    """Time at which the model's excess phase is let go.

    It is 0.1 ns before the first reference edge of the record. fb reads the phase
    one chain delay late, so the first recorded edge still sees phase0 alone.
    """
    cycles = math.ceil((release_time() - ref_delay) / REFERENCE_PERIOD)
    return ref_delay + cycles * REFERENCE_PERIOD - PHASE_LEAD


WAVE_NETS = (["v(ref)", "v(fb)", "v(pd_q)", "v(dec)", "v(dither_unit)", "v(clk500)", "v(sdm_rst_b)",
              "v(manual)", "v(xdco.x)", "v(xdco.drive)"] + [f"v(frac{bit})" for bit in range(8)]
             + [f"v(xmod.b{bit})" for bit in range(8)]
             + [f"v(integral{bit})" for bit in range(INTEGRAL_BITS)])
CHECK_NETS = ["v(ref)", "v(pd_q)"] + [f"v(integral{bit})" for bit in range(INTEGRAL_BITS)]
STEP_NETS = (["v(ref)", "v(fb)", "v(dither_unit)"] + [f"v(xmod.b{bit})" for bit in range(8)]
             + [f"v(integral{bit})" for bit in range(FRACTION_BITS, INTEGRAL_BITS)])
CODE_NETS = [f"v(coarse{bit})" for bit in range(4)] + [f"v(kp{bit})" for bit in range(5)]


def record_edges(ref_delay, count):
    """Reference edges of the first count cycles of the record."""
    first = math.ceil((release_time() - ref_delay) / REFERENCE_PERIOD)
    return ref_delay + (first + np.arange(count)) * REFERENCE_PERIOD


def step_record(data, parameters, vdd):
    """Phase error and dither contribution at each reference edge after the release."""
    reference_all, errors = phase_record(data, vdd)
    keep = reference_all >= release_time()
    reference, errors = reference_all[keep], errors[keep]
    dither = dither_phase(data["time"], data["v(dither_unit)"], fraction_word(data, vdd), vdd,
                          carry_step_hz(parameters, fine_counts(data, vdd)),
                          reference + errors - parameters.delay_fb)
    return errors, dither


def run_settle(parameters, image, vdd, phase0, ref_delay, name, fine_delay_s,
               pin_delay=REFERENCE_PIN_DELAY):
    """Settling run in chunks of CHUNK_CYCLES until the record has settled and is long
    enough for the step comparison (record_needed).

    Every chunk ends 0.6 of a cycle after a reference edge, so the last edge of the
    record has its fb edge, decision and integral word. A record that has not settled
    by SETTLE_CAP cycles fails. The array shows the fine word fine_delay_s after
    the falling fb edge that takes it.
    """
    stop = record_edges(ref_delay, SETTLE_CAP)[-1] + 0.7 * REFERENCE_PERIOD
    body = settle_body(parameters, image, vdd, phase0, ref_delay, stop, fine_delay_s, pin_delay)
    session = spice.Session(spice.deck(f"JASIL loop {name}", body), name)
    try:
        for cycles in range(CHUNK_CYCLES, SETTLE_CAP + 1, CHUNK_CYCLES):
            session.advance(record_edges(ref_delay, cycles)[-1] + 0.6 * REFERENCE_PERIOD)
            if cycles <= SETTLE_WINDOW:
                continue
            data = measure.read_wrdata(session.write(f"{name}_check.txt", CHECK_NETS), CHECK_NETS)
            reference = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")
            reference = reference[reference >= release_time()]
            if reference.size != cycles:
                raise LoopError(f"{reference.size} reference edges in a record of {cycles} cycles")
            instants = reference + DECISION_DELAY
            decisions = levels_at(data["time"], data["v(pd_q)"], instants, vdd / 2)
            share, trend, settled = settle_state(decisions, integral_words(data, vdd, instants))
            print(f"chunk {cycles:4d} cycles: early share {100 * share:5.1f} %, trend {trend:6.2f}",
                  file=sys.stderr, flush=True)
            if settled:
                step = measure.read_wrdata(session.write(f"{name}_step.txt", STEP_NETS), STEP_NETS)
                needed = record_needed(*step_record(step, parameters, vdd))
                print(f"chunk {cycles:4d} cycles: settled, the step comparison needs {needed} cycles",
                      file=sys.stderr, flush=True)
                if cycles >= needed:
                    break
        else:
            raise LoopError(f"the loop did not settle within {SETTLE_CAP} cycles: early share "
                            f"{100 * share:.1f} %, trend figure {trend:.2f}, settled {settled}")
        wave = session.write(f"{name}.txt", WAVE_NETS)
        codes = session.write(f"{name}_codes.txt", CODE_NETS)
        session.send("rusage all")
        session.close()
    except BaseException:
        session.kill()
        raise
    return measure.read_wrdata(wave, WAVE_NETS), measure.read_wrdata(codes, CODE_NETS), cycles


def phase_record(data, vdd):
    time = data["time"]
    reference = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    feedback = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    reference = reference[reference < time[-1] - REFERENCE_PERIOD / 2]
    return reference, measure.phase_error(reference, feedback)


def check_codes(codes, parameters, vdd):
    last = {name: values[-1] > vdd / 2 for name, values in codes.items() if name != "time"}
    band = sum(int(last[f"v(coarse{bit})"]) << bit for bit in range(4))
    kp = sum(int(last[f"v(kp{bit})"]) << bit for bit in range(5))
    if band != parameters.band or kp != KP_FINAL:
        raise LoopError(f"logic ends at band {band}, kp {kp}; the DCO was fitted at band "
                        f"{parameters.band}, kp {KP_FINAL}")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir()

    # Small fit
    # The DCO points, the arrival of the fine word and the dither and the
    # detector deck run at once. The model compared with the run is built from
    # this fit alone, and its step runs without random sources, so the noise
    # decks are left out.
    from jasil_bench import final_gear

    gear_fit = final_gear.small_fit(corner, random_sources=False)
    final_gear.write(gear_fit, folder)
    fit_cpu = cpu_seconds()
    delays = {key: gear_fit["logic"][key] for key in ("fine_delay_s", "dither_delay_s")}
    array_clock_delay(delays["fine_delay_s"])
    print(f"fine_delay_ps = {delays['fine_delay_s'] * 1e12:.4g}")
    print(f"dither_delay_ps = {delays['dither_delay_s'] * 1e12:.4g}")
    print(f"gear_latency_ps = {gear_fit['detector']['latency_s'] * 1e12:.4g}")
    print(f"gear_offset_ps = {gear_fit['detector']['offset_s'] * 1e12:.4g}")
    print(f"gear_window_ps = {gear_fit['detector']['window_s'] * 1e12:.4g}")
    parameters = fit.DcoParameters(**gear_fit["dco"])
    chain = parameters
    parameters = match_edge(parameters, vdd)
    aligned, model_edge, pin_delay = alignment(parameters, vdd)
    for name, value in parameters.as_dict().items():
        print(f"fit_{name} = {value:.9g}")
    print(f"fb_edge_chain_ps = {chain.edge * 1e12:.4g}")
    print(f"fb_b_skew_chain_ps = {chain.skew_fb_b * 1e12:.4g}")
    print(f"fb_b_fall_chain_ps = {chain.edge_fb_b * 1e12:.4g}")
    print(f"fb_edge_model_ps = {model_edge * 1e12:.4g}")
    print(f"ref_pin_delay_ps = {pin_delay * 1e12:.4g}")

    image = build_logic(folder, parameters.band, parameters.word, parameters.fraction, KP_FINAL)
    ref_delay = reference_delay(parameters)
    balance, hysteresis = detector_balance(parameters, vdd, aligned, pin_delay)
    detector_cpu = cpu_seconds() - fit_cpu
    start = release_time()

    # Starting phase
    # The model's excess phase is held until just before the first recorded cycle,
    # which therefore starts from the alignment of the frozen run less phase0.
    phase0 = (aligned - balance - INITIAL_ERROR) * TARGET_HZ

    data, codes, cycles = run_settle(parameters, image, vdd, phase0, ref_delay, "loop",
                                     delays["fine_delay_s"], pin_delay)
    record_cpu = cpu_seconds() - fit_cpu - detector_cpu
    check_codes(codes, parameters, vdd)
    reference_all, errors = phase_record(data, vdd)
    keep = reference_all >= start
    first_record = int(np.argmax(keep))
    reference, errors = reference_all[keep], errors[keep]
    if reference.size != cycles:
        raise LoopError(f"{reference.size} cycles in the final record, {cycles} expected")

    initial, final_mean, residual = settling_figures(errors)
    dither = dither_phase(data["time"], data["v(dither_unit)"], fraction_word(data, vdd), vdd,
                          carry_step_hz(parameters, fine_counts(data, vdd)),
                          reference + errors - parameters.delay_fb)
    instants = reference + DECISION_DELAY
    decisions = levels_at(data["time"], data["v(pd_q)"], instants, vdd / 2)
    words = integral_words(data, vdd, instants)
    share, trend, settled = settle_state(decisions, words)
    if not settled:
        raise LoopError(f"final record reads early share {100 * share:.1f} %, trend {trend:.2f}")
    first_early, last_early = early_cycles(decisions)
    write_record(folder / "loop_phase.csv", range(errors.size), reference, errors, dither, decisions, words)

    # Modulator release
    # Counted from the first cycle of the record, at the reference edge just before
    # sdm_rst_b rises, which is the loop-clock edge that releases it.
    release = measure.crossings(data["time"], data["v(sdm_rst_b)"], vdd / 2, "rise")
    if release.size != 1:
        raise LoopError(f"sdm_rst_b rose {release.size} times, once expected")
    modulator_cycle = int(np.searchsorted(reference_all, release[0], side="right")) - 1 - first_record

    spice.emit("settle_residual_pp_ps", residual * 1e12)
    spice.emit("settle_early_pct", share * 100)
    spice.emit("settle_trend", trend)
    spice.emit("settle_cycles", cycles)
    spice.emit("initial_error_ps", initial * 1e12)
    spice.emit("detector_balance_ps", balance * 1e12)
    spice.emit("detector_hysteresis_ps", hysteresis * 1e12)
    spice.emit("final_mean_ps", final_mean * 1e12)
    spice.emit("first_early_cycle", first_early)
    spice.emit("last_early_cycle", last_early)
    spice.emit("modulator_release_cycle", modulator_cycle)
    spice.emit("cpu_fit_s", fit_cpu)
    spice.emit("cpu_detector_s", detector_cpu)
    spice.emit("cpu_record_s", record_cpu)
    (folder / "loop_cpu.txt").write_text(
        f"fit_cpu_s {fit_cpu:.1f}\ndetector_cpu_s {detector_cpu:.1f}\nrecord_cpu_s {record_cpu:.1f}\n")

    # Model comparison
    # A comparison that cannot be made prints its reason and no figure, so the
    # agreement row fails while the settling rows keep their figures.
    try:
        if modulator_cycle > -MODULATOR_LEAD:
            raise LoopError(f"the modulator left reset at cycle {modulator_cycle} of the record, "
                            f"less than {MODULATOR_LEAD} cycles before the step")
        if modulator_cycle != -RELEASE_LEAD:
            raise LoopError(f"the modulator left reset at cycle {modulator_cycle} of the record, "
                            f"where the model's runs from cycle {-RELEASE_LEAD}")
        # the run's latency and modulator offset are its own figures, never model inputs
        latency = decision_latency(data["time"], data["v(xdco.drive)"], reference, decisions, vdd)
        spice.emit("modulator_offset_khz", modulator_offset(dither) / 1e3)
        cleaned = errors - without_drift(dither)
        model, record = model_step(gear_fit, cleaned.size)
        agreement = step_agreement(cleaned, model)
        write_record(folder / "loop_model.csv", range(model.size), reference, record["phase_error_s"],
                     record["dither_s"], record["decision"], record["word"])
    except (measure.MeasureError, LoopError, ValueError) as error:
        print(f"model comparison failed: {error}", file=sys.stderr)
        return

    spice.emit("decision_latency_ps", latency * 1e12)
    spice.emit("model_step_ps", agreement.step * 1e12)
    spice.emit("model_reference_step_ps", record["step_s"] * 1e12)
    spice.emit("model_crossing_run", agreement.run_crossing)
    spice.emit("model_crossing_model", agreement.model_crossing)
    spice.emit("model_slew_run_ps", agreement.run_slew * 1e12)
    spice.emit("model_slew_model_ps", agreement.model_slew * 1e12)
    spice.emit("model_rms_ps", agreement.rms * 1e12)
    spice.emit("model_error_pct", agreement.error_pct)


if __name__ == "__main__":
    spice.main(run)
