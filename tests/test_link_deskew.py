# ==============================================================================
# test_link_deskew.py   link deskew, sync arrival and deskew_fail
# ==============================================================================

import pytest

from test_rtl import simulate

SOURCES = ["rtl/sync2.sv", "rtl/reset_sync.sv", "rtl/deskew_fifo.sv", "rtl/link_deskew.sv",
           "tb/link_deskew_tb.sv"]
TRIOS = 4
MOVED_TRIO = 2
PHASES = 8
IDLE_WORD = 0x312C
NOT_ARRIVED = 255

# Skew in UI: the architecture's limits, and what the sweep shows with one
# word clock of arrival timing on top of the receive word's own phase
ALIGNED_UI = 16
NEVER_FLAGGED_UI = 17
ALWAYS_FLAGGED_UI = 39

SWEEP_FIELDS = ("skew", "reference", "moved", "shift", "origin", "deskew_fail", "fifo_error", "aligned")
RESULT_FIELDS = ("case", "stream", "label", "deskew_fail", "fifo_error", "aligned", "arrival0", "arrival1",
                 "arrival2", "arrival3", "beats", "idle_beat", "mixed_beat", "mixed_trio", "error_beat",
                 "error_trio", "dead_trio", "dead_after")


def word_value(stream, beat, index):
    return ((stream * 52711 + beat * 8 + index) * 40503 + 12345) & 0xFFFF


def expected_beats(result):
    """Beats of a stream as the link must put them out, idle beats left out."""
    count = result["beats"]
    if result["dead_trio"] >= 0:
        count = min(count, result["dead_after"])
    beats = []
    for beat in range(count):
        if beat == result["idle_beat"]:
            continue
        words = [word_value(result["stream"], beat, index) for index in range(2 * TRIOS)]
        errors = 0
        if beat == result["mixed_beat"]:
            trio = result["mixed_trio"]
            words[trio] = words[trio + TRIOS] = IDLE_WORD
            errors |= 1 << trio | 1 << (trio + TRIOS)
        if beat == result["error_beat"]:
            errors |= 1 << (result["error_trio"] + TRIOS)
        beats.append((sum(word << 16 * index for index, word in enumerate(words)), errors))
    return beats


def arrival_model(setup, row):
    """Word clocks after the first trio's first pair, from the pair's word end through sync2.

    A pair leaves on the first receive word end at or after its last symbol,
    plus the pipeline, and is written one rx_clk312 cycle later. The write
    pointer is taken by the first word clock edge after the write and is seen
    two edges later, when the head is loaded.
    """
    ui, word_clock, rx_cycle, pipeline, lead, clock_edge, _ = setup
    phases = [row["reference"] * ui] * TRIOS
    phases[MOVED_TRIO] = row["moved"] * ui
    skews = [0] * TRIOS
    skews[MOVED_TRIO] = row["skew"] * ui
    ticks = []
    for phase, skew in zip(phases, skews):
        complete = lead + skew + 14 * ui - phase
        emission = 2 * -(-complete // word_clock) + pipeline
        written = row["origin"] + phase + rx_cycle * (emission + 1)
        ticks.append((written - clock_edge) // word_clock + 1)
    return [tick - min(ticks) for tick in ticks]


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("link_deskew"), "link_deskew", SOURCES)
    setup, sweep, results, beats, cleared, reset = None, [], [], {}, {}, None
    for line in lines:
        kind, *fields = line.split()
        if kind == "reset":
            reset = fields
        elif kind == "bench":
            setup = tuple(int(field) for field in fields)
        elif kind == "sweep":
            row = dict(zip(SWEEP_FIELDS, (int(field) for field in fields)))
            row["arrival"] = [int(field) for field in fields[len(SWEEP_FIELDS):]]
            sweep.append(row)
        elif kind == "result":
            result = dict(zip(RESULT_FIELDS, fields))
            result.update({key: int(value) for key, value in result.items() if key != "label"})
            result["arrival"] = [result[f"arrival{trio}"] for trio in range(TRIOS)]
            results.append(result)
        elif kind == "beat":
            beats.setdefault(int(fields[1]), []).append((int(fields[2], 16), int(fields[3], 16)))
        elif kind == "cleared":
            cleared[int(fields[0])] = int(fields[1])
    assert setup is not None and sweep and results, lines[-5:]
    return {"setup": setup, "sweep": sweep, "results": results, "beats": beats, "cleared": cleared,
            "reset": reset}


def streams(bench, label):
    found = [result for result in bench["results"] if result["label"] == label]
    assert found, label
    return found


def test_outputs_after_reset(bench):
    out_valid, out_data, code_error, align_start, aligned, deskew_fail, fifo_error, arrival = bench["reset"]
    assert (out_valid, out_data, code_error, align_start, aligned) == ("0", "0" * 32, "00", "0", "0")
    assert (deskew_fail, fifo_error, arrival) == ("0", "0", "ff" * 4)


# ------------------------------------------------------------------------------
# Arrival and deskew_fail over the sweep
# ------------------------------------------------------------------------------

def test_sweep_covers_every_phase_and_place(bench):
    keys = [(row["skew"], row["reference"], row["moved"], row["shift"]) for row in bench["sweep"]]
    skews = sorted({key[0] for key in keys})
    assert len(set(keys)) == len(keys) == len(skews) * PHASES ** 3
    assert {ALIGNED_UI, NEVER_FLAGGED_UI, NEVER_FLAGGED_UI + 1, ALWAYS_FLAGGED_UI - 1, ALWAYS_FLAGGED_UI} <= set(skews)
    assert -ALWAYS_FLAGGED_UI in skews and max(skews) > ALWAYS_FLAGGED_UI


def test_arrival_is_the_word_clock_tick_after_the_synchroniser(bench):
    limit = bench["setup"][-1]
    wrong = []
    for row in bench["sweep"]:
        expected = arrival_model(bench["setup"], row)
        flags = sum(1 << trio for trio, value in enumerate(expected) if value >= limit)
        if row["arrival"] != expected or row["deskew_fail"] != flags:
            wrong.append((row, expected, flags))
    assert wrong == []


def test_never_flagged_within_the_aligned_skew(bench):
    rows = [row for row in bench["sweep"] if abs(row["skew"]) <= NEVER_FLAGGED_UI]
    assert rows
    assert all(row["deskew_fail"] == 0 and row["aligned"] == 1 for row in rows)
    assert max(max(row["arrival"]) for row in rows) == bench["setup"][-1] - 1


def test_always_flagged_from_the_bench_bound(bench):
    rows = [row for row in bench["sweep"] if abs(row["skew"]) >= ALWAYS_FLAGGED_UI]
    assert rows
    assert all(row["deskew_fail"] != 0 and row["aligned"] == 0 for row in rows)


def test_bounds_are_the_tightest_the_sweep_gives(bench):
    def flagged(skew):
        return [row["deskew_fail"] != 0 for row in bench["sweep"] if row["skew"] == skew]
    for sign in (1, -1):
        assert any(flagged(sign * (NEVER_FLAGGED_UI + 1)))
        assert not all(flagged(sign * (ALWAYS_FLAGGED_UI - 1)))


def test_flag_names_the_late_trio_or_the_other_three(bench):
    late, early = 1 << MOVED_TRIO, (1 << TRIOS) - 1 - (1 << MOVED_TRIO)
    for row in bench["sweep"]:
        if row["deskew_fail"]:
            assert row["deskew_fail"] == (late if row["skew"] > 0 else early), row
        assert row["fifo_error"] == 0, row


# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("label", ["matched", "spread", "marked", "again", "after"])
def test_every_beat_leaves_whole_and_in_order(bench, label):
    for result in streams(bench, label):
        assert bench["beats"].get(result["stream"], []) == expected_beats(result), result
        assert (result["deskew_fail"], result["fifo_error"], result["aligned"]) == (0, 0, 1), result
        assert max(result["arrival"]) < bench["setup"][-1]


def test_spread_streams_reach_the_aligned_skew(bench):
    results = streams(bench, "spread")
    assert len(results) == 16
    assert max(max(result["arrival"]) for result in results) == bench["setup"][-1] - 1


def test_skew_beyond_the_limit_flags_and_puts_out_nothing(bench):
    late, early = streams(bench, "late"), streams(bench, "early")
    assert [result["deskew_fail"] for result in late] == [0b1000]
    assert [result["deskew_fail"] for result in early] == [0b1110]
    for result in late + early:
        assert result["aligned"] == 0 and result["fifo_error"] == 0
        assert bench["beats"].get(result["stream"], []) == []
        assert NOT_ARRIVED not in result["arrival"]


def test_stopped_trio_overflows_the_others_until_cleared(bench):
    (dead,) = streams(bench, "dead")
    assert bench["beats"].get(dead["stream"], []) == expected_beats(dead)
    assert len(expected_beats(dead)) == dead["dead_after"]
    assert dead["fifo_error"] == (1 << TRIOS) - 1 - (1 << dead["dead_trio"])
    assert dead["deskew_fail"] == 0
    assert bench["cleared"] == {dead["case"]: 0}
