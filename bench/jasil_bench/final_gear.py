# ==============================================================================
# final_gear.py  Final-gear rows of the model on a small transistor fit
# ==============================================================================

import json
import sys
import time

from jasil_bench import spice
from jasil_bench import loop

FIT_FILE = "gear_fit.json"

DETECTOR_KEYS = ("offset_s", "window_s", "latency_s")
NOISE_KEYS = ("dco_dbc_hz_1mhz", "detector_jitter_s", "divider_jitter_s", "reference_floor_dbc_hz")


class GearFitError(spice.BenchError):
    pass


# ------------------------------------------------------------------------------
# Small fit
# ------------------------------------------------------------------------------

def dco_part(vdd):
    return loop.fit_corner(vdd).as_dict()


def logic_part(vdd):
    from jasil_bench import tables

    return tables.logic_delays(vdd)


def detector_part(corner):
    from jasil_bench import tables

    return tables.detector_tables(corner)


def noise_part(folder):
    from jasil_bench import noise

    oscillator, edges = loop.together((noise.dco_estimate, (folder,)), (noise.edge_estimate, (folder,)))
    return noise.source_values(oscillator, edges)


def small_fit(corner, dco=None, logic=None, detector=None, noise=None, random_sources=True):
    """Final-gear fit at the corner from transistor decks.

    dco holds the loop bench's DCO fit (fit_corner's preset band and word, fine
    line, dither step, kp 3 step and divider chain), logic the arrival of the fine
    word and the dither, detector the balance, window and latency of one detector
    deck, and noise the corner's random sources. Any part not given is run, and
    the parts run at once. Without random_sources the noise decks are not run and
    the fit has no noise group.
    """
    vdd = corner["vdd"]
    given = {"dco": dco, "logic": logic, "detector": detector, "noise": noise}
    actions = {
        "dco": (dco_part, (vdd,)),
        "logic": (logic_part, (vdd,)),
        "detector": (detector_part, (corner,)),
        "noise": (noise_part, (spice.workdir(),)),
    }
    if not random_sources:
        del given["noise"]
    missing = [name for name, value in given.items() if value is None]
    if missing:
        for name, value in zip(missing, loop.together(*[actions[name] for name in missing])):
            given[name] = value

    def pick(name, keys):
        return {key: value for key, value in given[name].items() if keys is None or key in keys}

    fit = {
        "corner": corner["name"], "vdd": vdd, "temp_c": corner["temp"],
        "reference_hz": loop.REFERENCE_HZ, "division": round(loop.TARGET_HZ / loop.REFERENCE_HZ),
        "dco": pick("dco", None),
        "detector": pick("detector", DETECTOR_KEYS),
        "logic": pick("logic", None),
    }
    if random_sources:
        fit["noise"] = pick("noise", NOISE_KEYS)
    from jasil.model import gear

    try:
        gear.check(fit, random_sources)
    except gear.GearError as error:
        raise GearFitError(str(error)) from None
    return fit


def write(fit, folder):
    path = folder / FIT_FILE
    path.write_text(json.dumps(fit, indent=1) + "\n")
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def fitted_values(fit):
    """Fitted values printed beside the rows, for the record of the run."""
    dco = fit["dco"]
    return [
        ("fit_band", dco["band"]),
        ("fit_word", dco["word"]),
        ("fit_unit_mhz", (dco["unit_hz"] + dco["unit_curve_hz"] * (2 * dco["word"] + 1)) / 1e6),
        ("fit_unit_curve_khz", dco["unit_curve_hz"] / 1e3),
        ("fit_dither_mhz", dco["dither_hz"] / 1e6),
        ("fit_dither_ratio", dco["dither_ratio"] if dco.get("dither_ratio") is not None
         else dco["dither_hz"] / (dco["unit_hz"] + dco["unit_curve_hz"] * (2 * dco["word"] + 1))),
        ("fit_pstep3_khz", dco["pstep_hz"] / 1e3),
        ("fit_delay_ps", dco["delay_fb"] * 1e12),
        ("fit_offset_ps", fit["detector"]["offset_s"] * 1e12),
        ("fit_window_ps", fit["detector"]["window_s"] * 1e12),
        ("fit_latency_ps", fit["detector"]["latency_s"] * 1e12),
        ("fit_fine_delay_ps", fit["logic"]["fine_delay_s"] * 1e12),
        ("fit_dither_delay_ps", fit["logic"]["dither_delay_s"] * 1e12),
        ("fit_dco_dbc_hz", fit["noise"]["dco_dbc_hz_1mhz"]),
        ("fit_detector_jitter_fs", fit["noise"]["detector_jitter_s"] * 1e15),
        ("fit_divider_jitter_fs", fit["noise"]["divider_jitter_s"] * 1e15),
    ]


def figures(fit):
    """Rows of the final gear, worst over the lock grid and the mismatch draws.

    Both bandwidth rows judge the lowest and the highest bandwidth, so the two
    are printed under the one figure name. The model's CPU, summed over its
    worker processes, and its wall time follow the rows.
    """
    from jasil.model import figures as model_figures
    from jasil.model import gear

    result = model_figures.final_gear(gear.final_gear_parameters(fit))
    for case in result["cases"]:
        print(f"final gear {model_figures.case_line(case)}", file=sys.stderr, flush=True)
    print(f"final gear worst peaking at lock {result['jtf_peaking_fraction']:+.6f} of draw "
          f"{result['jtf_peaking_draw']}, worst jitter at lock {result['dj_fraction']:+.6f} of draw "
          f"{result['dj_draw']}", file=sys.stderr, flush=True)
    return [
        ("jtf_bw_mhz", result["jtf_bw_low_mhz"]),
        ("jtf_bw_mhz", result["jtf_bw_high_mhz"]),
        ("jtf_peaking_db", result["jtf_peaking_db"]),
        ("dj_pp_ps", result["dj_pp_ps"]),
        ("gear_cases", len(result["cases"])),
        ("gear_model_cpu_s", result["cpu_s"]),
        ("gear_model_wall_s", result["wall_s"]),
    ]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run():
    corner = spice.corner()
    folder = spice.workdir()
    start = time.monotonic()
    fit = small_fit(corner)
    path = write(fit, folder)
    print(f"final-gear fit {path} in {time.monotonic() - start:.1f} s", file=sys.stderr, flush=True)
    for name, value in fitted_values(fit):
        spice.emit(name, value)
    for name, value in figures(fit):
        spice.emit(name, value)

    # cpu_s counts the simulators only, and the model runs in this process and
    # its own workers, whose CPU gear_model_cpu_s gives
    spice.emit("model_cpu_s", time.process_time())


if __name__ == "__main__":
    spice.main(run)
