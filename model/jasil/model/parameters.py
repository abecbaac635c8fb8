# ==============================================================================
# parameters.py  Loop parameters from the fit file
# ==============================================================================

import dataclasses
import importlib
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

BANDS = 16
KP_CODES = 32
FINE_UNITS = 64
MID_BAND = 8
MID_WORD = 32
FINAL_KP = 3
FINAL_KI_SHIFT = 14
REFERENCE_FLOOR_DBC_HZ = -150.0
LEAST_DIVISION = 8
MOST_PIPELINE_CYCLES = 4
MOST_UNIT_SIGMA = 0.2


class ParameterError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _number(value, what, positive=False, allow_zero=True):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{what} must be a number, not {value!r}") from None
    if not math.isfinite(value):
        raise ParameterError(f"{what} must be finite, not {value}")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise ParameterError(f"{what} must be positive, not {value}")
    return value


def _array(value, what, shape=None):
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{what} is not a numeric array") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{what} must be finite and non-empty")
    if shape is not None and array.shape != shape:
        raise ParameterError(f"{what} has shape {array.shape}, not {shape}")
    return array


def _rising(array, what):
    if array.ndim != 1 or np.any(np.diff(array) <= 0):
        raise ParameterError(f"{what} must be a rising list")
    return array


def division_checked(value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"division must be a whole number, not {value!r}")
    if int(value) != value or value < LEAST_DIVISION or int(value) % 2:
        raise ParameterError(f"division {value} is refused: the edge loop takes an even whole "
                             f"number of {LEAST_DIVISION} or more")
    return int(value)


def pipeline_checked(value):
    whole = isinstance(value, (int, np.integer)) and not isinstance(value, bool)
    if not (whole and 0 <= value <= MOST_PIPELINE_CYCLES):
        raise ParameterError(f"pipeline_cycles {value!r} is refused: the decision pipeline "
                             f"takes a whole number of 0 to {MOST_PIPELINE_CYCLES} reference cycles")
    return int(value)


def split_latency(latency_cycles):
    """Whole pipeline cycles and the detector's own latency, in reference cycles.

    The detector's part must be positive, because the records read the fb
    edge that precedes the switch, and under half a cycle, so that the switch
    comes before the falling fb edge that retimes the decision.
    """
    latency = _number(latency_cycles, "latency_cycles")
    if not 0 < latency < MOST_PIPELINE_CYCLES + 0.5:
        raise ParameterError(f"latency_cycles {latency} is refused: the proportional latency must "
                             f"lie above 0 and under {MOST_PIPELINE_CYCLES + 0.5} reference cycles")
    pipeline = int(math.floor(latency))
    remainder = latency - pipeline
    if not 0 < remainder < 0.5:
        raise ParameterError(f"latency_cycles {latency} is refused: after {pipeline} whole cycles "
                             f"of pipeline it leaves {remainder:.3g} of a cycle to the detector, "
                             "whose own latency must lie above 0 and under 0.5 of a cycle")
    return pipeline, remainder


def _key(table, name, where):
    if not isinstance(table, dict) or name not in table:
        raise ParameterError(f"fit file lacks {where}{name}")
    return table[name]


def _logic(source):
    """The fit's logic group. A fit without it is refused, because a missing
    arrival time read as zero hides the skew between the fine word and the dither."""
    logic = source.get("logic")
    if not isinstance(logic, dict):
        raise ParameterError("fit file lacks the logic group (fine_delay_s and dither_delay_s, "
                             "measured from the fb edge); it is never taken as zero")
    missing = [name for name in ("fine_delay_s", "dither_delay_s") if name not in logic]
    if missing:
        raise ParameterError(f"fit file lacks logic.{' and logic.'.join(missing)}; "
                             "the logic's delays are never taken as zero")
    return logic


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass
class LoopParameters:
    reference_hz: float
    division: int
    temps_c: np.ndarray
    vdds_v: np.ndarray
    fine_points: np.ndarray
    freq_hz: np.ndarray
    dither_hz: float
    pstep_hz: float
    pstep_shift_hz: np.ndarray
    divider_delay_s: float
    divider_delay_tc_s_per_k: float
    detector_offset_s: float
    detector_window_s: float
    detector_latency_s: float
    dco_dbc_hz_1mhz: float
    detector_jitter_s: float
    divider_jitter_s: float
    reference_floor_dbc_hz: float = REFERENCE_FLOOR_DBC_HZ
    fine_delay_s: float = 0.0
    dither_delay_s: float = 0.0
    temp_c: float = 27.0
    vdd: float = 1.2
    kp: int = FINAL_KP
    ki_shift: int = FINAL_KI_SHIFT
    pipeline_cycles: int = 0
    corner: str = "plain"
    notes: list = field(default_factory=list)
    dither_ratio: float = None
    unit_scale: np.ndarray = None
    mismatch_draw: int = None

    def __post_init__(self):
        self.reference_hz = _number(self.reference_hz, "reference_hz", positive=True, allow_zero=False)
        self.division = division_checked(self.division)
        self.pipeline_cycles = pipeline_checked(self.pipeline_cycles)
        self.temps_c = _rising(_array(self.temps_c, "temps_c"), "temps_c")
        self.vdds_v = _rising(_array(self.vdds_v, "vdds_v"), "vdds_v")
        self.fine_points = _rising(_array(self.fine_points, "fine_points"), "fine_points")
        if self.fine_points[0] > 0 or self.fine_points[-1] < FINE_UNITS - 1:
            raise ParameterError("fine_points must span 0 to 63")
        shape = (self.temps_c.size, self.vdds_v.size, BANDS, self.fine_points.size)
        self.freq_hz = _array(self.freq_hz, "freq_hz", shape)
        if np.any(self.freq_hz <= 0):
            raise ParameterError("freq_hz must be positive")
        if np.any(np.diff(self.freq_hz, axis=3) <= 0):
            raise ParameterError("frequency must rise with the fine word in every band")
        self.dither_hz = _number(self.dither_hz, "dither_hz", positive=True)
        self.pstep_hz = _number(self.pstep_hz, "pstep_hz")
        self.pstep_shift_hz = _array(self.pstep_shift_hz, "pstep_shift_hz", (KP_CODES,))
        self.divider_delay_s = _number(self.divider_delay_s, "divider delay_s", positive=True)
        if self.divider_delay_s >= 0.45 / self.reference_hz:
            raise ParameterError(f"divider delay of {self.divider_delay_s:.4g} s must be under "
                                 f"0.45 of a reference period ({0.45 / self.reference_hz:.4g} s)")
        self.divider_delay_tc_s_per_k = _number(self.divider_delay_tc_s_per_k, "divider delay_tc_s_per_k")
        self.detector_offset_s = _number(self.detector_offset_s, "detector offset_s")
        self.detector_window_s = _number(self.detector_window_s, "detector window_s", positive=True)
        self.detector_latency_s = _number(self.detector_latency_s, "detector latency_s", positive=True)
        if not 0 < self.detector_latency_s < 0.5 / self.reference_hz:
            raise ParameterError(f"detector latency of {self.detector_latency_s:.4g} s must lie above 0 "
                                 f"and under half a reference period ({0.5 / self.reference_hz:.4g} s)")
        self.dco_dbc_hz_1mhz = _number(self.dco_dbc_hz_1mhz, "dco_dbc_hz_1mhz")
        if self.dco_dbc_hz_1mhz >= -40:
            raise ParameterError(f"dco_dbc_hz_1mhz of {self.dco_dbc_hz_1mhz} is not a phase noise")
        self.detector_jitter_s = _number(self.detector_jitter_s, "detector_jitter_s", positive=True)
        self.divider_jitter_s = _number(self.divider_jitter_s, "divider_jitter_s", positive=True)
        self.reference_floor_dbc_hz = _number(self.reference_floor_dbc_hz, "reference_floor_dbc_hz")
        self.fine_delay_s = _number(self.fine_delay_s, "logic fine_delay_s", positive=True)
        self.dither_delay_s = _number(self.dither_delay_s, "logic dither_delay_s", positive=True)
        if max(self.fine_delay_s, self.dither_delay_s) >= 0.45 / self.reference_hz:
            raise ParameterError(f"logic output delays must be under 0.45 of a reference period "
                                 f"({0.45 / self.reference_hz:.4g} s), not {self.fine_delay_s:.4g} "
                                 f"and {self.dither_delay_s:.4g} s")
        self.temp_c = _number(self.temp_c, "temp_c")
        self.vdd = _number(self.vdd, "vdd", positive=True, allow_zero=False)
        if not (0 <= int(self.kp) < KP_CODES and 0 <= int(self.ki_shift) <= 15):
            raise ParameterError(f"kp {self.kp} or ki_shift {self.ki_shift} out of range")
        self.kp, self.ki_shift = int(self.kp), int(self.ki_shift)

        # units and carry
        if self.unit_scale is None:
            self.unit_scale = np.ones(FINE_UNITS)
        self.unit_scale = _array(self.unit_scale, "unit_scale", (FINE_UNITS,))
        if np.any(self.unit_scale <= 0):
            raise ParameterError("unit_scale must be positive for every unit")
        if self.dither_ratio is None:
            nominal = self._nominal_table(self.temp_c, self.vdd)[MID_BAND]
            self.dither_ratio = self.dither_hz / (nominal[MID_WORD + 1] - nominal[MID_WORD])
        self.dither_ratio = _number(self.dither_ratio, "dither_ratio", positive=True, allow_zero=False)

    # --------------------------------------------------------------------------
    # Readers
    # --------------------------------------------------------------------------

    @classmethod
    def from_fit(cls, source, **overrides):
        """Parameters from a fit file (path) or its parsed dictionary."""
        if isinstance(source, (str, Path)):
            try:
                text = Path(source).read_text()
            except OSError as error:
                raise ParameterError(f"cannot read fit file {source}: {error}") from None
            try:
                source = json.loads(text)
            except json.JSONDecodeError as error:
                raise ParameterError(f"fit file {source} is not JSON: {error}") from None
        if not isinstance(source, dict):
            raise ParameterError("a fit file must hold one JSON object")

        dco = _key(source, "dco", "")
        divider = _key(source, "divider", "")
        detector = _key(source, "detector", "")
        noise = _key(source, "noise", "")
        logic = _logic(source)
        values = dict(
            reference_hz=_key(source, "reference_hz", ""),
            division=_key(source, "division", ""),
            temps_c=_key(dco, "temps_c", "dco."),
            vdds_v=_key(dco, "vdds_v", "dco."),
            fine_points=_key(dco, "fine_points", "dco."),
            freq_hz=_key(dco, "freq_hz", "dco."),
            dither_hz=_key(dco, "dither_hz", "dco."),
            dither_ratio=dco.get("dither_ratio"),
            pstep_hz=_key(dco, "pstep_hz", "dco."),
            pstep_shift_hz=_key(dco, "pstep_shift_hz", "dco."),
            divider_delay_s=_key(divider, "delay_s", "divider."),
            divider_delay_tc_s_per_k=_key(divider, "delay_tc_s_per_k", "divider."),
            detector_offset_s=_key(detector, "offset_s", "detector."),
            detector_window_s=_key(detector, "window_s", "detector."),
            detector_latency_s=_key(detector, "latency_s", "detector."),
            dco_dbc_hz_1mhz=_key(noise, "dco_dbc_hz_1mhz", "noise."),
            detector_jitter_s=_key(noise, "detector_jitter_s", "noise."),
            divider_jitter_s=_key(noise, "divider_jitter_s", "noise."),
            reference_floor_dbc_hz=noise.get("reference_floor_dbc_hz", REFERENCE_FLOOR_DBC_HZ),
            fine_delay_s=logic["fine_delay_s"],
            dither_delay_s=logic["dither_delay_s"],
            temp_c=_key(source, "temp_c", ""),
            vdd=_key(source, "vdd", ""),
            corner=str(source.get("corner", "unnamed")),
            notes=list(source.get("notes", [])),
        )
        values.update(overrides)

        # the fitted loop has no pipeline
        if values.get("pipeline_cycles", 0) != 0:
            raise ParameterError(f"pipeline_cycles {values['pipeline_cycles']!r} is refused for a fit, "
                                 "which has no decision pipeline; plain() takes a pipelined loop")
        return cls(**values)

    @classmethod
    def plain(cls, reference_hz, division, f_centre_hz, fine_unit_hz, pstep_hz, kp, ki_shift,
              latency_cycles, detector_jitter_s, dco_dbc_hz_1mhz, offset_s=0.0, window_s=0.0,
              band_step_hz=None, dither_hz=None, freq_table_hz=None, divider_delay_s=100e-12,
              divider_jitter_s=0.0, reference_floor_dbc_hz=REFERENCE_FLOOR_DBC_HZ,
              fine_delay_s=0.0, dither_delay_s=0.0):
        """A loop that is not this one: one straight fine line per band, no drift.

        division is any even ratio of 8 or more. latency_cycles is the time
        from the reference edge to the proportional pair's switch, in reference
        cycles. Its whole cycles form the decision pipeline (0 to 4), and the
        rest is the detector's own latency, which must lie above 0 and under
        half a cycle, so 1.3 is taken and 1.0 and 1.7 are refused.
        freq_table_hz, when given, is a (16, 64) table of band against fine
        word and replaces the centre, unit and band step. The fine word and the
        dither reach the tank fine_delay_s and dither_delay_s after their fb
        edge.
        """
        pipeline, remainder = split_latency(latency_cycles)
        words = np.arange(FINE_UNITS, dtype=float)
        if freq_table_hz is not None:
            table = _array(freq_table_hz, "freq_table_hz", (BANDS, FINE_UNITS))
        else:
            unit = _number(fine_unit_hz, "fine_unit_hz", positive=True, allow_zero=False)
            step = 0.9 * FINE_UNITS * unit / 2 if band_step_hz is None else band_step_hz
            bands = np.arange(BANDS, dtype=float)[:, None]
            table = f_centre_hz + step * (bands - MID_BAND) + unit * (words[None, :] - MID_WORD)
        if dither_hz is None:
            dither_hz = table[MID_BAND, MID_WORD + 1] - table[MID_BAND, MID_WORD]
        temps = np.array([-40.0, 125.0])
        vdds = np.array([1.0, 1.4])
        freq = np.broadcast_to(table, (2, 2, BANDS, FINE_UNITS)).copy()
        return cls(
            reference_hz=reference_hz, division=division,
            temps_c=temps, vdds_v=vdds, fine_points=words, freq_hz=freq,
            dither_hz=dither_hz, pstep_hz=pstep_hz, pstep_shift_hz=np.zeros(KP_CODES),
            divider_delay_s=divider_delay_s, divider_delay_tc_s_per_k=0.0,
            detector_offset_s=offset_s, detector_window_s=window_s,
            detector_latency_s=remainder / reference_hz, pipeline_cycles=pipeline,
            dco_dbc_hz_1mhz=dco_dbc_hz_1mhz, detector_jitter_s=detector_jitter_s,
            divider_jitter_s=divider_jitter_s, reference_floor_dbc_hz=reference_floor_dbc_hz,
            fine_delay_s=fine_delay_s, dither_delay_s=dither_delay_s,
            temp_c=27.0, vdd=1.2, kp=kp, ki_shift=ki_shift, corner="plain",
        )

    # --------------------------------------------------------------------------
    # DCO
    # --------------------------------------------------------------------------

    @property
    def target_hz(self):
        return self.reference_hz * self.division

    def check_runnable(self, reference_hz=None):
        """Refuse a loop that the edge loop cannot run, also where a field was
        set after the parameters were built."""
        division_checked(self.division)
        pipeline_checked(self.pipeline_cycles)
        reference_hz = self.reference_hz if reference_hz is None else reference_hz
        if not reference_hz > 0:
            raise ParameterError(f"reference_hz {reference_hz} must be positive")
        if not 0 < self.detector_latency_s < 0.5 / reference_hz:
            raise ParameterError(f"detector latency of {self.detector_latency_s:.4g} s must lie above 0 "
                                 f"and under half a reference period ({0.5 / reference_hz:.4g} s)")

    @property
    def latency_cycles(self):
        """Reference edge to the proportional pair's switch, in reference cycles."""
        return self.pipeline_cycles + self.detector_latency_s * self.reference_hz

    def _nominal_table(self, temp_c, vdd):
        at_temp = _along(self.freq_hz, self.temps_c, temp_c, axis=0)
        at_vdd = _along(at_temp, self.vdds_v, vdd, axis=0)
        counts = np.arange(FINE_UNITS + 1, dtype=float)
        table = np.empty((BANDS, FINE_UNITS + 1))
        for band in range(BANDS):
            table[band] = _piecewise(at_vdd[band], self.fine_points, counts)
        return table

    def band_table(self, temp_c=None, vdd=None, shift_hz=0.0):
        """Frequency of every band at fine counts 0 to 64, dither 0 and kp 0.

        Linear in temperature and supply between their points (and beyond the
        outer ones), piecewise linear over the fine points. Each unit's step is
        scaled by its own unit_scale, the same in every band.
        """
        temp_c = self.temp_c if temp_c is None else temp_c
        vdd = self.vdd if vdd is None else vdd
        table = self._nominal_table(temp_c, vdd)
        steps = np.diff(table, axis=1) * self.unit_scale[None, :]
        table[:, 1:] = table[:, :1] + np.cumsum(steps, axis=1)
        return table + shift_hz

    def frequency(self, coarse, fine, dither=0, kp=0, pd_q=0, temp_c=None, vdd=None):
        """Mean DCO frequency at a fine word that may carry a fraction.

        The count's own unit is toggled by the modulator, so a fraction x of
        count n gives f(n) + x * dither_ratio * (f(n + 1) - f(n)), and a dither
        bit adds one more such step.
        """
        table = self.band_table(temp_c, vdd)[coarse]
        count = int(np.clip(math.floor(fine), 0, FINE_UNITS))
        unit = table[count] - table[count - 1] if count == FINE_UNITS else table[count + 1] - table[count]
        share = fine - count + dither
        base = table[count] + share * self.dither_ratio * unit
        return base + self.pstep_shift_hz[kp] + (pd_q - 0.5) * kp * self.pstep_hz

    def carry_step_hz(self, coarse=MID_BAND, count=MID_WORD, temp_c=None, vdd=None):
        """Step of the modulator's bit at a count, the ratio times that count's unit."""
        table = self.band_table(temp_c, vdd)[coarse]
        return self.dither_ratio * (table[count + 1] - table[count])

    def drawn(self, draw, sigma=None):
        """The same loop with every unit's step drawn from the units' mismatch.

        Unit k's step is scaled by 1 + sigma * z_k with z from a generator
        seeded by draw, so a draw names one die.
        """
        if isinstance(draw, bool) or not isinstance(draw, (int, np.integer)) or draw < 0:
            raise ParameterError(f"mismatch draw {draw!r} must be a whole number of 0 or more")
        sigma = unit_step_sigma() if sigma is None else _sigma_checked(sigma, "unit step sigma")
        scale = 1.0 + sigma * np.random.default_rng(int(draw)).standard_normal(FINE_UNITS)
        return dataclasses.replace(self, unit_scale=scale, mismatch_draw=int(draw),
                                   notes=list(self.notes) + [f"mismatch draw {draw} at sigma {sigma:.4g}"])

    def fine_unit_hz(self, coarse=MID_BAND, temp_c=None, vdd=None):
        table = self.band_table(temp_c, vdd)[coarse]
        return (table[FINE_UNITS - 1] - table[0]) / (FINE_UNITS - 1)

    def divider_delay(self, temp_c):
        return self.divider_delay_s + self.divider_delay_tc_s_per_k * (temp_c - self.temp_c)

    def fine_for(self, frequency_hz, coarse, kp=0, temp_c=None, vdd=None):
        """Fine word (with fraction) that puts the mean DCO frequency at frequency_hz.

        A frequency in the gap above a count that the carry cannot reach takes
        the top of that count.
        """
        table = self.band_table(temp_c, vdd)[coarse] + self.pstep_shift_hz[kp]
        if not table[0] <= frequency_hz <= table[-1]:
            raise ParameterError(f"{frequency_hz:.6g} Hz is outside band {coarse}")
        count = int(np.clip(np.searchsorted(table, frequency_hz, side="right") - 1, 0, FINE_UNITS - 1))
        share = (frequency_hz - table[count]) / (self.dither_ratio * (table[count + 1] - table[count]))
        return count + min(share, 1.0 - 2.0 ** -16)

    # --------------------------------------------------------------------------
    # Noise
    # --------------------------------------------------------------------------

    def dco_jitter_rate(self):
        """White-FM jitter growth c in sigma_t^2 = c tau, from L at 1 MHz."""
        return 10 ** (self.dco_dbc_hz_1mhz / 10) * (1e6) ** 2 / self.target_hz ** 2

    def reference_jitter_s(self):
        """Edge jitter of a white phase floor over the reference's Nyquist band."""
        variance = 10 ** (self.reference_floor_dbc_hz / 10) * self.reference_hz
        return math.sqrt(variance) / (2 * math.pi * self.reference_hz)

    def detector_jitter_total_s(self):
        return math.hypot(self.detector_jitter_s, self.divider_jitter_s)


# ------------------------------------------------------------------------------
# Unit mismatch
# ------------------------------------------------------------------------------

def _sigma_checked(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{what} must be a number, not {value!r}")
    value = float(value)
    if not (math.isfinite(value) and 0 < value < MOST_UNIT_SIGMA):
        raise ParameterError(f"{what} of {value} is refused: it must lie above 0 and under "
                             f"{MOST_UNIT_SIGMA}")
    return value


def unit_step_sigma(source=None):
    """Sigma of one fine unit's step over its mean, from the units' mismatch file.

    A missing file or name, or a value that is not a sigma, raises
    ParameterError. Zero is refused too, because it reads as a bench that
    never ran.
    """
    if source is None:
        try:
            source = importlib.import_module("jasil.model.mismatch")
        except ImportError as error:
            raise ParameterError(f"the units' mismatch file is missing: {error}") from None
    if not hasattr(source, "UNIT_STEP_SIGMA"):
        raise ParameterError("the units' mismatch file holds no UNIT_STEP_SIGMA")
    return _sigma_checked(source.UNIT_STEP_SIGMA, "UNIT_STEP_SIGMA")


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------

def _along(values, points, at, axis):
    """Piecewise linear along one axis, linear beyond the outer points."""
    if points.size == 1:
        return np.take(values, 0, axis=axis)
    index = int(np.clip(np.searchsorted(points, at) - 1, 0, points.size - 2))
    low, high = points[index], points[index + 1]
    weight = (at - low) / (high - low)
    return ((1 - weight) * np.take(values, index, axis=axis)
            + weight * np.take(values, index + 1, axis=axis))


def _piecewise(values, points, at):
    result = np.interp(at, points, values)
    slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
    beyond = at > points[-1]
    result[beyond] = values[-1] + slope * (at[beyond] - points[-1])
    return result
