# ==============================================================================
# sdm1.py  Modulator settling, dither duty and input loading
# ==============================================================================

import math

import numpy as np

from jasil_bench import measure, spice
from jasil_bench.bbpd import kit_cells, mean_power

CLOCK_PERIOD = 2e-9
LOAD_PERIOD = 8e-9
FIRST_EDGE = 1e-9
SOURCE_EDGE = 30e-12
RESET_RELEASE = 3.5e-9
FIRST_LOOP_EDGE = 3
LOAD_AFTER_LOOP_EDGE = 2.3e-9
LOAD_HIGH = 4e-9
WORDS = (16, 64, 128, 192)
PHASE_WORDS = {16: 20, 64: 80, 128: 160, 192: 240}
CARRY_LOADS = (63, 1)
MIN_RUN_LOADS = 5
FRACTION_LATEST = 2.0e-9
FRACTION_EARLIEST = 1.35e-9
# A 100 ps maximum step moved single crossings of the dither path by up to 10 ps
# and the duty by up to 0.7 LSB; 20 ps stays within 0.03 LSB of a 5 ps run.
STEP = "2p"
MAX_STEP = "20p"
BITS = 8
BENCH_CELLS = ("sg13g2_inv_1", "sg13g2_buf_1")
# The deck holds the array's dither path at a count of 32, so unit 32, the unit above the
# count, follows the dither; its control node is low while the unit adds its step.
UNIT = "v(ctl32)"


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

def period(word, bits=BITS):
    """Cycles after which a first-order modulator repeats its output for a fixed word."""
    return (1 << bits) // math.gcd(int(word), 1 << bits)


def run_loads(word, per_load):
    """Load pulses that hold a word long enough for two whole periods after its first rise."""
    return max(MIN_RUN_LOADS, -(-(2 * period(word) + 1) // per_load))


def timeline():
    """Loading-edge indices of the clock and the fraction each load pulse carries.

    Load pulses repeat every four clock edges. The CARRY_LOADS come first, one pulse each.
    Each of the WORDS is then held twice, with one pulse of its PHASE_WORDS entry between,
    which moves its pattern by an odd number of cycles against the 250 MHz divider.
    """
    per_load = int(round(LOAD_PERIOD / CLOCK_PERIOD))
    fractions = list(CARRY_LOADS)
    for word in WORDS:
        held = [word] * run_loads(word, per_load)
        fractions += held + [PHASE_WORDS[word]] + held
    loads = FIRST_LOOP_EDGE + 2 + per_load * np.arange(len(fractions))
    return loads, np.array(fractions)


def word_runs(loads, fractions):
    """(word, first edge, last edge) of each run of one of the WORDS, in order. The register
    holds the word ahead of every edge from the first to the last."""
    per_load = int(round(LOAD_PERIOD / CLOCK_PERIOD))
    runs = []
    index = 0
    while index < len(fractions):
        stop = index
        while stop + 1 < len(fractions) and fractions[stop + 1] == fractions[index]:
            stop += 1
        if int(fractions[index]) in WORDS:
            runs.append((int(fractions[index]), int(loads[index]) + 1, int(loads[stop]) + per_load))
        index = stop + 1
    return runs


def accumulate(loads, fractions, first_edge, last_edge, bits=BITS):
    """Accumulator word, register word and carry out at each clock edge from first_edge, the
    first after reset, to last_edge. The words are those ahead of the edge."""
    loaded = dict(zip((int(load) for load in loads), (int(fraction) for fraction in fractions)))
    accumulator = register = 0
    rows = {}
    for edge in range(first_edge, last_edge + 1):
        total = accumulator + register
        rows[edge] = (accumulator, register, total >> bits)
        accumulator = total & ((1 << bits) - 1)
        register = loaded.get(edge, register)
    return rows


def ripple_edges(rows, bits=BITS):
    """Edges ahead of which only bit 0 of the accumulator has changed since the edge before,
    and the carry then ripples from bit 0 through every bit to the carry out."""
    found = []
    for edge, (accumulator, register, _) in sorted(rows.items()):
        before = rows.get(edge - 1)
        if before is None or before[1] != register or before[0] ^ accumulator != 1:
            continue
        if before[0] & register == 0 and accumulator + register == 1 << bits:
            found.append(edge)
    return found


def edge_time(index):
    return FIRST_EDGE + CLOCK_PERIOD * index


def level_pwl(changes, initial, edge=SOURCE_EDGE):
    """PWL text in units of vdd for a level that takes new values at the given times."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if time - edge / 2 <= points[-1][0]:
            raise measure.MeasureError("level changes are closer than one source edge")
        points += [(time - edge / 2, level), (time + edge / 2, value)]
        level = value
    return " ".join(f"{time * 1e12:.4f}p {{{value}*vdd}}" for time, value in points)


def fraction_bits(loads, fractions, bits=BITS):
    """Per bit, msb first, the PWL text of the word from the logic, inverted between loads.

    The logic changes frac FRACTION_EARLIEST to FRACTION_LATEST after a loop-clock edge, two
    clock edges ahead of and behind each loading edge. Each fraction is valid from the latest
    change before its loading edge to the earliest change after it, so it arrives as the clock
    edge before the loading edge does, and every bit changes at every load.
    """
    texts = []
    for bit in reversed(range(bits)):
        changes = []
        first = (int(fractions[0]) >> bit) & 1
        for load, fraction in zip(loads, fractions):
            value = (int(fraction) >> bit) & 1
            changes += [(edge_time(load - 2) + FRACTION_LATEST, value),
                        (edge_time(load + 2) + FRACTION_EARLIEST, 1 - value)]
        texts.append(level_pwl(changes, 1 - first))
    return texts


def load_pwl(loads):
    changes = []
    for load in loads:
        rise = edge_time(load - 2) + LOAD_AFTER_LOOP_EDGE
        changes += [(rise, 1), (rise + LOAD_HIGH, 0)]
    return level_pwl(changes, 0)


# ------------------------------------------------------------------------------
# Figures from waveforms
# ------------------------------------------------------------------------------

def settle_time(t, edges, waves, vdd):
    """Latest mid-supply crossing of any wave after a clock edge and before the next,
    measured from that edge. Edges without a following edge are not judged."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise measure.MeasureError("fewer than two clock edges")
    latest = np.zeros(edges.size - 1)
    moved = False
    for wave in waves:
        cross = measure.crossings(t, wave, vdd / 2, "both")
        for index, (start, stop) in enumerate(zip(edges[:-1], edges[1:])):
            inside = cross[(cross > start) & (cross < stop)]
            if inside.size:
                moved = True
                latest[index] = max(latest[index], inside[-1] - start)
    if not moved:
        raise measure.MeasureError("no wave moved after any clock edge")
    return float(latest.max())


def sampled_bits(t, wave, times, vdd):
    values = np.interp(times, t, wave)
    if np.any((values > 0.2 * vdd) & (values < 0.8 * vdd)):
        raise measure.MeasureError("a sample falls between the logic levels")
    return (values > vdd / 2).astype(int)


def high_in_reset(t, wave, clock_edges, release, vdd):
    """1 when the wave is high three quarters of a cycle after any clock edge that comes
    before the reset release, else 0."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    times = clock_edges[clock_edges + 0.75 * CLOCK_PERIOD < release] + 0.75 * CLOCK_PERIOD
    if times.size == 0:
        raise measure.MeasureError("no clock edge inside the reset")
    return int(sampled_bits(t, wave, times, vdd).max())


def pattern_span(rows, first_edge, last_edge, word):
    """Edges of the carry rises after first_edge up to last_edge, and how many of them from
    the first close whole periods of the word.

    A rise is an edge whose carry is 1 after a 0 at the edge before, both with the word in the
    register.
    """
    rises = [edge for edge in range(first_edge + 1, last_edge + 1)
             if rows[edge][2] == 1 and rows[edge - 1][2] == 0]
    if any(rows[edge][1] != word for edge in range(first_edge, last_edge + 1)):
        raise measure.MeasureError(f"the register does not hold {word} over edges {first_edge} to {last_edge}")
    whole = [index for index, edge in enumerate(rises) if index and (edge - rises[0]) % period(word) == 0]
    if not whole:
        raise measure.MeasureError(f"edges {first_edge} to {last_edge} hold no whole period of {word}")
    return rises, whole[-1]


def parity_sign(rows, rises, count):
    """Sum over the high runs that start at rises[:count] and last an odd number of cycles of
    -1 to the power of the rise's edge. An edge-to-edge alternation of the clock delay lengthens
    these runs by a time proportional to it."""
    total = 0
    for edge in rises[:count]:
        length = 0
        while rows[edge + length][2] == 1:
            length += 1
        if length % 2:
            total += -1 if edge % 2 else 1
    return total


def whole_period_duty(rises, falls, count):
    """High share of a pulse train from its first rise to rises[count], from its crossings.

    Every high run from rises[0] to rises[count] must end with exactly one fall before the
    next rise.
    """
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if not (np.all(np.isfinite(rises)) and np.all(np.isfinite(falls))):
        raise measure.MeasureError("a crossing time is not finite")
    if count < 1 or rises.size <= count:
        raise measure.MeasureError(f"{rises.size} rises cannot close {count} high runs")
    if np.any(np.diff(rises) <= 0) or np.any(np.diff(falls) <= 0):
        raise measure.MeasureError("crossing times are not increasing")
    high = 0.0
    for start, stop in zip(rises[:count], rises[1:count + 1]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falls between rises at {start:.4g} s and {stop:.4g} s")
        high += inside[0] - start
    return high / (rises[count] - rises[0])


def duty_error(duty, word, bits=BITS):
    """Duty less the word's share, in LSB of the word."""
    if not 0.0 <= duty <= 1.0:
        raise measure.MeasureError(f"duty {duty} is outside 0 to 1")
    return duty * (1 << bits) - word


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("no finite values to choose from")
    return float(values[int(np.argmax(np.abs(values)))])


def edge_delays(crossing_times, clock_edges):
    """Delay of each crossing from the latest clock edge before it, which must be less than a
    clock period."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    delays = []
    for time in np.asarray(crossing_times, dtype=float):
        before = clock_edges[clock_edges < time]
        if before.size == 0 or time - before[-1] >= CLOCK_PERIOD:
            raise measure.MeasureError(f"crossing at {time:.4g} s has no clock edge within a period before it")
        delays.append(time - before[-1])
    if not delays:
        raise measure.MeasureError("no crossings to time")
    return np.array(delays)


def mean_error(ones, cycles, fraction, bits=BITS):
    """Mean dither scaled to fraction units, less the fraction."""
    if cycles <= 0:
        raise measure.MeasureError("no cycles counted")
    return ones * (1 << bits) / cycles - fraction


def word(bits_msb_first):
    value = 0
    for bit in bits_msb_first:
        value = (value << 1) | int(bit)
    return value


def loads_once(t, load, enable, clock_edges, words, fractions, vdd):
    """1 when every load pulse enables the input register at exactly one clock edge, the
    first that sees load high, and the register then holds that pulse's fraction.

    words holds one register word per load pulse, read after its loading edge.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    rises = measure.crossings(t, load, vdd / 2, "rise")
    if rises.size != len(fractions) or len(words) != len(fractions):
        raise measure.MeasureError(f"{rises.size} load pulses, {len(fractions)} expected")
    taken = clock_edges[sampled_bits(t, enable, clock_edges, vdd) == 1]
    bounds = np.append(rises, np.inf)
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = taken[(taken > start) & (taken < stop)]
        following = clock_edges[clock_edges > start]
        if inside.size != 1 or following.size == 0 or inside[0] != following[0]:
            return 0
        if words[index] != fractions[index]:
            return 0
    return 1


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run():
    vdd = spice.corner()["vdd"]
    loads, fractions = timeline()
    last_edge = loads[-1] + 5
    stop = edge_time(last_edge) + CLOCK_PERIOD

    drivers = []
    for bit, text in zip(reversed(range(BITS)), fraction_bits(loads, fractions)):
        drivers.append(f"Vf{bit}   frac{bit}_src 0 PWL({text})")
        drivers.append(f"Xf{bit}   frac{bit} frac{bit}_src vaux 0 sg13g2_buf_1")
    sums = [f"v(xdut.s{bit}{'_b' if bit % 2 == 0 else ''})" for bit in range(BITS)] + ["v(xdut.c8)"]
    states = [f"v(xdut.a{bit}{'' if bit % 2 == 0 else '_b'})" for bit in range(BITS)]
    register = [f"v(xdut.b{bit})" for bit in reversed(range(BITS))]
    probes = sums + states + register + ["v(xdut.en)"]

    body = spice.body(
        "sdm1.sp", clock_delay=f"{(FIRST_EDGE - SOURCE_EDGE / 2) * 1e12:.1f}p",
        edge=f"{SOURCE_EDGE * 1e12:.0f}p", clock_low=f"{(CLOCK_PERIOD / 2 - SOURCE_EDGE) * 1e12:.0f}p",
        clock_period=f"{CLOCK_PERIOD * 1e12:.0f}p", load_pwl=load_pwl(loads),
        reset_pwl=level_pwl([(RESET_RELEASE, 1)], 0), frac_drivers="\n".join(drivers),
        probes=" ".join(probes), step=STEP, max_step=MAX_STEP, stop=f"{stop * 1e9:.3f}n", data="sdm1.txt")
    cells = kit_cells(BENCH_CELLS, spice.netlist_path().read_text(), spice.header_text())
    folder = spice.run(spice.deck("sdm1 fractions", cells + body), "sdm1")
    wave = measure.read_wrdata(folder / "sdm1.txt", ["time", "v(clk)", "v(load)", "v(dither)", UNIT, "i(vdut)"] + probes)
    t = wave["time"]

    edges = measure.crossings(t, wave["v(clk)"], vdd / 2, "rise")
    if high_in_reset(t, wave["v(dither)"], edges, RESET_RELEASE, vdd):
        raise measure.MeasureError("dither is high while rst_b is low")
    edges = edges[edges > RESET_RELEASE]
    if edges.size < last_edge - 1:
        raise measure.MeasureError(f"{edges.size} clock edges after reset, {last_edge - 1} expected")
    first_index = int(round((edges[0] - FIRST_EDGE) / CLOCK_PERIOD))

    def index_of(edge_index):
        return edge_index - first_index

    # The carry loads step the accumulator from 254 to 255 with 1 in the register, so every
    # carry of the adder rises in turn from bit 0.
    rows = accumulate(loads, fractions, first_index, last_edge)
    longest = ripple_edges(rows)
    if not longest:
        raise measure.MeasureError("no edge of the stimulus carries from bit 0 to the dither bit")
    when = np.array([edges[index_of(longest[0] - 1)] + 0.75 * CLOCK_PERIOD])
    read = [sampled_bits(t, wave[states[bit]], when, vdd)[0] ^ (bit % 2) for bit in reversed(range(BITS))]
    if word(read) != rows[longest[0]][0]:
        raise measure.MeasureError(f"accumulator holds {word(read)} ahead of the longest carry, "
                                   f"{rows[longest[0]][0]} expected")
    settle = settle_time(t, edges, [wave[name] for name in sums + states + ["v(dither)"]], vdd)

    # Dither duty over whole periods of each word, from the mid-supply crossings of dither
    # and of the dithered unit's control node. Each word runs at both phases of the divider, so
    # half the sum of a pair is the modulator's own error and half the difference is the
    # clock's edge-to-edge alternation.
    level = vdd / 2
    dither_rises = measure.crossings(t, wave["v(dither)"], level, "rise")
    dither_falls = measure.crossings(t, wave["v(dither)"], level, "fall")
    drive_rises = measure.crossings(t, wave[UNIT], level, "fall")
    drive_falls = measure.crossings(t, wave[UNIT], level, "rise")
    results = {}
    counted = []
    rise_delays = []
    fall_delays = []
    for value, first, last in word_runs(loads, fractions):
        expected, count = pattern_span(rows, first, last, value)
        start, stop = edges[index_of(first + 1)], edges[index_of(last + 1)]
        errors = []
        for rises, falls in ((dither_rises, dither_falls), (drive_rises, drive_falls)):
            rises = rises[(rises > start) & (rises < stop)]
            if rises.size != len(expected):
                raise measure.MeasureError(f"{rises.size} rises of dither for {value}, {len(expected)} expected")
            errors.append(duty_error(whole_period_duty(rises, falls, count), value))
        chosen = dither_rises[(dither_rises > start) & (dither_rises < stop)]
        closing = dither_falls[(dither_falls > chosen[0]) & (dither_falls < chosen[count])]
        rise_delays += list(edge_delays(chosen[:count], edges))
        fall_delays += list(edge_delays(closing, edges))
        cycles = expected[count] - expected[0]
        window = edges[index_of(expected[0]):index_of(expected[count])]
        if window.size != cycles:
            raise measure.MeasureError(f"record holds {window.size} of the {cycles} cycles for {value}")
        ones = int(sampled_bits(t, wave["v(dither)"], window + 0.75 * CLOCK_PERIOD, vdd).sum())
        counted.append(abs(mean_error(ones, cycles, value)))
        results.setdefault(value, []).append((errors[0], errors[1], parity_sign(rows, expected, count), cycles))
        print(f"word {value} over {cycles} cycles: dither {errors[0]:+.3f} LSB, "
              f"unit's control node {errors[1]:+.3f} LSB, clock parity {parity_sign(rows, expected, count):+d}")

    own, split, drive_own = [], [], []
    for value, pair in results.items():
        if len(pair) != 2 or pair[0][2] * pair[1][3] != -pair[1][2] * pair[0][3]:
            raise measure.MeasureError(f"the two runs of {value} do not sit at opposite phases of the divider")
        own.append((pair[0][0] + pair[1][0]) / 2)
        split.append(abs(pair[0][0] - pair[1][0]) / 2)
        drive_own.append((pair[0][1] + pair[1][1]) / 2)
    duty_all = largest([run[0] for pair in results.values() for run in pair])
    drive_all = largest([run[1] for pair in results.values() for run in pair])
    error, _ = measure.worst(counted, "max")

    words = []
    for load in loads:
        when = edges[index_of(load)] + 0.75 * CLOCK_PERIOD
        words.append(word(sampled_bits(t, wave[name], np.array([when]), vdd)[0] for name in register))
    once = loads_once(t, wave["v(load)"], wave["v(xdut.en)"], edges, words, fractions, vdd)

    start = edges[index_of(loads[0] + 1)]
    power = mean_power(t, wave["i(vdut)"], vdd, start, edges[-1])

    spice.emit("settle_ns", settle * 1e9)
    spice.emit("mean_error_lsb", error)
    spice.emit("duty_error_lsb", duty_all)
    spice.emit("duty_balance_lsb", largest(own))
    spice.emit("clock_parity_lsb", max(split))
    spice.emit("drive_error_lsb", drive_all)
    spice.emit("drive_balance_lsb", largest(drive_own))
    spice.emit("dither_rise_ps", np.mean(rise_delays) * 1e12)
    spice.emit("dither_fall_ps", np.mean(fall_delays) * 1e12)
    spice.emit("load_once", once)
    spice.emit("power_mw", power * 1e3)


if __name__ == "__main__":
    spice.main(run)
