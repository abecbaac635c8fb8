# ==============================================================================
# test_bench_arrival.py  Fine word and dither arrival measurements
# ==============================================================================

import numpy as np
import pytest

from jasil_bench import measure
from jasil_bench import arrival
from jasil_bench.measure import MeasureError
from waves import VDD, ramp_edges

STEP = 1e-12
CLOCK_FIRST = 1.0e-9
CLOCK_PERIOD = 2e-9
EDGES = 8
FB_LAG = 190e-12


def timebase():
    return np.arange(0.0, CLOCK_FIRST + CLOCK_PERIOD * (EDGES + 1), STEP)


def clocks(t):
    """clk500 and an fb that toggles FB_LAG after every clk500 rise, falling at even rises."""
    rises = CLOCK_FIRST + CLOCK_PERIOD * np.arange(EDGES)
    clk500 = ramp_edges(t, rises, rises + CLOCK_PERIOD / 2)
    fb_falls = rises[0::2] + FB_LAG
    fb_rises = rises[1::2] + FB_LAG
    fb = ramp_edges(t, fb_rises, fb_falls[1:]) + VDD * (t < fb_falls[0] - 10e-12)
    return clk500, np.clip(fb, 0, VDD), rises


def unit_wave(t, rises, rise_delay, fall_delay, at):
    """A control node that rises rise_delay after the rises at the indices in at[0] and falls
    fall_delay after those in at[1]."""
    ups = [rises[i] + rise_delay for i in at[0]]
    downs = [rises[i] + fall_delay for i in at[1]]
    start_high = min(downs) < min(ups)
    wave = ramp_edges(t, ups, downs)
    if start_high:
        wave = ramp_edges(t, ups, downs) + VDD * (t < min(downs))
    return np.clip(wave, 0, VDD)


# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

def test_dither_arrival_known_answer_from_clock_and_fb():
    t = timebase()
    clk500, fb, rises = clocks(t)
    unit = unit_wave(t, rises, 280e-12, 300e-12, ([1, 3, 5], [2, 4, 6]))
    result = arrival.unit_arrivals(t, clk500, fb, unit, VDD)
    assert result["rise_s"] == pytest.approx(280e-12, abs=1e-12)
    assert result["fall_s"] == pytest.approx(300e-12, abs=1e-12)
    assert result["rise_fb_s"] == pytest.approx(280e-12 - FB_LAG, abs=1e-12)
    assert result["fall_fb_s"] == pytest.approx(300e-12 - FB_LAG, abs=1e-12)


def test_rise_and_fall_are_not_swapped_in_either_order():
    t = timebase()
    clk500, fb, rises = clocks(t)
    slow_fall = arrival.unit_arrivals(t, clk500, fb, unit_wave(t, rises, 250e-12, 400e-12, ([1, 3], [2, 4])), VDD)
    slow_rise = arrival.unit_arrivals(t, clk500, fb, unit_wave(t, rises, 400e-12, 250e-12, ([1, 3], [2, 4])), VDD)
    assert slow_fall["fall_s"] > slow_fall["rise_s"]
    assert slow_rise["rise_s"] > slow_rise["fall_s"]


def test_a_delay_twice_as_long_reads_twice_as_long():
    t = timebase()
    clk500, fb, rises = clocks(t)
    short = arrival.unit_arrivals(t, clk500, fb, unit_wave(t, rises, 300e-12, 300e-12, ([1, 3], [2, 4])), VDD)
    long = arrival.unit_arrivals(t, clk500, fb, unit_wave(t, rises, 600e-12, 600e-12, ([1, 3], [2, 4])), VDD)
    assert long["rise_s"] == pytest.approx(2 * short["rise_s"], rel=0.01)
    assert long["fall_fb_s"] - short["fall_fb_s"] == pytest.approx(300e-12, abs=1e-12)


def test_fine_unit_must_move_after_a_falling_fb_edge():
    t = timebase()
    clk500, fb, rises = clocks(t)
    right = unit_wave(t, rises, 500e-12, 520e-12, ([2], [4]))
    result = arrival.unit_arrivals(t, clk500, fb, right, VDD, "fall")
    assert result["rise_s"] == pytest.approx(500e-12, abs=1e-12)
    assert result["fall_fb_s"] == pytest.approx(520e-12 - FB_LAG, abs=1e-12)
    wrong = unit_wave(t, rises, 500e-12, 520e-12, ([1], [3]))
    with pytest.raises(MeasureError, match="did not make fb fall"):
        arrival.unit_arrivals(t, clk500, fb, wrong, VDD, "fall")


def test_a_path_longer_than_a_clock_period_fails():
    with pytest.raises(MeasureError, match="whole clock period"):
        arrival.path_delays([0.0, 2e-9, 4e-9], [4.0e-9 - 1e-12], 1.5e-9)


def test_a_unit_that_never_moves_fails():
    t = timebase()
    clk500, fb, _ = clocks(t)
    with pytest.raises(MeasureError, match="never crossed"):
        arrival.unit_arrivals(t, clk500, fb, np.zeros_like(t), VDD)


def test_a_crossing_before_every_clock_edge_fails():
    with pytest.raises(MeasureError, match="before every"):
        arrival.latest_before([1e-9, 3e-9], [0.5e-9])


# ------------------------------------------------------------------------------
# Fit values and skew
# ------------------------------------------------------------------------------

def test_fit_values_are_the_means_of_both_directions():
    fine = {"rise_fb_s": 350e-12, "fall_fb_s": 370e-12}
    dither = {"rise_fb_s": 340e-12, "fall_fb_s": 380e-12}
    values = arrival.fit_values(fine, dither)
    assert set(values) == set(arrival.FIT_KEYS)
    assert values["fine_delay_s"] == pytest.approx(360e-12)
    assert values["dither_delay_s"] == pytest.approx(360e-12)
    assert values["fine_fall_delay_s"] == pytest.approx(370e-12)
    assert values["dither_rise_delay_s"] == pytest.approx(340e-12)


@pytest.mark.parametrize("value", [-20e-12, 0.0, 2.5e-9, float("nan")])
def test_fit_values_outside_a_period_fail(value):
    fine = {"rise_fb_s": value, "fall_fb_s": 370e-12}
    dither = {"rise_fb_s": 340e-12, "fall_fb_s": 380e-12}
    with pytest.raises(MeasureError):
        arrival.fit_values(fine, dither)


def test_skew_keeps_the_larger_direction_and_its_sign_in_both_orders():
    fine = {"rise_s": 560e-12, "fall_s": 550e-12}
    early_dither = {"rise_s": 550e-12, "fall_s": 580e-12}
    late_dither = {"rise_s": 600e-12, "fall_s": 545e-12}
    assert arrival.skew(fine, early_dither) == pytest.approx(-30e-12)
    assert arrival.skew(fine, late_dither) == pytest.approx(-40e-12)
    assert arrival.skew(early_dither, fine) == pytest.approx(30e-12)


# ------------------------------------------------------------------------------
# Timing window
# ------------------------------------------------------------------------------

def test_setup_limit_is_the_last_offset_inside_the_push_out():
    offsets = np.arange(1.8e-9, 2.4e-9, 40e-12)
    pushes = np.clip(offsets - 2.1e-9, 0, None) * 2
    assert arrival.setup_limit(offsets, pushes) == pytest.approx(offsets[offsets <= 2.105e-9][-1])
    shuffled = np.random.default_rng(1).permutation(offsets.size)
    assert arrival.setup_limit(offsets[shuffled], pushes[shuffled]) == pytest.approx(
        arrival.setup_limit(offsets, pushes))


def test_setup_limit_fails_when_the_grid_misses_the_limit():
    offsets = np.arange(1.8e-9, 2.4e-9, 40e-12)
    with pytest.raises(MeasureError, match="too late"):
        arrival.setup_limit(offsets, np.full(offsets.size, 50e-12))
    with pytest.raises(MeasureError, match="too early"):
        arrival.setup_limit(offsets, np.zeros(offsets.size))
    with pytest.raises(MeasureError):
        arrival.setup_limit(offsets, np.zeros(offsets.size - 1))


def test_hold_limit_is_the_first_offset_after_the_last_pass():
    offsets = np.arange(-0.4e-9, 0.4e-9, 40e-12)
    passed = offsets < 0.15e-9
    assert arrival.hold_limit(offsets, passed) == pytest.approx(offsets[~passed][0])
    passed[3] = False
    assert arrival.hold_limit(offsets, passed) == pytest.approx(offsets[~passed & (offsets > 0)][0])


def test_hold_limit_fails_when_the_grid_misses_the_limit():
    offsets = np.arange(-0.4e-9, 0.4e-9, 40e-12)
    with pytest.raises(MeasureError, match="starts too late"):
        arrival.hold_limit(offsets, np.zeros(offsets.size, dtype=bool))
    with pytest.raises(MeasureError, match="ends too early"):
        arrival.hold_limit(offsets, np.ones(offsets.size, dtype=bool))


def test_held_swing_reads_a_node_that_strays():
    t = np.arange(0.0, 3e-9, STEP)
    held = np.where(t > 1.5e-9, 0.3, 0.0)
    assert arrival.held_swing(t, held, 1.0e-9, 2.0e-9) == pytest.approx(0.3)
    assert arrival.held_swing(t, held, 0.2e-9, 1.2e-9) == pytest.approx(0.0)
    with pytest.raises(MeasureError):
        arrival.held_swing(t, held, 2.0e-9, 2.0e-9)


def test_an_input_that_moves_the_wrong_number_of_times_fails():
    t = np.arange(0.0, 3e-9, STEP)
    wave = ramp_edges(t, [1e-9], [2e-9])
    assert arrival.change_times(t, wave, VDD, 2) == pytest.approx([1e-9, 2e-9], abs=1e-12)
    with pytest.raises(MeasureError, match="3 expected"):
        arrival.change_times(t, wave, VDD, 3)


# ------------------------------------------------------------------------------
# Stimulus and files
# ------------------------------------------------------------------------------

def test_every_bit_has_one_role_and_moving_bits_change_twice():
    roles = (arrival.DELAY_BITS + arrival.SETUP_BITS + arrival.HOLD_BITS + arrival.STATIC_BITS)
    assert sorted(roles) == list(range(64))
    changes = arrival.fine_changes(4.3e-9)
    for bit in range(64):
        assert len(changes[bit]) == (0 if bit in arrival.STATIC_BITS else 2)
    rises = arrival.nominal_rises(4.3e-9)
    assert changes[arrival.SETUP_BITS[0]][0] - rises[0] == pytest.approx(arrival.SETUP_OFFSETS[0])


def test_the_static_bits_hold_a_count_whose_next_unit_follows_the_dither():
    """fine63 stays low, and among the static bits only the dithered unit sees the bit below
    it high and its own low, so it alone of them follows d."""
    levels = {bit: arrival.static_level(bit) for bit in arrival.STATIC_BITS}
    assert levels[63] == 0
    carried = [bit for bit in arrival.STATIC_BITS[1:] if levels[bit - 1] and not levels[bit]]
    assert carried == [arrival.DITHERED_UNIT]
    assert 0 not in arrival.FINE_UNITS and set(arrival.FINE_UNITS) <= set(arrival.DELAY_BITS)


def test_level_changes_closer_than_an_edge_fail():
    with pytest.raises(MeasureError):
        arrival.level_pwl([(1e-9, 1), (1.01e-9, 0)], 0)


def test_a_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        measure.read_wrdata(tmp_path / "arrival.txt", arrival.VECTORS)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk500)\n0 0.1\n1e-12 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["time", "v(clk500)"])
    short = tmp_path / "short.txt"
    short.write_text("time v(clk500)\n0 0.1\n1e-12 0.2\n")
    with pytest.raises(MeasureError, match="no column"):
        measure.read_wrdata(short, ["time"] + arrival.VECTORS)


# ------------------------------------------------------------------------------
# Logic paths into sdm1
# ------------------------------------------------------------------------------

def test_latest_lead_is_the_smallest_lead_passed_with_every_larger_one():
    leads = np.array([1.0, 0.8, 0.6, 0.4, 0.2]) * 1e-9
    passed = np.array([True, True, True, False, False])
    assert arrival.latest_lead(leads, passed) == pytest.approx(0.6e-9)
    assert arrival.latest_lead(leads[::-1], passed[::-1]) == pytest.approx(0.6e-9)
    passed[0] = True
    passed[4] = True
    assert arrival.latest_lead(leads, passed) == pytest.approx(0.6e-9)


def test_latest_lead_needs_both_tries_of_a_group():
    leads = np.array([1.0, 1.0, 0.6, 0.6, 0.2, 0.2]) * 1e-9
    for passed in ([True, True, True, False, False, False], [True, True, False, True, False, False]):
        assert arrival.latest_lead(leads, passed) == pytest.approx(1.0e-9)


def test_latest_lead_fails_when_the_grid_misses_the_limit():
    leads = np.array([1.0, 0.6, 0.2]) * 1e-9
    with pytest.raises(MeasureError, match="starts too late"):
        arrival.latest_lead(leads, [False, True, True])
    with pytest.raises(MeasureError, match="ends too early"):
        arrival.latest_lead(leads, [True, True, True])
    with pytest.raises(MeasureError):
        arrival.latest_lead([1e-9, float("nan")], [True, False])
    with pytest.raises(MeasureError):
        arrival.latest_lead([], [])


def test_register_word_reads_bit_0_first():
    t = np.arange(0.0, 1e-9, STEP)
    word = 0x1E
    bits = [np.full(t.size, VDD * (word >> bit & 1)) for bit in range(8)]
    assert arrival.register_word(t, bits, 0.5e-9, VDD) == 0x1E
    assert arrival.register_word(t, bits[::-1], 0.5e-9, VDD) == 0x78
    with pytest.raises(MeasureError):
        arrival.register_word(t, bits[:7], 0.5e-9, VDD)
    bits[3] = np.full(t.size, np.nan)
    with pytest.raises(MeasureError):
        arrival.register_word(t, bits, 0.5e-9, VDD)


def test_launch_intervals_from_the_fb_edges_before_each_loading_edge():
    t = timebase()
    clk500, fb, rises = clocks(t)
    made_rise = rises[1::2]
    loading, to_fall, to_rise = arrival.launch_intervals(t, clk500, fb, made_rise[1:3] + 50e-12, VDD)
    assert loading == pytest.approx(made_rise[1:3], abs=1e-12)
    assert to_fall == pytest.approx(CLOCK_PERIOD - FB_LAG, abs=1e-12)
    assert to_rise == pytest.approx(2 * CLOCK_PERIOD - FB_LAG, abs=1e-12)
    with pytest.raises(MeasureError, match="rising fb edge"):
        arrival.launch_intervals(t, clk500, fb, rises[4:5], VDD)
    with pytest.raises(MeasureError, match="away from"):
        arrival.launch_intervals(t, clk500, fb, made_rise[1:2] + 0.5e-9, VDD)


def test_budgets_from_the_launching_edges():
    limits = {"frac": 0.2e-9, "load": 0.5e-9, "reset": -0.1e-9}
    budget = arrival.budgets(limits, 1.8e-9, 3.8e-9, 2.2e-9, 0.3e-9)
    assert budget["fine"] == pytest.approx(1.9e-9)
    assert budget["frac"] == pytest.approx(3.6e-9)
    assert budget["load"] == pytest.approx(1.3e-9)
    assert budget["reset"] == pytest.approx(3.9e-9)
    assert arrival.budgets(limits, 1.8e-9, 3.8e-9, 2.2e-9, -0.2e-9)["fine"] == pytest.approx(2.2e-9)


def test_path_limits_take_each_kind_on_its_own():
    events = [("load", 1e-9, 0xA5), ("load", 0.5e-9, 0x5A), ("load", 0.1e-9, 0xA5),
              ("frac", 0.4e-9, 0x5A), ("frac", 0.4e-9, 0xA5), ("frac", 0.0, 0x5A), ("frac", 0.0, 0xA5),
              ("frac", -0.2e-9, 0x5A), ("frac", -0.2e-9, 0xA5),
              ("reset", 0.6e-9, 0xFF), ("reset", 0.2e-9, 0xFF), ("reset", -0.1e-9, 0xFF)]
    leads = np.array([event[1] for event in events]) - 20e-12
    passed = np.array([True, True, False, True, True, True, False, False, False, True, False, False])
    limits = arrival.path_limits(events, leads, passed)
    assert limits["load"] == pytest.approx(0.48e-9)
    assert limits["frac"] == pytest.approx(0.38e-9)
    assert limits["reset"] == pytest.approx(0.58e-9)
    passed[6] = True
    passed[5] = False
    assert arrival.path_limits(events, leads, passed)["frac"] == pytest.approx(0.38e-9)


def test_path_plan_moves_every_frac_bit_both_ways_and_releases_reset_at_each_lead():
    events = arrival.path_events()
    edges = arrival.loading_edges(0.4e-9, 1.9e-9, len(events))
    assert np.diff(edges) == pytest.approx(np.full(len(events) - 1, arrival.PATH_PERIOD))
    load, reset, frac = arrival.path_changes(events, edges)
    for bit in range(8):
        moves = [(time, level) for time, level in frac[bit]
                 if any(abs(edge - lead - time) < 1e-15 for (kind, lead, _), edge in zip(events, edges)
                        if kind == "frac")]
        assert {level for _, level in moves} == {0, 1}
    for (kind, lead, _), edge in zip(events, edges):
        if kind == "frac":
            assert any(abs(edge - lead - time) < 1e-15 for bit in range(8) for time, _ in frac[bit])
        if kind == "reset":
            assert (edge - lead, 1) in reset
        if kind == "load":
            assert (edge - lead, 1) in load
    arrival.path_drivers(load, reset, frac)
    with pytest.raises(MeasureError):
        arrival.loading_edges(0.4e-9, 0.4e-9, 3)


def test_a_word_counts_as_taken_only_when_the_register_moves_to_it():
    assert arrival.word_taken(0x5A, 0xA5, 0xA5)
    assert not arrival.word_taken(0xA5, 0xA5, 0xA5)
    assert not arrival.word_taken(0x5A, 0x5A, 0xA5)
    assert not arrival.word_taken(0x5A, 0xA4, 0xA5)


def test_a_missed_load_between_sweeps_fails():
    events = arrival.path_events()
    sets = [index for index, event in enumerate(events) if event[0] == "set"]
    assert len(sets) == 2 and sets[0] == 0
    assert events[sets[1] + 1][2] != arrival.SET_WORD
    passed = np.ones(len(events), dtype=bool)
    arrival.check_sets(events, passed)
    passed[sets[1]] = False
    with pytest.raises(MeasureError, match="between sweeps"):
        arrival.check_sets(events, passed)
