# ==============================================================================
# test_word_stream.py   PRBS15 words and 7:8 gearboxes against cphy.py
# ==============================================================================

import itertools

import pytest

from model import cphy
from test_rtl import simulate

PERIOD = 2 ** 15 - 1
SYNC_SLOTS = [cphy.FLIP] + list(cphy.SYNC_WORD)
FLIP_GROUP = [cphy.FLIP] * cphy.GROUP_SYMBOLS
DROP_CASE, DROP_OFFSET, DROP_TAKE = 8, 5, 9
CHECKER_CASES = ("clean", "corrupted", "before_drop", "dropped", "raised", "saturated")


def numbered_groups(count):
    """Groups of distinct symbol labels, so that any misplaced symbol shows."""
    return [[cphy.GROUP_SYMBOLS * group + index for index in range(cphy.GROUP_SYMBOLS)]
            for group in range(count)]


def shifted_words(groups, offset):
    """Words whose first group starts at slot offset, behind the sync word's tail."""
    symbols = SYNC_SLOTS[cphy.WORD_SLOTS - offset:] + list(itertools.chain(*groups))
    symbols += [cphy.FLIP] * (-len(symbols) % cphy.WORD_SLOTS)
    return [symbols[index:index + cphy.WORD_SLOTS] for index in range(0, len(symbols), cphy.WORD_SLOTS)]


# ------------------------------------------------------------------------------
# PRBS15 reference
# ------------------------------------------------------------------------------

def test_prbs15_period_is_32767_bits():
    bits = cphy.prbs15_bits(2 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:]
    assert sum(bits[:PERIOD]) == 2 ** 14
    # Any shorter period divides one of these
    for shorter in (PERIOD // 7, PERIOD // 31, PERIOD // 151):
        assert bits[:PERIOD - shorter] != bits[shorter:PERIOD]


@pytest.mark.parametrize("seed", [cphy.PRBS15_SEED, 0x0001, 0x4B2D])
def test_prbs15_follows_the_recurrence_from_its_seed(seed):
    history = [(seed >> (14 - index)) & 1 for index in range(15)] + cphy.prbs15_bits(3000, seed)
    for n in range(15, len(history)):
        assert history[n] == history[n - 15] ^ history[n - 14], n


def test_prbs15_words_are_the_bits_first_bit_high():
    count = 600
    bits = cphy.prbs15_bits(16 * count)
    for index, word in enumerate(cphy.prbs15_words(count)):
        assert word == int("".join(str(bit) for bit in bits[16 * index:16 * index + 16]), 2)
    assert cphy.prbs15_words(2, seed=0x0001) != cphy.prbs15_words(2)


@pytest.mark.parametrize("seed", [0, 0x8000])
def test_prbs15_seed_out_of_range_is_refused(seed):
    with pytest.raises(ValueError):
        cphy.prbs15_bits(1, seed)


# ------------------------------------------------------------------------------
# Packing reference
# ------------------------------------------------------------------------------

def test_eight_groups_fill_seven_words():
    groups = numbered_groups(8)
    words = cphy.words_to_slots(groups)
    assert len(words) == 7
    assert words[0] == groups[0] + groups[1][:1]
    assert words[6] == groups[6][6:] + groups[7]
    assert list(itertools.chain(*words)) == list(range(56))


@pytest.mark.parametrize("count", [8, 24, 13, 7])
def test_packing_round_trip(count):
    groups = numbered_groups(count)
    symbols = list(itertools.chain(*cphy.words_to_slots(groups)))
    assert len(symbols) % 8 == 0 and len(symbols) - 7 * count < 8
    assert symbols[7 * count:] == [cphy.FLIP] * (len(symbols) - 7 * count)
    assert cphy.slots_to_groups(cphy.words_to_slots(groups))[:count] == groups


@pytest.mark.parametrize("offset", range(8))
def test_unpacking_round_trip_at_every_offset(offset):
    groups = numbered_groups(40)
    words = shifted_words(groups, offset)
    assert words[0][:offset] == SYNC_SLOTS[8 - offset:]
    assert cphy.slots_to_groups(words, offset)[:40] == groups
    assert cphy.slots_to_groups(words, (offset + 1) % 8)[:40] != groups


def test_bad_offset_and_group_size_are_refused():
    with pytest.raises(ValueError):
        cphy.slots_to_groups([[0] * 8], 8)
    with pytest.raises(ValueError):
        cphy.words_to_slots([[0] * 6])


# ------------------------------------------------------------------------------
# Word PRBS and checker
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def prbs_lines(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("word_prbs"), "word_prbs",
                     ["rtl/trio_pkg.sv", "rtl/word_prbs.sv", "rtl/word_checker.sv", "tb/word_prbs_tb.sv"])
    fields = [line.split() for line in lines]
    words = [int(row[1]) for row in fields if row[0] == "word"]
    corrupted = [(int(row[1]), int(row[2])) for row in fields if row[0] == "corrupt"]
    # Checker state at the end of each case: locked, error_count
    results = {row[0]: (int(row[1]), int(row[2])) for row in fields if row[0] in CHECKER_CASES}
    assert sorted(results) == sorted(CHECKER_CASES), lines[-12:]
    return words, corrupted, results


def test_generator_words_match_cphy(prbs_lines):
    words, _, _ = prbs_lines
    assert len(words) >= 300
    assert words == cphy.prbs15_words(len(words))


def test_checker_finds_no_error_on_a_clean_stream(prbs_lines):
    assert prbs_lines[2]["clean"] == (1, 0)


def test_checker_counts_each_corrupted_word_once(prbs_lines):
    _, corrupted, results = prbs_lines
    assert len(corrupted) == 4 and all(mask != 0 for _, mask in corrupted)
    assert any(bin(mask).count("1") > 1 for _, mask in corrupted)
    assert results["corrupted"] == (1, len(corrupted))


def test_checker_clears_and_reseeds_when_enable_drops(prbs_lines):
    results = prbs_lines[2]
    assert results["before_drop"] == (1, 1)
    assert results["dropped"] == (0, 0)
    assert results["raised"] == (1, 2)


def test_checker_count_saturates(prbs_lines):
    assert prbs_lines[2]["saturated"] == (1, 65535)


# ------------------------------------------------------------------------------
# Group gearboxes
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def gearbox_cases(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("group_gearbox"), "group_gearbox",
                     ["rtl/trio_pkg.sv", "rtl/group_gearbox.sv", "tb/group_gearbox_tb.sv"])
    cases = {}
    for line in lines:
        kind, *fields = line.split()
        if kind not in ("tx", "sent", "rxword", "rxpair"):
            continue
        numbers = [int(field) for field in fields]
        case = cases.setdefault(numbers[0], {"tx": [], "sent": [], "rxword": [], "rxpair": []})
        case[kind].append(numbers[1:])
    assert sorted(cases) == list(range(9))
    return cases


def case_offset(case):
    return DROP_OFFSET if case == DROP_CASE else case


def expected_groups(case, sent):
    """Groups on the line: those sent, with a pair of flips where one was missing."""
    groups = [pair[index:index + 7] for pair in sent for index in (0, 7)]
    if case == DROP_CASE:
        groups[2 * DROP_TAKE:2 * DROP_TAKE] = [FLIP_GROUP, FLIP_GROUP]
    return groups


@pytest.mark.parametrize("case", range(9))
def test_tx_takes_four_pairs_in_seven_clocks(gearbox_cases, case):
    lines = gearbox_cases[case]["tx"]
    start = [line[0] for line in lines].index(1)
    assert start >= 2 and all(line[1:4] == [0, 0, 0] for line in lines[:start])
    assert [line[3] for line in lines[start:]] == [0] + [1] * (len(lines) - start - 1)
    held, ready = 0, []
    for _ in lines[start:]:
        ready.append(int(held < 8))
        held += 14 * ready[-1] - 8
    assert [line[1] for line in lines[start:]] == ready
    assert ready[:14] == [1, 1, 0, 1, 0, 1, 0] * 2
    taken = [index for index, line in enumerate(lines[start:]) if line[1]]
    short = [taken.index(index) for index, line in enumerate(lines[start:]) if line[2]]
    assert short == ([DROP_TAKE] if case == DROP_CASE else [])


@pytest.mark.parametrize("case", range(9))
def test_tx_slots_match_cphy(gearbox_cases, case):
    lines = gearbox_cases[case]
    words = [line[4:] for line in lines["tx"] if line[3]]
    reference = cphy.words_to_slots(expected_groups(case, lines["sent"]))
    assert len(words) >= 100 and len(reference) >= len(words)
    assert words == reference[:len(words)]


@pytest.mark.parametrize("case", range(9))
def test_rx_pairs_match_the_pairs_sent(gearbox_cases, case):
    lines, offset = gearbox_cases[case], case_offset(case)
    words = [line[1:] for line in lines["rxword"]]
    assert [line[0] for line in lines["rxword"]] == [1] + [0] * (len(words) - 1)
    assert words[0][:offset] == SYNC_SLOTS[8 - offset:]
    received = [line[1 + index:8 + index] for line in lines["rxpair"] for index in (0, 7)]
    assert len(received) >= 100
    assert received == expected_groups(case, lines["sent"])[:len(received)]
    assert received == cphy.slots_to_groups(words, offset)[:len(received)]
    assert received != cphy.slots_to_groups(words, (offset + 1) % 8)[:len(received)]


@pytest.mark.parametrize("case", range(9))
def test_rx_puts_out_each_pair_with_its_last_word(gearbox_cases, case):
    offset = case_offset(case)
    seen = [line[0] for line in gearbox_cases[case]["rxpair"]]
    # Pair k is complete after word j when the words hold 14 (k + 1) symbols
    expected = [next(j for j in itertools.count(1) if 8 * j - offset >= 14 * (k + 1)) for k in range(len(seen))]
    assert seen == expected
    steady = seen[4:]
    assert all(later - earlier == 7 for earlier, later in zip(steady, steady[4:]))
