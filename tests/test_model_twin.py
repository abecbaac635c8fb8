# ==============================================================================
# test_model_twin.py  Bit-true twin of the loop logic and sdm1
# ==============================================================================

import pytest

from jasil.model.twin import LoopLogic, LoopTwin, ModulatorTwin, fraction_feed, integrate

FINE = 1 << 16


# ------------------------------------------------------------------------------
# Integrator
# ------------------------------------------------------------------------------

def test_pair_step_follows_ki_shift():
    word = 32 * FINE
    assert integrate(word, 0b11, 14) - word == 8
    assert word - integrate(word, 0b00, 14) == 8
    assert integrate(word, 0b11, 6) - word == 2048
    assert integrate(word, 0b01, 6) == word
    assert integrate(word, 0b10, 6) == word


def test_integrator_saturates_at_both_rails():
    assert integrate((1 << 22) - 5, 0b11, 14) == (1 << 22) - 1
    assert integrate(5, 0b00, 14) == 0


def test_twin_steps_and_carries_both_ways():
    twin = LoopTwin(fine=31, fraction=0xFFFC)

    # up across the integer step
    out = twin.step(1, 1, 14)
    assert (out.fine_count, out.fraction) == (32, 0x0004)
    assert out.thermometer == 32

    # back down
    out = twin.step(0, 0, 14)
    assert (out.fine_count, out.fraction) == (31, 0xFFFC)
    assert out.frac == 255


def test_twin_preset_and_hold():
    twin = LoopTwin()
    out = twin.step(1, 1, 6, preset=True, preset_word=(20 << 16) | 0x8000)
    assert (out.fine_count, out.fraction) == (20, 0x8000)
    out = twin.step(1, 1, 6, hold=True)
    assert (out.fine_count, out.fraction) == (20, 0x8000)
    with pytest.raises(ValueError):
        twin.step(1, 2, 6)
    with pytest.raises(ValueError):
        twin.step(1, 1, 16)


# ------------------------------------------------------------------------------
# Fraction feed
# ------------------------------------------------------------------------------

def test_fraction_feed_is_the_top_byte():
    assert fraction_feed(0x1280) == 0x12
    assert fraction_feed(0x12FF) == 0x12
    assert fraction_feed(0x1300) == 0x13
    assert fraction_feed(0xFFFF) == 0xFF
    assert fraction_feed(0x00FF) == 0
    assert all(fraction_feed(top << 8 | low) == top for top in range(256) for low in (0, 0x7F, 0xFF))


def test_twin_frac_follows_the_word_after_the_edge():
    twin = LoopTwin(fine=10, fraction=0x12FC)
    out = twin.step(1, 1, 14)
    assert out.fraction == 0x1304
    assert out.frac == 0x13

    # the same word a second time gives the same frac, with no dither between
    twin = LoopTwin(fine=10, fraction=0x1280)
    assert [twin.step(0, 1, 14).frac for _ in range(4)] == [0x12] * 4

    # a frac near 255 is passed as it stands, and the carry goes to the count
    twin = LoopTwin(fine=31, fraction=0xFFF8)
    out = twin.step(1, 1, 14)
    assert (out.fine_count, out.fraction, out.frac) == (32, 0x0000, 0)


def test_twin_frac_is_held_in_hold_mode():
    twin = LoopTwin(fine=10, fraction=0x4000)
    twin.step(0, 1, 14)
    assert twin.frac == 0x40
    twin.step(1, 1, 6, preset=True, preset_word=(10 << 16) | 0x9000, hold_mode=True)
    assert twin.frac == 0x40


# ------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------

def test_modulator_mean_equals_input():
    modulator = ModulatorTwin()
    modulator.clock(True, 64)
    bits = [modulator.clock(False, 0) for _ in range(256)]
    assert sum(bits) == 64
    assert bits[:8] == [0, 0, 0, 1, 0, 0, 0, 1]


def test_modulator_loads_once_and_adds_the_old_register():
    modulator = ModulatorTwin()
    modulator.clock(True, 200)
    assert modulator.register == 200 and modulator.accumulator == 0

    # load still high at the next edge: no second load
    modulator.clock(True, 17)
    assert modulator.register == 200 and modulator.accumulator == 200

    # a new load is taken only after load was low at an edge
    modulator.clock(False, 17)
    modulator.clock(True, 100)
    assert modulator.register == 100
    assert modulator.accumulator == (200 * 3) % 256
    assert modulator.clock(False, 0) == ((200 * 3) % 256 + 100) >> 8


# ------------------------------------------------------------------------------
# Logic at fb edges
# ------------------------------------------------------------------------------

def test_logic_pairs_decisions_and_launches_thermometer_at_midway_edge():
    logic = LoopLogic(fine=31, fraction=0xFFFC, ki_shift=14)

    # first loop edge sees the reset pair (late, early) and holds the word
    logic.rise(1)
    assert logic.twin.word == (31 << 16) | 0xFFFC
    logic.fall()
    assert logic.load

    # second loop edge: two late decisions raise the word across the integer
    logic.rise(1)
    logic.fall()
    assert not logic.load
    logic.rise(0)
    assert logic.twin.fine_count == 32 and logic.thermometer == 31
    logic.fall()
    assert logic.load

    # midway edge launches the count, which holds through the falling edge
    logic.rise(0)
    assert logic.thermometer == 32
    logic.fall()
    assert logic.thermometer == 32 and not logic.load


@pytest.mark.parametrize("fine, fraction, pair", [
    (31, 0xFFFC, 1),
    (32, 0x0004, 0),
], ids=["fraction wraps up", "fraction wraps down"])
def test_count_and_new_fraction_share_one_modulator_edge(fine, fraction, pair):
    """sdm1 adds the frac it loaded at the midway edge first at the falling
    edge after it. The logic launches the count at the midway edge, and the
    array must take it at that falling edge."""
    logic = LoopLogic(fine=fine, fraction=fraction, ki_shift=14)
    modulator = ModulatorTwin()
    modulator.register = logic.twin.frac = fraction_feed(fraction)
    array = fine
    launched, counts, added = [], [], []
    for edge in range(12):
        added.append(modulator.register)
        modulator.clock(logic.load, logic.twin.frac)
        if edge % 2 == 0:
            logic.rise(pair)
        else:
            array = logic.thermometer
            logic.fall()
        launched.append(logic.thermometer)
        counts.append(array)

    launch_edge = next(edge for edge, count in enumerate(launched) if count != fine)
    count_edge = next(edge for edge, count in enumerate(counts) if count != fine)
    added_edge = next(edge for edge, value in enumerate(added) if value != added[0])
    assert counts[-1] == fine + (1 if pair else -1)
    assert {added[0], added[-1]} == {0, 255}
    assert launch_edge == 6
    assert count_edge == added_edge == 7


def test_acquisition_term_moves_the_shown_word_only():
    twin = LoopTwin(fine=30, fraction=0x8000)
    out = twin.step(1, 1, 6, acquisition=True)
    assert out.fine_count == 30 and out.thermometer == 34
    out = twin.step(0, 1, 6, acquisition=True)
    assert out.thermometer == out.fine_count == 30
    out = twin.step(0, 0, 6, acquisition=True)
    assert out.thermometer == out.fine_count - 4
    out = twin.step(0, 0, 6)
    assert out.thermometer == out.fine_count


def test_count_aid_overrides_the_pair():
    twin = LoopTwin(fine=30)
    assert twin.step(0, 0, 6, aid_raise=True).word == (30 << 16) + 2048
    assert twin.step(1, 1, 6, aid_lower=True).word == 30 << 16


def test_hold_mode_freezes_word_and_frac():
    twin = LoopTwin(fine=30, fraction=0x1280)
    before = twin.step(0, 1, 6)
    out = twin.step(1, 1, 6, preset=True, preset_word=5 << 16, hold_mode=True)
    assert (out.word, out.frac) == (before.word, before.frac)
