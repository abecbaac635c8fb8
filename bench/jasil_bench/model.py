# ==============================================================================
# model.py  Loop model rows from the corner's own fit
# ==============================================================================

import importlib
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from jasil_bench import spice, tables

SEED = 1


class PartError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def part(module, name):
    """A function of another package, or PartError naming what is missing."""
    try:
        return getattr(importlib.import_module(module), name)
    except (ImportError, AttributeError) as error:
        raise PartError(f"{module}.{name} is not available: {error}") from None


def figure(result, key, part_name):
    if not isinstance(result, dict) or key not in result:
        raise PartError(f"{part_name} returned no {key}")
    value = float(result[key])
    if not math.isfinite(value):
        raise PartError(f"{part_name} returned {key} = {value}")
    return value


def final_gear(dco, fit, folder):
    """Jitter-transfer and deterministic-jitter rows from the final-gear model on the
    small fit, which shares this fit's detector, arrival and noise decks."""
    from jasil_bench import final_gear as gear_bench

    gear_fit = gear_bench.small_fit(spice.corner(), dco=dco.result(), logic=fit["logic"],
                                    detector=fit["detector"], noise=fit["noise"])
    gear_bench.write(gear_fit, folder)
    return gear_bench.figures(gear_fit)


def drift(fit_path):
    """Drift margin, loss-of-lock events and largest phase error over the ramps,
    each run with its random sources and one mismatch draw."""
    parameters = part("jasil.model", "LoopParameters").from_fit(fit_path)
    result = part("jasil.model.figures", "drift_margin")(parameters, seed=SEED)
    line = part("jasil.model.figures", "drift_line")
    for case in result.get("cases", []):
        print(f"drift {line(case)}", file=sys.stderr, flush=True)
    return {
        "drift_margin_pct": figure(result, "drift_margin_pct", "drift_margin"),
        "drift_lol_events": figure(result, "drift_lol_events", "drift_margin"),
        "drift_phase_error_ps": figure(result, "drift_phase_error_ps", "drift_margin"),
        "drift_model_cpu_s": figure(result, "cpu_s", "drift_margin"),
        "drift_model_wall_s": figure(result, "wall_s", "drift_margin"),
    }


def lock(fit_path, folder):
    result = part("jasil_bench.logic_bench", "lock_time")(str(fit_path), str(folder))
    return {"lock_time_us": figure(result, "lock_time_us", "lock_time")}


def relock(fit_path, folder):
    result = part("jasil_bench.logic_bench", "relock")(str(fit_path), str(folder))
    return {"relock_us": figure(result, "relock_us", "relock")}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def summary(fit):
    """Fitted values printed beside the rows, for the record of the run."""
    table = fit["dco"]
    frequency = np.asarray(table["freq_hz"])
    corner = (table["temps_c"].index(fit["temp_c"]), table["vdds_v"].index(fit["vdd"]))
    mid = table["fine_points"].index(tables.MID_WORD)
    cold, hot = frequency[0, corner[1], tables.MID_BAND, mid], frequency[-1, corner[1], tables.MID_BAND, mid]
    return [
        ("fit_f_mid_ghz", frequency[corner][tables.MID_BAND, mid] / 1e9),
        ("fit_drift_mhz", (cold - hot) / 1e6),
        ("fit_dither_mhz", table["dither_hz"] / 1e6),
        ("fit_pstep_khz", table["pstep_hz"] / 1e3),
        ("fit_delay_ps", fit["divider"]["delay_s"] * 1e12),
        ("fit_offset_ps", fit["detector"]["offset_s"] * 1e12),
        ("fit_window_ps", fit["detector"]["window_s"] * 1e12),
        ("fit_latency_ps", fit["detector"]["latency_s"] * 1e12),
        ("fit_fine_delay_ps", fit["logic"]["fine_delay_s"] * 1e12),
        ("fit_dither_delay_ps", fit["logic"]["dither_delay_s"] * 1e12),
    ]


def run_parts(parts):
    """Run every part, print its figures, and list the parts that failed."""
    failed = []
    for name, action in parts:
        try:
            figures = action()
        except Exception as error:
            print(f"model part {name} failed: {type(error).__name__}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        pairs = figures.items() if isinstance(figures, dict) else figures
        for key, value in pairs:
            spice.emit(key, value)
    return failed


def run():
    folder = spice.workdir()

    # the small fit's DCO points run beside the block fit
    from jasil_bench import final_gear as gear_bench

    with ThreadPoolExecutor(max_workers=1) as pool:
        dco = pool.submit(gear_bench.dco_part, spice.corner()["vdd"])
        fit, estimate = tables.build()
        fit_path = tables.write(fit, folder / "fit.json")
        print(f"fit file {fit_path}", file=sys.stderr, flush=True)
        for name, value in summary(fit):
            spice.emit(name, value)

        parts = [
            ("noise", lambda: {"rj_ps": figure(estimate, "rj_ps", "noise estimate")}),
            ("final_gear", lambda: final_gear(dco, fit, folder)),
            ("drift_margin", lambda: drift(fit_path)),
            ("lock_time", lambda: lock(fit_path, folder)),
            ("relock", lambda: relock(fit_path, folder)),
        ]
        failed = run_parts(parts)

    # cpu_s counts the simulators only, and the model runs in this process
    spice.emit("model_cpu_s", time.process_time())
    if failed:
        raise PartError(f"model parts failed: {', '.join(failed)}")


if __name__ == "__main__":
    spice.main(run)
