# ==============================================================================
# test_deskew_fifo.py   deskew FIFO across clock ratios against cphy.py
# ==============================================================================

import math

import pytest

from model import cphy
from test_rtl import differences, simulate

SOURCES = ["rtl/sync2.sv", "rtl/deskew_fifo.sv", "tb/deskew_fifo_tb.sv"]
WIDTH = 43
DEPTH = 8
POINTER_BITS = 4
READ_PERIOD = 6400
STREAM_WORDS = 400
SPREAD = 0x5DEECE66D
RATIOS = [(period, phase) for period in (2990, 3200, 3400) for phase in (0, 1300, 4100)]
CASES = range(1, len(RATIOS) + 1)
NAMES = [f"{period}ps-{phase}ps" for period, phase in RATIOS]
KINDS = ("case", "part", "pointer", "level", "flag", "write", "read", "clear")


def written_word(serial):
    return serial * SPREAD % (1 << WIDTH)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Each case's clocks, events in printed order and pointer samples."""
    lines = simulate(tmp_path_factory.mktemp("deskew"), "deskew_fifo", SOURCES)
    runs, part = {}, None
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0] not in KINDS:
            continue
        kind, number, *fields = words
        if kind == "case":
            runs[int(number)] = {"clocks": tuple(int(field) for field in fields), "events": [], "pointers": {}}
            continue
        run = runs[int(number)]
        if kind == "part":
            part = fields[0]
        elif kind == "pointer":
            run["pointers"].setdefault((fields[0], fields[1]), [0]).append(int(fields[2]))
        elif kind == "level":
            run["level"] = tuple(int(field) for field in fields)
        elif kind == "flag":
            run["events"].append((part, kind, [fields[0]] + [int(field) for field in fields[1:]]))
        elif kind in ("write", "read", "clear"):
            run["events"].append((part, kind, [int(field) for field in fields]))
    assert len(runs) == len(RATIOS), lines[:5]
    return runs


def events(run, part, kind):
    return [fields for event_part, event_kind, fields in run["events"] if (event_part, event_kind) == (part, kind)]


def flags(run, part):
    return [tuple(fields) for fields in events(run, part, "flag")]


def replay_faults(run):
    """Events that disagree with cphy.DeskewFifo taking them in printed order."""
    model = cphy.DeskewFifo(DEPTH)
    faults = []
    for index, (part, kind, fields) in enumerate(run["events"]):
        if kind == "write":
            model.write(fields[1])
        elif kind == "read":
            expected = model.read()
            if fields[0] != expected:
                faults.append((index, part, "read", fields[0], expected))
        elif kind == "clear":
            model.clear()
        elif kind == "flag":
            expected = [fields[0], int(model.error), model.count, int(model.count == 0)]
            if fields != expected:
                faults.append((index, part, "flag", fields, expected))
    return faults


# ------------------------------------------------------------------------------
# Reference
# ------------------------------------------------------------------------------

def test_gray_codes_step_one_bit_and_decode():
    codes = [cphy.gray_code(value) for value in range(1 << POINTER_BITS)]
    assert sorted(codes) == list(range(1 << POINTER_BITS))
    assert [cphy.gray_value(code) for code in codes] == list(range(1 << POINTER_BITS))
    # Around the wrap as well
    assert cphy.gray_moves(codes + codes[:1], POINTER_BITS) == [(1, 1)] * (1 << POINTER_BITS)


def test_binary_pointer_is_caught():
    moves = cphy.gray_moves(list(range(1 << POINTER_BITS)), POINTER_BITS)
    assert any(bits > 1 for bits, _ in moves)


def test_model_drops_when_full_and_repeats_when_empty():
    fifo = cphy.DeskewFifo(4)
    for word in range(6):
        fifo.write(word)
    assert (fifo.count, fifo.error) == (4, True)
    fifo.clear()
    assert [fifo.read() for _ in range(6)] == [0, 1, 2, 3, 3, 3]
    assert (fifo.count, fifo.error) == (0, True)
    fifo.clear()
    assert not fifo.error


@pytest.mark.parametrize("depth", [0, 1, 6])
def test_model_refuses_a_depth_that_is_no_power_of_two(depth):
    with pytest.raises(ValueError):
        cphy.DeskewFifo(depth)


def test_garbled_stream_is_caught():
    sent = [written_word(serial) for serial in range(6)]
    assert differences(sent[:3] + sent[4:], sent) != []
    assert differences(sent[:4] + sent[3:], sent) != []
    assert differences(sent[1:2] + sent[:1] + sent[2:], sent) != []


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def test_bench_covers_every_ratio_and_phase(runs):
    assert [runs[number]["clocks"] for number in CASES] == RATIOS


@pytest.mark.parametrize("number", CASES, ids=NAMES)
def test_stream_carries_every_word_once_in_order(runs, number):
    run = runs[number]
    written = events(run, "stream", "write")
    serials = [serial for serial, _ in written]
    assert serials == list(range(serials[0], serials[0] + STREAM_WORDS))
    assert [word for _, word in written] == [written_word(serial) for serial in serials]
    read = [fields[0] for fields in events(run, "stream", "read")]
    assert differences(read, [word for _, word in written]) == []
    assert flags(run, "stream") == [("streamed", 0, 0, 1)]
    low, high = run["level"]
    assert 1 <= low and high < DEPTH


@pytest.mark.parametrize("number", CASES, ids=NAMES)
def test_overflow_underflow_and_clear(runs, number):
    run = runs[number]
    written = [word for _, word in events(run, "overflow", "write")]
    assert len(written) == DEPTH + 3
    assert flags(run, "overflow") == [("overflow", 1, DEPTH, 0), ("cleared", 0, DEPTH, 0)]

    read = [fields[0] for fields in events(run, "underflow", "read")]
    assert read == written[:DEPTH] + [written[DEPTH - 1]] * 3
    assert flags(run, "underflow") == [("underflow", 1, 0, 1), ("cleared", 0, 0, 1)]

    # The write side's overflow flag must have been cleared to rise again
    assert len(events(run, "refill", "write")) == DEPTH + 1
    assert flags(run, "refill") == [("refilled", 1, DEPTH, 0), ("cleared", 0, DEPTH, 0)]


@pytest.mark.parametrize("number", CASES, ids=NAMES)
def test_every_event_follows_the_model(runs, number):
    assert replay_faults(runs[number]) == []


@pytest.mark.parametrize("number", CASES, ids=NAMES)
def test_pointers_cross_one_gray_step_at_a_time(runs, number):
    run = runs[number]
    write_period = run["clocks"][0]
    moved = {"write": STREAM_WORDS + 2 * DEPTH, "read": STREAM_WORDS + DEPTH}
    # Writes can come two write clocks apart, 5.98 ns at the fastest, so the
    # write pointer may move two steps and two bits in one read clock. Every
    # other move is one bit.
    bound = {"write": math.ceil(READ_PERIOD / (2 * write_period)), "read": math.ceil(write_period / READ_PERIOD)}
    for pointer in ("write", "read"):
        source = cphy.gray_moves(run["pointers"][(pointer, "source")], POINTER_BITS)
        assert source == [(1, 1)] * moved[pointer], pointer
        seen = cphy.gray_moves(run["pointers"][(pointer, "seen")], POINTER_BITS)
        assert all(bits == steps <= bound[pointer] for bits, steps in seen), (pointer, max(seen))
        assert sum(steps for _, steps in seen) == moved[pointer], pointer
