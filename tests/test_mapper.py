# ==============================================================================
# test_mapper.py   word mapping of cphy.py and the RTL mappers
# ==============================================================================

import itertools

import pytest

from model import cphy
from test_rtl import simulate

WORDS = 1 << 16
GROUPS = 5 ** cphy.GROUP_SYMBOLS
SOURCES = ["rtl/word_mapper.sv", "rtl/word_demapper.sv", "tb/mapper_tb.sv"]


def packed(symbols):
    return sum(symbol << 3 * index for index, symbol in enumerate(symbols))


def unpacked(group):
    return [(group >> 3 * index) & 7 for index in range(cphy.GROUP_SYMBOLS)]


def mapper_mismatches(rows):
    """Rows of word, group, word back and error that disagree with cphy.py."""
    wrong = []
    for word, group, back, error in rows:
        word = int(word, 16)
        if unpacked(int(group, 8)) != cphy.word_symbols(word) or (int(back, 16), error) != (word, "0"):
            wrong.append((word, group, back, error))
    return wrong


def demapper_mismatches(rows):
    """Rows of group, word and error that disagree with cphy.py."""
    wrong = []
    for group, word, error in rows:
        if (int(word, 16), error == "1") != cphy.group_word(unpacked(int(group, 8))):
            wrong.append((group, word, error))
    return wrong


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def test_every_word_round_trips():
    for word in range(WORDS):
        symbols = cphy.word_symbols(word)
        assert len(symbols) == 7 and max(symbols) <= 4
        assert cphy.group_word(symbols) == (word, False)


def test_groups_count_in_base_5_and_flag_from_65536():
    # itertools.product counts with the first symbol most significant
    for value, symbols in enumerate(itertools.product(range(5), repeat=7)):
        if value < WORDS:
            assert cphy.word_symbols(value) == list(symbols)
            assert cphy.group_word(symbols) == (value, False)
        else:
            assert cphy.group_word(symbols) == (value - WORDS, True)
    assert value == GROUPS - 1


def test_known_words():
    assert cphy.word_symbols(0) == [0] * 7
    assert cphy.word_symbols(1) == [0, 0, 0, 0, 0, 0, 1]
    assert cphy.word_symbols(15625) == [1, 0, 0, 0, 0, 0, 0]
    assert cphy.word_symbols(65535) == [4, 0, 4, 4, 1, 2, 0]
    assert cphy.group_word([4] * 7) == (12588, True)


@pytest.mark.parametrize("position", range(7))
def test_symbols_above_4_flag_with_word_0(position):
    for background in ([0] * 7, [4] * 7, cphy.word_symbols(40000)):
        for symbol in (5, 6, 7):
            group = list(background)
            group[position] = symbol
            assert cphy.group_word(group) == (0, True)


def test_bad_words_and_groups_raise():
    for word in (-1, WORDS, 2.5):
        with pytest.raises(ValueError):
            cphy.word_symbols(word)
    for group in ([0] * 6, [0] * 8, [0] * 6 + [8], [-1] + [0] * 6):
        with pytest.raises(ValueError):
            cphy.group_word(group)


# ------------------------------------------------------------------------------
# RTL against the reference
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_rows(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("mapper"), "mapper", SOURCES)
    rows = {"word": [], "group": [], "high": []}
    for line in lines:
        label, *fields = line.split()
        if label in rows:
            rows[label].append(fields)
    return rows


def test_mapper_and_loopback_match_cphy_for_every_word(bench_rows):
    rows = bench_rows["word"]
    assert [int(row[0], 16) for row in rows] == list(range(WORDS))
    assert mapper_mismatches(rows) == []


def test_demapper_matches_cphy_for_every_group(bench_rows):
    rows = bench_rows["group"]
    expected = [packed(symbols) for symbols in itertools.product(range(5), repeat=7)]
    assert [int(row[0], 8) for row in rows] == expected
    assert demapper_mismatches(rows) == []
    assert sum(row[2] == "1" for row in rows) == GROUPS - WORDS


def test_demapper_flags_every_symbol_above_4(bench_rows):
    rows = bench_rows["high"]
    symbols = [unpacked(int(row[0], 8)) for row in rows]
    assert all(max(group) > 4 for group in symbols)
    covered = {(position, symbol) for group in symbols for position, symbol in enumerate(group) if symbol > 4}
    assert covered == set(itertools.product(range(7), (5, 6, 7)))
    assert demapper_mismatches(rows) == []


def test_garbled_rows_are_caught():
    assert mapper_mismatches([["0001", "1000000", "0001", "0"]]) == []
    assert mapper_mismatches([["0001", "0000001", "0001", "0"]]) != []
    assert mapper_mismatches([["0001", "1000000", "0001", "1"]]) != []
    assert demapper_mismatches([["1000000", "0001", "0"]]) == []
    assert demapper_mismatches([["1000000", "0002", "0"]]) != []
    assert demapper_mismatches([["0000005", "0000", "0"]]) != []
