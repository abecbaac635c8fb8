# ==============================================================================
# test_deck_copies.py  Decks that copy part of a block keep the block's sizes
# ==============================================================================
# The sdm1 bench and the settling deck carry the varactor array's dither path
# as devices of their own, the loop and arrival decks carry the array's retiming
# taps on fb and fb_b, and every deck that holds the 250 MHz TSPC stage
# must clock it through clk_buf as the top does. These tests read the files.

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Instance names of the dither path in each file, in path order
ARRAY_PATH = ["xdly1_n", "xdly1_p", "xdly2_n", "xdly2_p", "xdrvn_dither", "xdrvp_dither",
              "xvarp_dither", "xvarn_dither"]
SDM1_PATH = ["Xd1n", "Xd1p", "Xd2n", "Xd2p", "Xdn", "Xdp", "Xvp", "Xvn"]
SIZE_KEYS = ("w", "l", "as", "ad", "ps", "pd")


class CopyError(ValueError):
    pass


def device_sizes(text, names):
    """Model and size entries of each named device line, in the order of names."""
    found = {}
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] in names:
            model = next((f for f in fields[1:] if f.startswith("sg13_")), None)
            sizes = dict(f.split("=", 1) for f in fields if "=" in f)
            found[fields[0]] = (model,) + tuple(sizes.get(key) for key in SIZE_KEYS)
    missing = [name for name in names if name not in found]
    if missing:
        raise CopyError(f"no device line for {', '.join(missing)}")
    return [found[name] for name in names]


def test_sdm1_bench_carries_the_arrays_dither_path():
    array = device_sizes((ROOT / "spice/varactor_array.spice").read_text(), ARRAY_PATH)
    bench = device_sizes((ROOT / "bench/sdm1.sp").read_text(), SDM1_PATH)
    assert bench == array


def test_settling_deck_carries_the_arrays_dither_path():
    array = device_sizes((ROOT / "spice/varactor_array.spice").read_text(), ARRAY_PATH)
    deck = device_sizes((ROOT / "bench/loop.sp").read_text(), ARRAY_PATH)
    assert deck == array


def test_a_changed_width_is_seen():
    text = (ROOT / "bench/sdm1.sp").read_text()
    changed = re.sub(r"^(Xd2n .*?)w=\S+", r"\1w=0.3u", text, count=1, flags=re.M)
    assert changed != text
    array = device_sizes((ROOT / "spice/varactor_array.spice").read_text(), ARRAY_PATH)
    assert device_sizes(changed, SDM1_PATH) != array


def test_a_missing_device_fails():
    with pytest.raises(CopyError):
        device_sizes("Xd1n a b 0 0 sg13_lv_nmos w=0.3u l=0.47u\n", SDM1_PATH)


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
