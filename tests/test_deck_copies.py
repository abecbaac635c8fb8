# ==============================================================================
# test_deck_copies.py  Decks that copy part of a block keep the block's sizes
# ==============================================================================
# The sdm1 bench and the settling deck carry the varactor array's dither path
# as devices of their own, with the load of the array's other AOIs on d; the
# array's drivers are the carry gate of the exact carry; the loop and arrival
# decks carry the array's retiming taps on fb and fb_b; and every deck that
# holds the 250 MHz TSPC stage must clock it through clk_buf as the top does.
# These tests read the files.

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Instance names of the dither path in the array and in both decks, in path order: the four
# stages into d, then the AOI and varactor pair of the unit above the decks' count of 32
COUNT = 32
PATH = ["xdly1_n", "xdly1_p", "xdly2_n", "xdly2_p", "xdbuf_n", "xdbuf_p", "xddrv_n", "xddrv_p"]
UNIT = [f"{name}_{COUNT}" for name in ("xdrvn", "xditn", "xcarn", "xdrvp", "xcarp", "xditp", "xvarp", "xvarn")]
ARRAY_PATH = PATH + UNIT
AOI_ROLES = ("xdrvn", "xditn", "xcarn", "xdrvp", "xcarp", "xditp", "xvarp", "xvarn")
SIZE_KEYS = ("w", "l", "as", "ad", "ps", "pd")
DECKS = ["bench/sdm1.sp", "bench/loop.sp"]


class CopyError(ValueError):
    pass


def device_lines(text):
    """Fields of each device line with its continuation lines joined, by instance name."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found = {}
    for line in joined:
        fields = line.split("$")[0].split()
        if fields and fields[0][0].lower() == "x":
            found[fields[0]] = fields
    return found


def device_sizes(text, names):
    """Model and size entries of each named device line, in the order of names."""
    lines = device_lines(text)
    missing = [name for name in names if name not in lines]
    if missing:
        raise CopyError(f"no device line for {', '.join(missing)}")
    result = []
    for name in names:
        fields = lines[name]
        model = next((f for f in fields[1:] if f.startswith("sg13_")), None)
        sizes = dict(f.split("=", 1) for f in fields if "=" in f)
        result.append((model,) + tuple(sizes.get(key) for key in SIZE_KEYS))
    return result


def multiplier(fields):
    sizes = dict(f.split("=", 1) for f in fields if "=" in f)
    return int(sizes.get("m", "1"))


@pytest.mark.parametrize("path", DECKS)
def test_deck_carries_the_arrays_dither_path(path):
    array = device_sizes((ROOT / "spice/varactor_array.spice").read_text(), ARRAY_PATH)
    deck = device_sizes((ROOT / path).read_text(), ARRAY_PATH)
    assert deck == array


@pytest.mark.parametrize("path", DECKS)
def test_deck_loads_d_with_the_other_63_aois(path):
    """The other units' AOIs sit on d as two groups of the array's sizes, the units below the
    count held high and those above held low, and together they number 63."""
    text = (ROOT / path).read_text()
    lines = device_lines(text)
    array = device_sizes((ROOT / "spice/varactor_array.spice").read_text(), UNIT)
    counts = {}
    for group, held in (("below", {"vdd", "vaux"}), ("above", {"0"})):
        names = [f"{role}_{group}" for role in AOI_ROLES]
        assert device_sizes(text, names) == array
        ms = {multiplier(lines[name]) for name in names}
        assert len(ms) == 1
        counts[group] = ms.pop()
        for role in ("xdrvn", "xcarn", "xdrvp", "xcarp"):
            assert lines[f"{role}_{group}"][2] in held
        for role in ("xditn", "xditp"):
            assert lines[f"{role}_{group}"][2] == "d"
    assert counts == {"below": COUNT, "above": 63 - COUNT}


@pytest.mark.parametrize("path", DECKS)
def test_deck_unit_sits_above_the_count(path):
    """The deck's unit sees held<count - 1> high, held<count> low and d on its carry inputs."""
    lines = device_lines((ROOT / path).read_text())
    assert lines[f"xdrvn_{COUNT}"][2] == lines[f"xdrvp_{COUNT}"][2] == "0"
    assert lines[f"xcarn_{COUNT}"][2] in ("vdd", "vaux") and lines[f"xcarp_{COUNT}"][2] in ("vdd", "vaux")
    assert lines[f"xditn_{COUNT}"][2] == lines[f"xditp_{COUNT}"][2] == "d"
    assert lines["xddrv_n"][1] == lines["xddrv_p"][1] == "d"


def test_a_changed_width_is_seen():
    text = (ROOT / "bench/sdm1.sp").read_text()
    changed = re.sub(r"^(xdly2_n .*?)w=\S+", r"\1w=0.3u", text, count=1, flags=re.M)
    assert changed != text
    array = device_sizes((ROOT / "spice/varactor_array.spice").read_text(), ARRAY_PATH)
    assert device_sizes(changed, ARRAY_PATH) != array


def test_a_missing_device_fails():
    with pytest.raises(CopyError):
        device_sizes("xdly1_n a b 0 0 sg13_lv_nmos w=0.3u l=0.47u\n", ARRAY_PATH)


# ------------------------------------------------------------------------------
# The array's drivers: ctl<k> = NOT(held<k> OR (held<k-1> AND d))
# ------------------------------------------------------------------------------

def conducts(devices, start, end, levels, kind):
    """True when a path of on devices of the kind joins start to end. levels maps gate nets to
    0 or 1; an NMOS is on at 1, a PMOS at 0."""
    on = [(f[1], f[3]) for f in devices if kind in f[5] and levels[f[2]] == (1 if kind == "nmos" else 0)]
    reached, frontier = {start}, [start]
    while frontier:
        net = frontier.pop()
        for a, b in on:
            for x, y in ((a, b), (b, a)):
                if x == net and y not in reached:
                    reached.add(y)
                    frontier.append(y)
    return end in reached


def driver_devices(lines, unit):
    """Device lines of a unit's driver: every MOS that touches its control node or the nodes
    between its series devices, less the varactor pair."""
    nets = {f"ctl{unit}", f"xn{unit}", f"xp{unit}"}
    return [f for name, f in lines.items()
            if not name.startswith(("xvar", "xlat")) and (f[1] in nets or f[3] in nets)]


@pytest.mark.parametrize("unit", [0, 1, 32, 63])
def test_each_driver_is_the_carry_gate(unit):
    lines = device_lines((ROOT / "spice/varactor_array.spice").read_text())
    devices = driver_devices(lines, unit)
    for held in (0, 1):
        for below in (0, 1):
            for d in (0, 1):
                levels = {f"held{unit}": held, "d": d, "vdd": 1, "vss": 0}
                if unit:
                    levels[f"held{unit - 1}"] = below
                elif not below:
                    continue  # unit 0's held<-1> is a constant one
                want = int(not (held or (below and d)))
                up = conducts(devices, f"ctl{unit}", "vdd", levels, "pmos")
                down = conducts(devices, f"ctl{unit}", "vss", levels, "nmos")
                assert (up, down) == (bool(want), not want), (held, below, d)


def test_every_unit_repeats_unit_63s_sizes():
    text = (ROOT / "spice/varactor_array.spice").read_text()
    top = device_sizes(text, [f"{role}_63" for role in AOI_ROLES])
    for unit in range(1, 63):
        assert device_sizes(text, [f"{role}_{unit}" for role in AOI_ROLES]) == top


def test_the_array_has_no_dither_unit():
    lines = device_lines((ROOT / "spice/varactor_array.spice").read_text())
    assert not [name for name in lines if "dither" in name]
    assert not [f for f in lines.values() if "ctl_dither" in f]
    varactors = [name for name in lines if name.startswith("xvar")]
    assert len(varactors) == 128


# The array's retiming taps on fb and fb_b and the clock stage they drive
TAP_PATH = ["xtap_n", "xtap_p", "xtapb_n", "xtapb_p", "xckn_n", "xckn_p", "xckp_n", "xckp_p"]
TAP_DECKS = ["bench/loop.sp", "bench/loop_detector.sp", "bench/loop_fit_chain.sp", "bench/arrival_paths.sp"]


def tap_nets(text):
    """Gate and drain of each tap device, by instance name."""
    nets = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] in TAP_PATH:
            nets[fields[0]] = (fields[1], fields[2])
    return nets


@pytest.mark.parametrize("path", TAP_DECKS)
def test_decks_carry_the_arrays_retiming_taps(path):
    array = device_sizes((ROOT / "spice/varactor_array.spice").read_text(), TAP_PATH)
    text = (ROOT / path).read_text()
    assert device_sizes(text, TAP_PATH) == array
    nets = tap_nets(text)
    assert [nets[name][1] for name in ("xtap_n", "xtap_p", "xtapb_n", "xtapb_p")] == ["fb", "fb", "fb_b", "fb_b"]
    assert nets["xckn_n"][1] == nets["xtapb_n"][0] and nets["xckp_n"][1] == nets["xtap_n"][0]


def test_a_tap_on_the_wrong_clock_is_seen():
    text = (ROOT / "bench/loop.sp").read_text()
    changed = re.sub(r"^(xtap_n\s+\S+\s+)fb\b", r"\1fb_b", text, count=1, flags=re.M)
    assert changed != text
    assert tap_nets(changed)["xtap_n"][1] == "fb_b"


DIV250_DECKS = ["spice/jasil_analog.spice", "bench/arrival.sp", "bench/arrival_start.sp", "bench/bbpd.sp",
                "bench/div_tspc.sp", "bench/divider.sp", "bench/loop_fit_chain.sp", "bench/noise_chain.sp"]


def buffered_stage(text, stage="xdiv250", buffer="xbuf250"):
    """True where the stage's clock net is the output of a clk_buf instance fed from clk500."""
    lines = [line.split("$")[0].split() for line in text.splitlines()]
    stages = [f for f in lines if f and f[0].lower() == stage]
    buffers = [f for f in lines if f and f[0].lower() == buffer.lower() and f[-1] == "clk_buf"]
    if len(stages) != 1 or len(buffers) != 1:
        raise CopyError(f"{len(stages)} {stage} and {len(buffers)} {buffer} lines")
    return buffers[0][1] in ("clk500", "clk") and stages[0][1] == buffers[0][2] and stages[0][-1] == "div_tspc"


@pytest.mark.parametrize("path", DIV250_DECKS)
def test_the_250_mhz_stage_is_clocked_through_clk_buf(path):
    assert buffered_stage((ROOT / path).read_text())


def test_sdm1_bench_clocks_its_divider_through_clk_buf():
    assert buffered_stage((ROOT / "bench/sdm1.sp").read_text(), stage="xdiv", buffer="xbuf")


def test_an_unbuffered_stage_is_seen():
    text = "xbuf250 clk500 clk500_d vdd 0 clk_buf\nxdiv250 clk500 fb fb_b vdd 0 div_tspc\n"
    assert not buffered_stage(text)
    with pytest.raises(CopyError):
        buffered_stage("xdiv250 clk500 fb fb_b vdd 0 div_tspc\n")
