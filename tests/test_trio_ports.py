# ==============================================================================
# test_trio_ports.py   trio_logic as a link trio: words, calibration, sync hold
# ==============================================================================

import sys

import pytest

from model import cphy
from test_rtl import ROOT, simulate

sys.path.insert(0, str(ROOT / "tb"))
from run_logic import RTL   # noqa: E402

SOURCES = [f"rtl/{name}" for name in RTL] + ["tb/trio_ports_tb.sv"]
SEQ_CAL, SEQ_SYNC, SEQ_DATA, SEQ_IDLE = 1, 3, 4, 5
SOURCE_FLIP, SOURCE_SYNC = 2, 4
SHARED_P, SHARED_N = 5, 2
HOLDS = (80, 40)
IN_FLIGHT = 6                     # pairs taken in the last word clocks of data, received after the enable falls


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("trio_ports"), "trio_ports", SOURCES)
    parsed = {"control": [], "done": [], "taken": [], "pair": [], "registers": {}, "stray_start": []}
    for line in lines:
        kind, *fields = line.split()
        if kind == "registers":
            parsed["registers"][fields[0]] = [int(field) for field in fields[1:]]
        elif kind == "zq_moves":
            parsed["zq_moves"] = int(fields[0])
        elif kind in parsed:
            parsed[kind].append([int(field) for field in fields])
    assert set(parsed["registers"]) == {"data", "wake"}, lines[-5:]
    return parsed


def sync_clocks(run):
    return [clock for clock, _, mode, _, _ in run["control"] if mode == SOURCE_SYNC]


def streams(run):
    """Pairs taken from each sync word on, None for the idle pair, and the pairs received after each first."""
    syncs = sync_clocks(run)
    ends = [clock for clock, state, _, _, _ in run["control"] if state == SEQ_IDLE][:1] + [1 << 30]
    taken = []
    for sync, end in zip(syncs, ends):
        taken.append([None if not valid else (low, high) for clock, valid, low, high in run["taken"]
                      if sync <= clock < end])
    received = []
    for first, idle, errors, low, high, hunt in run["pair"]:
        if first:
            received.append([])
        received[-1].append({"idle": idle, "errors": errors, "words": (low, high), "hunt": hunt})
    return taken, received


# ------------------------------------------------------------------------------
# Shared calibration
# ------------------------------------------------------------------------------

def test_shared_done_loads_both_codes_and_the_flag(run):
    (clock, shared, own), = run["done"]
    assert shared == own == 1
    # The state read at each change: calibration up to the done, the sync point after it
    before = [line[1] for line in run["control"] if line[0] <= clock]
    after = [line[1] for line in run["control"] if line[0] == clock + 1]
    assert before[-1] == SEQ_CAL and after == [SEQ_SYNC]
    for name in ("data", "wake"):
        status, zq_p, zq_n = run["registers"][name][:3]
        assert (zq_p, zq_n) == (SHARED_P, SHARED_N)
        assert (status >> 3) & 1 == 1
    assert run["zq_moves"] == 0


# ------------------------------------------------------------------------------
# Sync hold
# ------------------------------------------------------------------------------

def test_sync_word_follows_the_clock_after_the_hold_falls(run):
    control = run["control"]
    releases = [index for index, (_, state, _, waiting, hold) in enumerate(control)
                if state == SEQ_SYNC and waiting and not hold]
    assert len(releases) == 2
    for index, hold_clocks in zip(releases, HOLDS):
        clock = control[index][0]
        entry = max(line[0] for line in control[:index] if line[1] == SEQ_SYNC and line[3] and line[4])
        waiting = [line for line in control if entry <= line[0] < clock]
        assert all(line[1:] == [SEQ_SYNC, SOURCE_FLIP, 1, 1] for line in waiting)
        assert clock - entry >= hold_clocks > 0
        assert control[index + 1][:4] == [clock + 1, SEQ_SYNC, SOURCE_SYNC, 0]
    assert sync_clocks(run) == [control[index][0] + 1 for index in releases]


def test_no_sync_time_out_after_the_hold(run):
    for name in ("data", "wake"):
        status = run["registers"][name][0]
        assert status & 7 == SEQ_DATA
        assert (status >> 8) & 31 == 0
        assert (status >> 5) & 1 == 1


# ------------------------------------------------------------------------------
# Port words
# ------------------------------------------------------------------------------

def test_ready_four_in_seven_clocks_only_while_words_run(run):
    syncs = sync_clocks(run)
    taken = run["taken"]
    ends = [clock for clock, state, _, _, _ in run["control"] if state == SEQ_IDLE][:1] + [taken[-1][0] + 1]
    assert all(any(sync <= clock < end for sync, end in zip(syncs, ends)) for clock, *_ in taken)
    for sync, end in zip(syncs, ends):
        ready = {clock for clock, *_ in taken if sync <= clock < end}
        assert sync in ready
        for first in range(sync, end - 7):
            assert len(ready & set(range(first, first + 7))) == 4


def test_pairs_arrive_as_taken_with_the_idle_pair(run):
    taken, received = streams(run)
    assert len(taken) == len(received) == 2
    for sent, got in zip(taken, received):
        assert len(got) >= len(sent) - IN_FLIGHT and len(got) > 150
        assert sum(pair is None for pair in sent[:len(got)]) >= 10
        for pair, expected in zip(got, sent):
            assert pair["errors"] == 0
            assert pair["idle"] == int(expected is None)
            if expected is not None:
                assert pair["words"] == expected
    assert {pair["hunt"] for pair in received[0]} != {pair["hunt"] for pair in received[1]}

    # The pairs offered are the PRBS15 stream in order, across both streams
    words = [word for stream in taken for pair in stream if pair is not None for word in pair]
    assert words == cphy.prbs15_words(len(words))


def test_port_words_count_no_word_and_no_code_error(run):
    for name in ("data", "wake"):
        word_errors, code_errors = run["registers"][name][3:]
        assert (word_errors, code_errors) == (0, 0)
    assert run["stray_start"] == []
