# ==============================================================================
# test_link_source.py   link source against cphy.py's PRBS15 words
# ==============================================================================

import pytest

from model import cphy
from test_rtl import simulate

SOURCES = ["rtl/trio_pkg.sv", "rtl/link_source.sv", "tb/link_source_tb.sv"]
TRIOS = 4
ALL_READY = (1 << TRIOS) - 1


def beat_words(pairs):
    """Words 0 to 7 of a beat from the four trios' pairs, trio t holding words t and t + 4."""
    return [pairs[index % TRIOS] >> 16 * (index // TRIOS) & 0xFFFF for index in range(2 * TRIOS)]


@pytest.fixture(scope="module")
def clocks(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("link_source"), "link_source", SOURCES)
    clocks, reset = [], None
    for line in lines:
        kind, *fields = line.split()
        if kind == "reset":
            reset = fields
        elif kind == "clock":
            numbers = [int(field) for field in fields[:7]]
            clocks.append({"clock": numbers[0], "prbs": numbers[1], "restart": numbers[2], "ready": numbers[3],
                           "user_valid": numbers[4], "user_ready": numbers[5], "tx_valid": numbers[6],
                           "pairs": [int(field, 16) for field in fields[7:11]],
                           "user": [int(fields[11], 16) >> 16 * index & 0xFFFF for index in range(2 * TRIOS)]})
    assert reset == ["0", "0", "0" * 32] and len(clocks) > 400, lines[:3]
    return clocks


def test_ready_and_valid_need_all_four_trios(clocks):
    for clock in clocks:
        together = clock["ready"] == ALL_READY
        assert clock["user_ready"] == int(together and not clock["prbs"]), clock
        assert clock["tx_valid"] == (ALL_READY if together and (clock["prbs"] or clock["user_valid"]) else 0), clock
    assert any(clock["ready"] not in (0, ALL_READY) for clock in clocks)


def test_user_word_k_goes_to_trio_k_mod_4(clocks):
    user = [clock for clock in clocks if not clock["prbs"]]
    assert len(user) > 150
    for clock in user:
        assert beat_words(clock["pairs"]) == clock["user"], clock["clock"]


def test_prbs_beats_are_the_stream_in_order_from_each_restart(clocks):
    stream = cphy.prbs15_words(8 * 400)
    taken, segments, restarts = 0, [0], 0
    for clock in clocks:
        if clock["prbs"]:
            assert beat_words(clock["pairs"]) == stream[8 * taken:8 * taken + 8], clock["clock"]
            if clock["ready"] == ALL_READY:
                taken += 1
                segments[-1] = taken
        if clock["restart"]:
            taken = 0
            segments.append(0)
            restarts += 1
    assert restarts == 2 and min(segments) >= 8 and segments[0] > 100


def test_restart_takes_the_old_beat_in_its_own_clock(clocks):
    (clock,) = [clock for clock in clocks if clock["restart"] and clock["ready"] == ALL_READY]
    assert clock["tx_valid"] == ALL_READY
    assert beat_words(clock["pairs"]) != cphy.prbs15_words(8)
