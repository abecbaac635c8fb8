# ==============================================================================
# gear.py  Final-gear loop parameters from the small fit
# ==============================================================================

import json
import math
from pathlib import Path

import numpy as np

from jasil.model.parameters import (BANDS, FINAL_KI_SHIFT, FINAL_KP, FINE_UNITS, KP_CODES, MID_BAND,
                                    MID_WORD, LoopParameters, ParameterError)

REQUIRED = {
    "": ("corner", "vdd", "temp_c", "reference_hz", "division", "dco", "detector", "logic", "noise"),
    "dco": ("band", "word", "fraction", "f_base", "unit_hz", "unit_curve_hz", "dither_hz", "pstep_hz", "delay_fb"),
    "detector": ("offset_s", "window_s", "latency_s"),
    "logic": ("fine_delay_s", "dither_delay_s"),
    "noise": ("dco_dbc_hz_1mhz", "detector_jitter_s", "divider_jitter_s", "reference_floor_dbc_hz"),
}

# Bands other than MID_BAND are never visited by the final-gear figures or the
# phase step. They repeat the fitted band this far apart so the table stays
# ordered, and carry no measured value.
FILL_BAND_SPACING = 0.45 * FINE_UNITS


# Random sources for a run that turns them off (a phase step compared with a
# noiseless deck): far below anything the loop resolves, and never read there.
SILENT_NOISE = {"dco_dbc_hz_1mhz": -200.0, "detector_jitter_s": 0.0, "divider_jitter_s": 0.0,
                "reference_floor_dbc_hz": -200.0}


class GearError(ParameterError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _number(group, key, where):
    try:
        value = float(group[key])
    except (TypeError, ValueError):
        raise GearError(f"{where}{key} is not a number: {group[key]!r}") from None
    if not math.isfinite(value):
        raise GearError(f"{where}{key} is {value}")
    return value


def check(gear_fit, random_sources=True):
    """Raise GearError unless every value the builder reads is present and finite.
    Without random sources the noise group is neither needed nor read."""
    if not isinstance(gear_fit, dict):
        raise GearError("a final-gear fit is one JSON object")
    for section, keys in REQUIRED.items():
        if not random_sources:
            if section == "noise":
                continue
            keys = tuple(key for key in keys if key != "noise")
        group = gear_fit.get(section) if section else gear_fit
        if not isinstance(group, dict):
            raise GearError(f"final-gear fit has no {section} group")
        missing = [key for key in keys if key not in group]
        if missing:
            raise GearError(f"final-gear fit lacks {section + '.' if section else ''}{', '.join(missing)}")
        if section:
            for key in keys:
                _number(group, key, f"{section}.")
    for key in ("vdd", "temp_c", "reference_hz", "division"):
        _number(gear_fit, key, "")

    dco = gear_fit["dco"]
    word = _number(dco, "word", "dco.")
    if not 0 <= word <= FINE_UNITS - 1 or int(word) != word:
        raise GearError(f"dco.word {dco['word']} is not a fine word")
    for key in ("dither_hz", "pstep_hz", "delay_fb"):
        if _number(dco, key, "dco.") <= 0:
            raise GearError(f"dco.{key} must be positive, not {dco[key]}")
    return gear_fit


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GearError(f"cannot read final-gear fit {path}: {error}") from None
    try:
        return check(json.loads(text))
    except json.JSONDecodeError as error:
        raise GearError(f"final-gear fit {path} is not JSON: {error}") from None


# ------------------------------------------------------------------------------
# Builder
# ------------------------------------------------------------------------------

def fine_table(dco):
    """Band table whose MID_BAND row is the fitted band's quadratic, moved so
    that MID_WORD falls on the preset word."""
    words = np.arange(FINE_UNITS, dtype=float) + (dco["word"] - MID_WORD)
    row = dco["f_base"] + dco["unit_hz"] * words + dco["unit_curve_hz"] * words * words
    if np.any(np.diff(row) <= 0):
        raise GearError("the fitted fine line does not rise over the words about the preset")
    spacing = FILL_BAND_SPACING * (row[-1] - row[0]) / (FINE_UNITS - 1)
    bands = np.arange(BANDS, dtype=float)[:, None] - MID_BAND
    return row[None, :] + spacing * bands


def final_gear_parameters(gear_fit, random_sources=True):
    """LoopParameters of the final gear (kp 3, ki 2^-14) from a small fit.

    The proportional step is the fit's whole kp 3 step spread over three unit
    pairs. The random sources are the corner's noise estimate, because the
    bang-bang loop's gain, and so its jitter-transfer bandwidth, follows the
    jitter at the detector. The centre shift against kp is left at zero, which
    moves only the locked word. Without random_sources the fit needs no noise
    group and the sources are silent, for runs that turn them off.
    """
    check(gear_fit, random_sources)
    dco, detector, logic = (gear_fit[key] for key in ("dco", "detector", "logic"))
    noise = gear_fit["noise"] if random_sources else SILENT_NOISE
    table = fine_table(dco)
    try:
        return LoopParameters(
            reference_hz=gear_fit["reference_hz"], division=gear_fit["division"],
            temps_c=[float(gear_fit["temp_c"])], vdds_v=[float(gear_fit["vdd"])],
            fine_points=np.arange(FINE_UNITS, dtype=float), freq_hz=table[None, None],
            dither_hz=dco["dither_hz"], dither_ratio=dco.get("dither_ratio"), pstep_hz=dco["pstep_hz"] / FINAL_KP,
            pstep_shift_hz=np.zeros(KP_CODES),
            divider_delay_s=dco["delay_fb"], divider_delay_tc_s_per_k=0.0,
            detector_offset_s=detector["offset_s"], detector_window_s=detector["window_s"],
            detector_latency_s=detector["latency_s"],
            dco_dbc_hz_1mhz=noise["dco_dbc_hz_1mhz"], detector_jitter_s=noise["detector_jitter_s"],
            divider_jitter_s=noise["divider_jitter_s"], reference_floor_dbc_hz=noise["reference_floor_dbc_hz"],
            fine_delay_s=logic["fine_delay_s"], dither_delay_s=logic["dither_delay_s"],
            temp_c=gear_fit["temp_c"], vdd=gear_fit["vdd"], kp=FINAL_KP, ki_shift=FINAL_KI_SHIFT,
            corner=str(gear_fit["corner"]),
            notes=[f"final gear from the small fit at band {dco['band']}, word {dco['word']}"],
        )
    except GearError:
        raise
    except ParameterError as error:
        raise GearError(f"final-gear parameters: {error}") from None
