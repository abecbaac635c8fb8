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
        "fine":   (0, 6),
        "coarse": (8, 4),
    },
    "FRACTION": {
        "fraction": (0, 16),
    },
    "GEAR_ACQ":   {"ki_shift": (0, 4), "kp": (8, 5)},
    "GEAR_MID":   {"ki_shift": (0, 4), "kp": (8, 5)},
    "GEAR_FINAL": {"ki_shift": (0, 4), "kp": (8, 5)},
    "SEARCH": {
        "window":      (0, 8),
        "lock_window": (8, 8),
    },
    "OVERRIDE": {
        "fine":          (0, 6),
        "fraction_hold": (6, 1),
        "coarse":        (8, 4),
        "kp":            (12, 4),
    },
}

# Reset values of the whole words
RESET = {
    "CTRL":       0x0003,
    "GEAR_ACQ":   (31 << 8) | 6,
    "GEAR_MID":   (8 << 8) | 10,
    "GEAR_FINAL": (3 << 8) | 14,
}

WRITABLE = ("CTRL", "GEAR_ACQ", "GEAR_MID", "GEAR_FINAL", "SEARCH", "OVERRIDE")
READ_ONLY = ("STATUS", "CODES", "FRACTION")

STATE = {
    "reset":       0,
    "bias":        1,
    "search":      2,
    "acquisition": 3,
    "middle":      4,
    "final":       5,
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
