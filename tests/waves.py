# ==============================================================================
# waves.py  Logic waves with linear edges for bench tests
# ==============================================================================

import numpy as np

VDD = 1.2


def ramp_edges(t, rises, falls, edge=20e-12, high=VDD):
    """A logic wave with linear edges centred on the given rising and falling times."""
    wave = np.zeros_like(t)
    for time in sorted([(r, 1) for r in rises] + [(f, -1) for f in falls]):
        start, kind = time
        shape = np.clip((t - (start - edge / 2)) / edge, 0.0, 1.0)
        wave = wave + kind * shape
    return np.clip(wave, 0.0, 1.0) * high


def clock(t, first, period, count, high_time=None):
    high_time = period / 2 if high_time is None else high_time
    rises = first + period * np.arange(count)
    return ramp_edges(t, rises, rises + high_time), rises
