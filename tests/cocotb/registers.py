# ==============================================================================
# registers.py  Register map of the logic as the bench sees it
# ==============================================================================

ADDRESS = {
    "CTRL":       0,
    "STATUS":     1,
    "CODES":      2,
    "FRACTION":   3,
    "GEAR_ACQ":   4,
    "GEAR_MID":   5,
    "GEAR_FINAL": 6,
    "SEARCH":     7,
    "OVERRIDE":   8,
}

# Fields as (lsb, width)
FIELDS = {
    "CTRL": {
        "enable":      (0, 1),
        "hold_enable": (1, 1),
        "manual":      (2, 1),
    },
    "STATUS": {
        "state":           (0, 3),
        "locked":          (3, 1),
        "lol":             (4, 1),
        "hold":            (5, 1),
        "band_error":      (6, 1),
        "loop_clock_dead": (7, 1),
        "drift_low":       (8, 1),
        "drift_high":      (9, 1),
    },
    "CODES": {
        "coarse": (0, 4),
        "fine":   (4, 6),
    },
    "FRACTION": {
        "fraction": (0, 16),
    },
    "GEAR_ACQ":   {"kp": (0, 5), "ki_shift": (5, 4)},
    "GEAR_MID":   {"kp": (0, 5), "ki_shift": (5, 4)},
    "GEAR_FINAL": {"kp": (0, 5), "ki_shift": (5, 4)},
    "SEARCH": {
        "window_scale": (0, 2),
        "lock_scale":   (4, 2),
    },
    "OVERRIDE": {
        "coarse":        (0, 4),
        "fine":          (4, 6),
        "fraction_hold": (10, 1),
        "kp":            (11, 5),
    },
}

# Reset values of the whole words
RESET = {
    "CTRL":       0x0003,
    "FRACTION":   0x0000,
    "GEAR_ACQ":   (6 << 5) | 31,
    "GEAR_MID":   (10 << 5) | 8,
    "GEAR_FINAL": (14 << 5) | 3,
    "SEARCH":     0x0000,
    "OVERRIDE":   (32 << 4) | 8,
}

WRITABLE = ("CTRL", "FRACTION", "GEAR_ACQ", "GEAR_MID", "GEAR_FINAL", "SEARCH", "OVERRIDE")
READ_ONLY = ("CODES",)

STATE = {
    "idle":        0,
    "bias":        1,
    "search":      2,
    "acquisition": 3,
    "middle":      4,
    "final":       5,
    "manual":      6,
    "error":       7,
}


def field(register, name, word):
    lsb, width = FIELDS[register][name]
    return (word >> lsb) & ((1 << width) - 1)


def fields(register, word):
    return {name: field(register, name, word) for name in FIELDS[register]}


def mask(register):
    total = 0
    for lsb, width in FIELDS[register].values():
        total |= ((1 << width) - 1) << lsb
    return total
