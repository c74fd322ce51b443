# ==============================================================================
# test_group_framer.py   word-mode framer and receive gearbox against cphy.py
# ==============================================================================

import pytest

from model import cphy
from test_rtl import simulate

SOURCES = ["rtl/trio_pkg.sv", "rtl/group_framer.sv", "rtl/group_gearbox.sv", "tb/group_framer_tb.sv"]
SHIFTS = range(cphy.WORD_SLOTS)
FLIP_GROUP = [cphy.FLIP] * cphy.GROUP_SYMBOLS
SYNC_GROUP = list(cphy.SYNC_WORD)

# Stream layout in states
FIRST_PREAMBLE, SECOND_PREAMBLE, TAIL = 40, 27, 40
FIRST_HUNT, SECOND_HUNT_AFTER = 12, 10
FIRST_GROUPS, SECOND_GROUPS = 41, 40

# Samples that are no state and a held state in the first preamble, and a
# sample that is no state in the first groups, at data symbol CORRUPT_SYMBOL
BAD_SAMPLES = {9: (0, 0, 0), 21: (1, 1, 1)}
HELD_STATE = 30
CORRUPT_SYMBOL = 7 * 11 + 2


def digit_groups(words):
    return [cphy.word_symbols(word) for word in words]


def build_stream():
    """Comparator samples, hunt levels, the groups sent and the first data state of each frame."""
    first = digit_groups(cphy.prbs15_words(FIRST_GROUPS - 2))
    first[5:5] = [SYNC_GROUP, FLIP_GROUP]
    second = digit_groups(cphy.prbs15_words(SECOND_GROUPS, seed=0x1D3B))
    first_symbols = cphy.word_mode_symbols(first, FIRST_PREAMBLE)
    second_symbols = cphy.word_mode_symbols(second, SECOND_PREAMBLE)
    symbols = first_symbols + second_symbols + [cphy.FLIP] * TAIL
    starts = [FIRST_PREAMBLE + 8, len(first_symbols) + SECOND_PREAMBLE + 8]
    second_hunt = len(first_symbols) + 1 + SECOND_HUNT_AFTER

    samples = [cphy.COMPARATORS[state] for state in cphy.encode("+x", symbols)]
    for index, bits in BAD_SAMPLES.items():
        samples[index] = bits
    samples[starts[0] + CORRUPT_SYMBOL] = (0, 0, 0)

    # The held state moves everything after it one state later
    samples.insert(HELD_STATE, samples[HELD_STATE - 1])
    starts = [start + 1 for start in starts]
    second_hunt += 1
    hunts = [int(FIRST_HUNT <= index < second_hunt) for index in range(len(samples))]

    # The corrupted state costs the symbols into and out of it
    group, symbol = divmod(CORRUPT_SYMBOL, cphy.GROUP_SYMBOLS)
    first[group][symbol:symbol + 2] = [cphy.NO_SYMBOL] * 2
    return samples, hunts, (first, second), starts


@pytest.fixture(scope="module")
def stream():
    return build_stream()


@pytest.fixture(scope="module")
def framer_cases(tmp_path_factory, stream):
    samples, hunts, _, _ = stream
    folder = tmp_path_factory.mktemp("group_framer")
    lines = [f"{hunt << 3 | ab << 2 | bc << 1 | ca:x}" for hunt, (ab, bc, ca) in zip(hunts, samples)]
    (folder / "stream.hex").write_text("\n".join(lines) + "\n")
    output = simulate(folder, "group_framer", SOURCES, [f"+states={len(samples)}"])
    cases = {shift: {"slots": [], "pair": [], "stray": None} for shift in SHIFTS}
    for line in output:
        kind, *fields = line.split()
        if kind not in ("slots", "pair", "stray"):
            continue
        numbers = [int(field) for field in fields]
        if kind == "stray":
            cases[numbers[0]]["stray"] = numbers[1]
        else:
            cases[numbers[0]][kind].append(numbers[1:])
    assert all(case["stray"] is not None for case in cases.values()), output[-5:]
    return cases


def received_words(stream, shift):
    """Samples of the words from state shift on, and the hunt taken with each."""
    samples, hunts, _, _ = stream
    count = (len(samples) - shift) // cphy.WORD_SLOTS
    words = [samples[shift + 8 * index:shift + 8 * index + 8] for index in range(count)]
    return words, [hunts[shift + 8 * index] for index in range(count)]


def reference_slots(stream, shift):
    words, _ = received_words(stream, shift)
    symbols = cphy.comparator_symbols([sample for word in words for sample in word])
    return [symbols[8 * index:8 * index + 8] for index in range(len(words))]


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def test_comparator_symbols_follow_decode():
    states = cphy.encode("-y", cphy.prbs7_symbols(60))
    samples = [cphy.COMPARATORS[state] for state in states]
    assert cphy.comparator_symbols(samples[1:], samples[0]) == cphy.decode(states[0], states[1:])
    assert cphy.comparator_symbols(samples[:3])[0] == cphy.NO_SYMBOL
    broken = samples[:10] + [(1, 1, 1)] + samples[11:20] + [samples[19]] + samples[20:30]
    symbols = cphy.comparator_symbols(broken)
    assert [index for index, symbol in enumerate(symbols) if symbol == cphy.NO_SYMBOL] == [0, 10, 11, 20]


def test_reference_frames_both_sync_words(stream):
    starts = stream[3]
    for shift in SHIFTS:
        _, hunts = received_words(stream, shift)
        framing = cphy.frame_words(reference_slots(stream, shift), hunts)
        begun = [(index, offset) for index, (_, start, offset, _) in enumerate(framing) if start]
        assert begun == [divmod(start - shift, 8) for start in starts]


# ------------------------------------------------------------------------------
# Framer against the reference
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", SHIFTS)
def test_slots_decode_every_word(framer_cases, stream, shift):
    lines = framer_cases[shift]["slots"]
    expected = reference_slots(stream, shift)
    assert [line[0] for line in lines] == list(range(len(expected)))
    assert [line[5:] for line in lines] == expected


@pytest.mark.parametrize("shift", SHIFTS)
def test_framing_matches_the_reference(framer_cases, stream, shift):
    lines = framer_cases[shift]["slots"]
    _, hunts = received_words(stream, shift)
    assert [tuple(line[1:5]) for line in lines] == cphy.frame_words(reference_slots(stream, shift), hunts)
    assert framer_cases[shift]["stray"] == 0


@pytest.mark.parametrize("shift", SHIFTS)
def test_found_rises_after_each_hunt_toggle(framer_cases, stream, shift):
    starts = stream[3]
    lines = framer_cases[shift]["slots"]
    found = [line[1] for line in lines]
    rises = [index for index in range(1, len(found)) if found[index] and not found[index - 1]]
    falls = [index for index in range(1, len(found)) if found[index - 1] and not found[index]]
    assert len(rises) == 2 and len(falls) == 1
    assert rises[0] < falls[0] < rises[1]
    # found rises with the word that holds the sync word's last symbol
    assert rises == [(start - 1 - shift) // 8 for start in starts]
    _, word_hunts = received_words(stream, shift)
    assert word_hunts[falls[0]] != word_hunts[falls[0] - 1]


@pytest.mark.parametrize("shift", SHIFTS)
def test_starts_carry_the_first_group_slot(framer_cases, stream, shift):
    starts = stream[3]
    lines = framer_cases[shift]["slots"]
    begun = [(line[0], line[3]) for line in lines if line[2]]
    assert begun == [divmod(start - shift, 8) for start in starts]
    assert begun[0][1] != begun[1][1]


# ------------------------------------------------------------------------------
# Pairs from the gearbox
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("shift", SHIFTS)
def test_pairs_are_the_groups_sent(framer_cases, stream, shift):
    groups = stream[2]
    pairs = framer_cases[shift]["pair"]
    assert {line[0] for line in pairs} == {1, 2}
    for frame, sent in zip((1, 2), groups):
        received = [line[1 + index:8 + index] for line in pairs if line[0] == frame for index in (0, 7)]
        assert len(received) >= len(sent)
        assert received[:len(sent)] == sent
        assert all(group == FLIP_GROUP for group in received[len(sent):])


@pytest.mark.parametrize("shift", SHIFTS)
def test_pairs_match_the_framed_words(framer_cases, shift):
    lines = framer_cases[shift]["slots"]
    pairs = framer_cases[shift]["pair"]
    for frame, begin in enumerate([line for line in lines if line[2]], start=1):
        framed = []
        for line in lines[begin[0]:]:
            if not line[4]:
                break
            framed.append(line[5:])
        received = [line[1 + index:8 + index] for line in pairs if line[0] == frame for index in (0, 7)]
        reference = cphy.slots_to_groups(framed, begin[3])
        # A last group without its partner stays in the gearbox
        assert received == reference[:len(received)]
        assert len(reference) - len(received) < 2
