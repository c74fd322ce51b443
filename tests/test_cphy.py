# ==============================================================================
# test_cphy.py   symbol coding, PRBS7 and sync search
# ==============================================================================

import itertools

import pytest

from model import cphy


def test_every_state_and_symbol_round_trips():
    for state, symbol in itertools.product(cphy.STATES, range(5)):
        after = cphy.next_state(state, symbol)
        assert after != state
        assert cphy.symbol_between(state, after) == symbol


def test_five_symbols_reach_five_different_states():
    for state in cphy.STATES:
        reached = {cphy.next_state(state, symbol) for symbol in range(5)}
        assert len(reached) == 5 and state not in reached


def test_flip_keeps_the_pair():
    assert cphy.next_state("+x", cphy.FLIP) == "-x"
    assert cphy.next_state("-z", cphy.FLIP) == "+z"


def test_rotation_and_polarity():
    assert cphy.next_state("+x", 2) == "+y"
    assert cphy.next_state("+x", 0) == "+z"
    assert cphy.next_state("+x", 3) == "-y"
    assert cphy.next_state("-y", 1) == "+x"


def test_comparator_table():
    assert cphy.COMPARATORS["+x"] == (1, 0, 0)
    assert cphy.COMPARATORS["-x"] == (0, 1, 1)
    assert cphy.COMPARATORS["+y"] == (0, 1, 0)
    assert cphy.COMPARATORS["-y"] == (1, 0, 1)
    assert cphy.COMPARATORS["+z"] == (0, 0, 1)
    assert cphy.COMPARATORS["-z"] == (1, 1, 0)


def test_driver_bits():
    assert [cphy.driver_bits(level) for level in (0, 1, 2)] == [(0, 0), (1, 0), (1, 1)]


def test_stream_encodes_and_decodes():
    symbols = cphy.prbs7_symbols(127)
    states = cphy.encode("-x", symbols)
    assert cphy.decode("-x", states) == symbols


def test_bad_symbol_and_bad_transition_fail():
    with pytest.raises(ValueError):
        cphy.next_state("+x", 5)
    with pytest.raises(ValueError):
        cphy.symbol_between("+x", "+x")


def test_prbs7_bit_period_is_127():
    bits = cphy.prbs7_bits(2 * 127)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]


def test_prbs7_symbols_repeat_every_127_and_use_only_five_values():
    symbols = cphy.prbs7_symbols(3 * 127)
    assert symbols[:127] == symbols[127:254] == symbols[254:]
    assert set(symbols) == {0, 1, 2, 3, 4}
    assert symbols[:127] != symbols[1:128]


def test_prbs7_seed_starts_the_register():
    assert cphy.prbs7_bits(8) == [0, 0, 0, 0, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        cphy.prbs7_bits(4, seed=0)


@pytest.mark.parametrize("offset", range(8))
def test_sync_found_at_each_word_offset(offset):
    noise = [0, 1, 2, 3, 0, 2, 1, 3][:offset]
    stream = noise + [cphy.FLIP] * 3 + list(cphy.SYNC_WORD) + cphy.prbs7_symbols(20)
    start = cphy.find_sync(stream)
    assert start == offset + 3 + 7
    assert stream[start:start + 20] == cphy.prbs7_symbols(20)


def test_sync_missing_gives_none():
    assert cphy.find_sync([cphy.FLIP] * 20) is None
    assert cphy.find_sync(list(cphy.SYNC_WORD[:-1]) + [0]) is None


def test_lane_stream_holds_c_at_mid_until_the_sync_word():
    states, first = cphy.lane_stream(10, 4, 127, 2)
    for state in states[:14]:
        assert cphy.LEVELS[state][2] == 1
    symbols = cphy.decode(states[9], states[10:])
    assert symbols[4:11] == list(cphy.SYNC_WORD)
    assert symbols[11:11 + 127] == cphy.prbs7_symbols(127)
    assert first == 21
