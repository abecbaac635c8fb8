# ==============================================================================
# analysis.py  Measurements on model records
# ==============================================================================

import math

import numpy as np


class AnalysisError(ValueError):
    pass


def _samples(values, what, least=2):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise AnalysisError(f"{what} is not numeric") from None
    if values.ndim != 1 or values.size < least:
        raise AnalysisError(f"{what} needs at least {least} samples")
    if not np.all(np.isfinite(values)):
        raise AnalysisError(f"{what} holds a NaN or infinite sample")
    return values


# ------------------------------------------------------------------------------
# Sine response
# ------------------------------------------------------------------------------

def sine_response(values, sample_period_s, frequency_hz):
    """Amplitude and phase (rad, sine reference) of one tone in a uniform record.

    A constant and a straight trend are fitted along with the tone, so a slow
    drift of the loop does not leak into the amplitude.
    """
    values = _samples(values, "record", least=8)
    if not (sample_period_s > 0 and frequency_hz > 0):
        raise AnalysisError("sample period and frequency must be positive")
    if frequency_hz >= 0.5 / sample_period_s:
        raise AnalysisError("tone lies at or above the Nyquist frequency")
    duration = values.size * sample_period_s
    if frequency_hz * duration < 1.0:
        raise AnalysisError("record is shorter than one period of the tone")

    t = np.arange(values.size) * sample_period_s
    angle = 2 * math.pi * frequency_hz * t
    basis = np.column_stack((np.sin(angle), np.cos(angle), np.ones_like(t), t / duration))
    (sine, cosine, _, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


# ------------------------------------------------------------------------------
# Transfer curves
# ------------------------------------------------------------------------------

def corner_frequency(frequencies_hz, gains_db, level_db=-3.0):
    """First frequency where a falling gain crosses level_db, interpolated on log f."""
    frequencies = _samples(frequencies_hz, "frequencies")
    gains = _samples(gains_db, "gains")
    if frequencies.size != gains.size:
        raise AnalysisError("one gain is needed for each frequency")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0):
        raise AnalysisError("frequencies must be positive and rising")
    if gains[0] < level_db:
        raise AnalysisError(f"gain starts below {level_db} dB at the lowest frequency")
    below = np.nonzero(gains < level_db)[0]
    if below.size == 0:
        raise AnalysisError(f"gain never falls below {level_db} dB in the sweep")
    high = below[0]
    low = high - 1
    weight = (gains[low] - level_db) / (gains[low] - gains[high])
    log_f = (1 - weight) * math.log(frequencies[low]) + weight * math.log(frequencies[high])
    return math.exp(log_f)


def peaking_db(gains_db):
    """Largest gain above 0 dB, zero when the response never rises."""
    gains = _samples(gains_db, "gains", least=1)
    return max(0.0, float(gains.max()))


def peak_to_peak(values):
    return float(np.ptp(_samples(values, "record")))


def worst_case(cases, key, largest=True):
    """The case (a dict) with the largest or smallest value of key."""
    if not cases:
        raise AnalysisError("no cases to compare")
    values = [case[key] for case in cases]
    _samples(values, key, least=1)
    index = int(np.argmax(values) if largest else np.argmin(values))
    return cases[index]
