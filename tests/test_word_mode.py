# ==============================================================================
# test_word_mode.py   word-mode source and receiver against cphy.py
# ==============================================================================

import pytest

from model import cphy
from test_rtl import STATE_NAMES, simulate

SOURCES = ["rtl/trio_pkg.sv", "rtl/symbol_source.sv", "rtl/word_prbs.sv", "rtl/word_mapper.sv",
           "rtl/word_demapper.sv", "rtl/word_checker.sv", "rtl/group_gearbox.sv", "rtl/group_framer.sv",
           "rtl/word_source.sv", "rtl/word_receiver.sv", "tb/word_mode_tb.sv"]
SOURCE_PRESET, SOURCE_SYNC, SOURCE_WORD = 0, 4, 7
DATA_WORDS = 160
OWN, PORT_CHECKED, PORT = 0, 1, 2

# Changes of the +corrupt run as (data word, slot): symbols replaced at the
# source, and a sample that is no state
REPLACED = [(30, 2), (63, 0), (63, 1), (100, 7)]
BLANK = (120, 4)


def run(tmp_path_factory, name, plusargs=()):
    lines = simulate(tmp_path_factory.mktemp(name), "word_mode", SOURCES, plusargs)
    words = [[int(field) for field in line.split()[1:]] for line in lines if line.startswith("tx ")]
    preset = [fields for fields in words if fields[0] == SOURCE_PRESET]
    sent = [fields for fields in words if fields[0] in (SOURCE_SYNC, SOURCE_WORD)]
    modes = [fields[0] for fields in sent]
    assert preset and modes[0] == SOURCE_SYNC and modes[1:] == [SOURCE_WORD] * DATA_WORDS, modes[:4]
    streams = []
    for half in (slice(1, 9), slice(9, 17)):
        states = [STATE_NAMES[state] for fields in sent for state in fields[half]]
        first = STATE_NAMES[preset[-1][half][-1]]
        streams.append(cphy.decode(first, states))
    ready = [[int(field) for field in line.split()[1:]] for line in lines if line.startswith("ready ")]
    pairs = {n: [] for n in (OWN, PORT_CHECKED, PORT)}
    for line in lines:
        if line.startswith("pair "):
            n, first, idle, errors, low, high, hunt = (int(field) for field in line.split()[1:])
            pairs[n].append({"first": first, "idle": idle, "errors": errors, "words": (low, high), "hunt": hunt})
    counts = {}
    for line in lines:
        if line.startswith("counts "):
            n, word_errors, code_errors, locked, clean_events = (int(field) for field in line.split()[1:])
            counts[n] = {"word_errors": word_errors, "code_errors": code_errors, "locked": locked,
                         "clean_events": clean_events}
    return {"own": streams[0], "port": streams[1], "ready": ready, "pairs": pairs, "counts": counts}


def groups_after_sync(symbols):
    start = cphy.find_sync(symbols)
    assert start == 1 + len(cphy.SYNC_WORD)
    data = symbols[start:]
    words = [data[index:index + cphy.WORD_SLOTS] for index in range(0, len(data), cphy.WORD_SLOTS)]
    return cphy.slots_to_groups(words)


def reference_pairs(groups, count):
    """The first count pairs as the receiver puts them out: (first, idle, code errors, words)."""
    pairs = []
    for index, (words, errors, idle) in enumerate(cphy.receive_pairs(groups)[:count]):
        pairs.append({"first": int(index == 0), "idle": int(idle), "errors": errors[0] | errors[1] << 1,
                      "words": words, "hunt": 0})
    return pairs


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run(tmp_path_factory, "clean")


@pytest.fixture(scope="module")
def corrupted(tmp_path_factory):
    return run(tmp_path_factory, "corrupted", ["+corrupt"])


# ------------------------------------------------------------------------------
# Own PRBS15 source
# ------------------------------------------------------------------------------

def test_own_source_sends_the_sync_word_then_the_mapped_prbs15_stream(clean):
    symbols = clean["own"]
    groups = cphy.word_stream_groups(len(symbols) // cphy.GROUP_SYMBOLS + 2)
    assert len(symbols) == cphy.WORD_SLOTS * (DATA_WORDS + 1)
    assert symbols == cphy.word_mode_symbols(groups, preamble=0)[:len(symbols)]


def test_own_source_takes_four_pairs_in_seven_clocks_only_while_running(clean):
    ready = clean["ready"]
    running = [fields for fields in ready if fields[0]]
    assert all(fields[1] == 0 for fields in ready if not fields[0])
    taken = [fields[1] for fields in running]
    assert len(taken) == DATA_WORDS + 1
    assert all(sum(taken[index:index + 7]) == 4 for index in range(0, len(taken) - 7, 7))


def test_own_stream_is_received_and_checked_without_errors(clean):
    groups = groups_after_sync(clean["own"])
    pairs = clean["pairs"][OWN]
    assert len(pairs) >= 75
    assert pairs == reference_pairs(groups, len(pairs))
    words = [word for pair in pairs for word in pair["words"]]
    assert words == cphy.prbs15_words(len(words))
    assert cphy.word_mode_counts(groups[:2 * len(pairs)])[1:] == (0, 0)
    assert clean["counts"][OWN] == {"word_errors": 0, "code_errors": 0, "locked": 1, "clean_events": 1}


def test_corrupted_groups_are_counted_as_the_reference(corrupted):
    symbols = corrupted["own"]
    groups = groups_after_sync(symbols)

    # The blank sample costs the symbols into and out of it
    group, symbol = divmod(BLANK[0] * cphy.WORD_SLOTS + BLANK[1], cphy.GROUP_SYMBOLS)
    groups[group][symbol:symbol + 2] = [cphy.NO_SYMBOL] * 2
    pairs = corrupted["pairs"][OWN]
    assert pairs == reference_pairs(groups, len(pairs))

    words, word_errors, code_errors = cphy.word_mode_counts(groups[:2 * len(pairs)])
    assert (word_errors, code_errors) == (4, 2)
    counts = corrupted["counts"][OWN]
    assert (counts["word_errors"], counts["code_errors"]) == (word_errors, code_errors)
    assert counts["locked"] == 1 and counts["clean_events"] == 1

    # Each change lands where the bench put it
    clean_groups = cphy.word_stream_groups(len(groups))
    changed = [index for index, (got, sent) in enumerate(zip(groups, clean_groups)) if got != sent]
    expected = sorted({(word * cphy.WORD_SLOTS + slot) // cphy.GROUP_SYMBOLS for word, slot in REPLACED + [BLANK]})
    assert changed == expected


# ------------------------------------------------------------------------------
# Port source and the idle pair
# ------------------------------------------------------------------------------

def taken_pairs(ready):
    """Pairs taken from the port in order, None for the idle pair of a ready clock without valid."""
    taken = []
    for run_level, _, port_ready, port_valid, pair in ready:
        if port_ready:
            assert run_level
            taken.append((pair & 0xFFFF, pair >> 16) if port_valid else None)
    return taken


def test_port_source_sends_the_pairs_taken_and_the_idle_pair(clean):
    taken = taken_pairs(clean["ready"])
    assert None in taken and taken.count(None) >= 6
    groups = []
    for pair in taken:
        groups += [cphy.IDLE_GROUP, cphy.IDLE_GROUP] if pair is None else [cphy.word_symbols(word) for word in pair]
    symbols = clean["port"]
    assert symbols == cphy.word_mode_symbols(groups, preamble=0)[:len(symbols)]

    # The pairs offered are the PRBS15 stream in order
    words = [word for pair in taken if pair is not None for word in pair]
    assert words == cphy.prbs15_words(len(words))


def test_port_pairs_leave_the_receiver_as_taken(clean):
    taken = taken_pairs(clean["ready"])
    pairs = clean["pairs"][PORT]
    assert len(pairs) >= 75
    assert [pair["first"] for pair in pairs] == [1] + [0] * (len(pairs) - 1)
    for pair, sent in zip(pairs, taken):
        assert pair["errors"] == 0
        assert pair["idle"] == int(sent is None)
        if sent is not None:
            assert pair["words"] == sent
    assert pairs == reference_pairs(groups_after_sync(clean["port"]), len(pairs))
    assert clean["counts"][PORT] == {"word_errors": 0, "code_errors": 0, "locked": 1, "clean_events": 1}


def test_idle_pairs_are_no_word_to_the_checker(clean):
    pairs = clean["pairs"][PORT_CHECKED]
    assert sum(pair["idle"] for pair in pairs) >= 6
    words = [word for pair in pairs if not pair["idle"] for word in pair["words"]]
    assert words == cphy.prbs15_words(len(words))
    assert clean["counts"][PORT_CHECKED] == {"word_errors": 0, "code_errors": 0, "locked": 1, "clean_events": 1}


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def test_reference_counts_each_group_and_each_differing_word():
    groups = cphy.word_stream_groups(8)
    assert cphy.word_mode_counts(groups)[1:] == (0, 0)
    groups[2] = [cphy.FLIP, cphy.FLIP] + groups[2][2:]
    groups[5] = [7] + groups[5][1:]
    words, word_errors, code_errors = cphy.word_mode_counts(groups)
    assert (word_errors, code_errors) == (2, 2)
    assert words[5] == 0


def test_reference_skips_the_idle_pair_and_counts_no_word_for_the_port():
    groups = cphy.word_stream_groups(4)
    with_idle = groups[:2] + [cphy.IDLE_GROUP, cphy.IDLE_GROUP] + groups[2:]
    assert cphy.word_mode_counts(with_idle) == (cphy.prbs15_words(4), 0, 0)
    pairs = cphy.receive_pairs(with_idle)
    assert pairs[1] == ((78124 % 65536, 78124 % 65536), (False, False), True)
    # One idle group with a data group is a code error, not the idle pair
    half = groups[:1] + [cphy.IDLE_GROUP]
    assert cphy.receive_pairs(half)[0][1:] == ((False, True), False)
    assert cphy.word_mode_counts(groups[::-1], check=False)[1:] == (0, 0)
