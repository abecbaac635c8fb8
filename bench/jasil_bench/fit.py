# ==============================================================================
# fit.py  Behavioural DCO parameters from block bench points
# ==============================================================================

import math
from dataclasses import dataclass, asdict

import numpy as np

FINE_UNITS = 64
FINE_WORD_MAX = 63
FRACTION_BITS = 16


class FitError(ValueError):
    pass


@dataclass
class FineFit:
    f_base: float
    unit_hz: float
    unit_curve_hz: float

    def frequency(self, word):
        return self.f_base + self.unit_hz * word + self.unit_curve_hz * word * word

    def unit_at(self, word):
        """Step from word to word + 1."""
        return self.unit_hz + self.unit_curve_hz * (2 * word + 1)


@dataclass
class Preset:
    word: int
    fraction: int
    error_hz: float


@dataclass
class DcoParameters:
    band: int
    f_base: float
    unit_hz: float
    unit_curve_hz: float
    dither_hz: float
    pstep_hz: float
    delay_fb: float
    delay_500: float
    edge: float
    skew_fb_b: float
    edge_fb_b: float
    word: int
    fraction: int
    preset_error_hz: float
    r_out: float = 2.5e3
    dither_ratio: float = None

    def as_dict(self):
        return asdict(self)


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError(f"{what} must be finite and non-empty")
    return values


def _positive(value, what):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise FitError(f"{what} must be positive, not {value}")
    return value


# ------------------------------------------------------------------------------
# Fine word
# ------------------------------------------------------------------------------

def fit_fine(words, frequencies):
    """Frequency against fine word, f = f_base + unit * N + curve * N^2.

    Two words give a straight line, three or more a least-squares parabola. The
    frequency must rise with the word, as a high fine bit lowers the capacitance.
    """
    words = _finite(words, "fine words")
    frequencies = _finite(frequencies, "frequencies")
    if words.shape != frequencies.shape:
        raise FitError("one frequency is needed for each fine word")
    if len(set(words.tolist())) != words.size:
        raise FitError("fine words must be distinct")
    if np.any(words < 0) or np.any(words > FINE_UNITS) or np.any(words != np.round(words)):
        raise FitError(f"fine words must be whole numbers from 0 to {FINE_UNITS}")
    if words.size < 2:
        raise FitError("at least two fine words are needed")

    order = np.argsort(words)
    if np.any(np.diff(frequencies[order]) <= 0):
        raise FitError("frequency does not rise with the fine word")

    if words.size == 2:
        unit = (frequencies[order][1] - frequencies[order][0]) / (words[order][1] - words[order][0])
        fit = FineFit(float(frequencies[order][0] - unit * words[order][0]), float(unit), 0.0)
    else:
        curve, unit, base = np.polyfit(words, frequencies, 2)
        fit = FineFit(float(base), float(unit), float(curve))

    steps = [fit.unit_at(word) for word in range(FINE_WORD_MAX + 1)]
    if min(steps) <= 0:
        raise FitError("fitted fine step turns negative inside the range")
    return fit


def fine_range(fit, dither_hz=0.0):
    """Lowest and highest average frequency that the logic can reach in a band."""
    return fit.frequency(0), fit.frequency(FINE_WORD_MAX) + dither_hz


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def choose_band(mid_frequencies, target):
    """Band whose frequency at mid-scale is nearest the target.

    mid_frequencies maps coarse code to frequency at fine word 32. Ties go to the
    lower code so that the choice does not depend on the order of the map.
    """
    if not mid_frequencies:
        raise FitError("no band frequencies given")
    target = _positive(target, "target")
    best = None
    for band, frequency in sorted(mid_frequencies.items()):
        if not (isinstance(band, int) and 0 <= band <= 15):
            raise FitError(f"coarse code {band!r} is not 0 to 15")
        frequency = _positive(frequency, f"band {band} frequency")
        distance = abs(frequency - target)
        if best is None or distance < best[1]:
            best = (band, distance)
    return best[0]


def next_band(band, frequency, target):
    """Neighbouring band across the target from a band measured at mid-scale."""
    step = 1 if frequency < target else -1
    neighbour = band + step
    if not 0 <= neighbour <= 15:
        raise FitError(f"band {band} is at the end of the coarse range and misses the target")
    return neighbour


def band_step(mid_frequencies):
    """Mean frequency step per coarse code from two or more bands at mid-scale."""
    if len(mid_frequencies) < 2:
        raise FitError("two bands are needed for a band step")
    bands = np.array(sorted(mid_frequencies), dtype=float)
    frequencies = np.array([mid_frequencies[band] for band in sorted(mid_frequencies)], dtype=float)
    _finite(frequencies, "band frequencies")
    step = np.polyfit(bands, frequencies, 1)[0]
    if step <= 0:
        raise FitError("frequency does not rise with the coarse code")
    return float(step)


def holds_target(fit, dither_hz, target):
    low, high = fine_range(fit, dither_hz)
    return low <= target < high


# ------------------------------------------------------------------------------
# Preset codes
# ------------------------------------------------------------------------------

def preset(fit, dither_hz, target):
    """Fine word and 16-bit fraction that put the average frequency on the target.

    The fraction is the duty cycle of the unit above the word, which the
    modulator drives, so it is scaled by that unit's measured dither step
    rather than by the fitted fine step at the word.
    """
    dither_hz = _positive(dither_hz, "dither step")
    target = _positive(target, "target")
    if not holds_target(fit, dither_hz, target):
        low, high = fine_range(fit, dither_hz)
        raise FitError(f"target {target:.6g} Hz is outside the fine range {low:.6g} to {high:.6g} Hz")

    word = 0
    while word < FINE_WORD_MAX and fit.frequency(word + 1) <= target:
        word += 1
    share = (target - fit.frequency(word)) / dither_hz
    if not 0 <= share < 1:
        raise FitError(f"fraction {share:.4f} at word {word} is outside [0, 1), so the dither "
                       "step does not bridge the fine step")
    scale = 1 << FRACTION_BITS
    fraction = min(int(round(share * scale)), scale - 1)
    error = fit.frequency(word) + dither_hz * fraction / scale - target
    return Preset(word, fraction, float(error))


# ------------------------------------------------------------------------------
# Integration correction
# ------------------------------------------------------------------------------

def trap_corrected(frequency, step):
    """Frequency of an LC tank before the phase lag of trapezoidal integration.

    A lossless tank integrated with a fixed step h runs at (2/h) atan(w h / 2), which
    is 0.13 % slow at 50 steps a cycle. The inverse is applied to a measured frequency.
    """
    frequency = _positive(frequency, "frequency")
    step = _positive(step, "time step")
    argument = math.pi * frequency * step
    if argument >= math.pi / 2:
        raise FitError("time step is too long for the frequency")
    return math.tan(argument) / (math.pi * step)


# ------------------------------------------------------------------------------
# Divider delays
# ------------------------------------------------------------------------------

def stage_delay(input_edges, output_edges):
    """Median delay from each output edge back to the latest input edge before it."""
    input_edges = _finite(input_edges, "input edges")
    output_edges = _finite(output_edges, "output edges")
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise FitError("edges must be strictly increasing")
    index = np.searchsorted(input_edges, output_edges) - 1
    keep = index >= 0
    if not np.any(keep):
        raise FitError("no output edge follows an input edge")
    return float(np.median(output_edges[keep] - input_edges[index[keep]]))


def chain_delay(edges_by_stage):
    """Sum of stage delays along a chain, from a list of edge arrays, input first."""
    if len(edges_by_stage) < 2:
        raise FitError("a chain needs an input and at least one output")
    return sum(stage_delay(a, b) for a, b in zip(edges_by_stage[:-1], edges_by_stage[1:]))
