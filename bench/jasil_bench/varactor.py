# ==============================================================================
# varactor.py  Fine array capacitance, small and large signal
# ==============================================================================

import math

import numpy as np

from jasil_bench import measure, spice

FREQUENCY_HZ = 8.0e9
WORDS_AC = (0, 32, 64)
WORD_TRAN = 32
SWING_PEAK_V = 0.5
SOURCE_OHM = 20.0
CYCLES = 4
CYCLES_MEASURED = 2
TEMPERATURES_C = (-40.0, 27.0, 125.0)


# ------------------------------------------------------------------------------
# Figures from waveforms
# ------------------------------------------------------------------------------

def fundamental(t, v, frequency_hz, cycles):
    """Complex amplitude of v at frequency_hz over the last whole cycles of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 2 or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("time and value must be equal finite arrays")
    period = 1.0 / frequency_hz
    start = t[-1] - cycles * period
    if cycles < 1 or start < t[0]:
        raise measure.MeasureError(f"record is shorter than {cycles} cycles")
    points = 256 * cycles
    grid = start + period * cycles * np.arange(points) / points
    samples = np.interp(grid, t, v)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency_hz * grid))


def differential_capacitance(t, vp, vn, current_p, current_n, frequency_hz, cycles):
    """Fundamental capacitance between two nodes driven in opposite phase, and the peak
    differential swing. The currents are those flowing into the nodes."""
    voltage = fundamental(t, np.asarray(vp) - np.asarray(vn), frequency_hz, cycles)
    current = fundamental(t, 0.5 * (np.asarray(current_p) - np.asarray(current_n)), frequency_hz, cycles)
    if abs(voltage) == 0:
        raise measure.MeasureError("no differential swing")
    return (current / voltage).imag / (2.0 * math.pi * frequency_hz), abs(voltage)


# ------------------------------------------------------------------------------
# Deck text
# ------------------------------------------------------------------------------

def array_lines(tag, word, tank_p, tank_n, dither=0):
    lines = [f"* fine word {word}, dither {dither}"]
    for unit in range(64):
        rail = "vdd" if unit < word else "0"
        lines.append(f"r_{tag}_{unit} f{tag}_{unit} {rail} 1k")
    lines.append(f"r_{tag}_dither d{tag} {'vdd' if dither else '0'} 1k")
    fines = " ".join(f"f{tag}_{unit}" for unit in range(63, -1, -1))
    lines.append(f"x{tag} {tank_p} {tank_n} {fines} d{tag} 0 vdd vdd 0 varactor_array")
    return lines


def ac_body(wave):
    blocks, measures, vectors = [], [], []
    # c64 has all 64 units low: the top count of 63 with the dither on the unit above it,
    # since fine63 is never high.
    cases = [(f"c{word}", min(word, 63), int(word == 64)) for word in WORDS_AC] + [("c32d", WORD_TRAN, 1)]
    for name, word, dither in cases:
        tag = f"a{name}"
        blocks.append(f"v{tag}p p{tag} 0 dc {{vcm}} ac 0.5")
        blocks.append(f"v{tag}n n{tag} 0 dc {{vcm}} ac 0.5 180")
        blocks += array_lines(tag, word, f"p{tag}", f"n{tag}", dither)
        blocks.append("")

        # current into the p side for 1 V differential
        measures.append(f"let {name} = -imag(i(v{tag}p))/(2*pi*real(frequency))")
        vectors.append(name)
    return spice.body("varactor_ac.sp", arrays="\n".join(blocks), measures="\n".join(measures),
                      vectors=" ".join(vectors), wave=wave)


def tran_body(wave, amplitude):
    blocks, vectors = [], []
    for word in (WORD_TRAN, WORD_TRAN + 1):
        tag = f"t{word}"
        for side, phase in (("p", 0), ("n", 180)):
            blocks.append(f"v{tag}{side} s{tag}{side} 0 sin({{vcm}} {amplitude:.6g} {FREQUENCY_HZ:g} 0 0 {phase})")
            blocks.append(f"r{tag}{side} s{tag}{side} {side}{tag} {SOURCE_OHM:g}")
            vectors += [f"v({side}{tag})", f"i(v{tag}{side})"]
        blocks += array_lines(tag, word, f"p{tag}", f"n{tag}")
        blocks.append("")
    period = 1.0 / FREQUENCY_HZ
    return spice.body("varactor_tran.sp", arrays="\n".join(blocks), vectors=" ".join(vectors),
                      wave=wave, step=f"{period / 128:.4g}", stop=f"{CYCLES * period:.4g}")


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_ac():
    wave = "varactor_ac.txt"
    spice.run(spice.deck("JASIL varactor array, ac capacitance", ac_body(wave)), "varactor_ac")
    names = [f"c{word}" for word in WORDS_AC] + ["c32d"]
    data = measure.read_wrdata(spice.workdir() / wave, names)
    row = np.nonzero(np.isclose(data["frequency"], FREQUENCY_HZ))[0]
    if row.size != 1:
        raise measure.MeasureError(f"ac table has no single row at {FREQUENCY_HZ:g} Hz")
    capacitance = {name: float(data[name][row[0]]) for name in names}
    for word in WORDS_AC:
        spice.emit(f"cap{word}_ff", 1e15 * capacitance[f"c{word}"])
    spice.emit("step_ac_ff", 1e15 * (capacitance["c0"] - capacitance["c64"]) / 64)
    spice.emit("step_dither_ac_ff", 1e15 * (capacitance["c32"] - capacitance["c32d"]))


def large_signal(temp, name):
    wave = f"{name}.txt"
    text = spice.deck("JASIL varactor unit, large-signal step", tran_body(wave, SWING_PEAK_V), temp=temp)
    spice.run(text, name)
    result = {}
    for word in (WORD_TRAN, WORD_TRAN + 1):
        tag = f"t{word}"
        columns = [f"v(p{tag})", f"v(n{tag})", f"i(v{tag}p)", f"i(v{tag}n)"]
        data = measure.read_wrdata(spice.workdir() / wave, columns)

        # source branch current is positive into the source, so the array takes its negative
        result[word] = differential_capacitance(
            data["time"], data[columns[0]], data[columns[1]], -data[columns[2]], -data[columns[3]],
            FREQUENCY_HZ, CYCLES_MEASURED)
    mean, swing = result[WORD_TRAN]
    return mean, mean - result[WORD_TRAN + 1][0], swing


def run():
    run_ac()
    labels = {-40.0: "cold", 27.0: "room", 125.0: "hot"}
    for temp in TEMPERATURES_C:
        label = labels[temp]
        mean, step, swing = large_signal(temp, f"varactor_tran_{label}")
        spice.emit(f"step_{label}_ff", 1e15 * step)
        spice.emit(f"cap32_{label}_ff", 1e15 * mean)
        spice.emit(f"swing_{label}_v", swing)


if __name__ == "__main__":
    spice.main(run)
