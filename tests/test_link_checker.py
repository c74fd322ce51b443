# ==============================================================================
# test_link_checker.py   link checker counts over corrupted PRBS15 beats
# ==============================================================================

import pytest

from test_rtl import simulate

SOURCES = ["rtl/trio_pkg.sv", "rtl/link_source.sv", "rtl/link_checker.sv", "tb/link_checker_tb.sv"]
SATURATED = 0xFFFF
RAISED_WORDS, RAISED_CODES = 1, 1          # corruptions the bench adds after enable rises


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("link_checker"), "link_checker", SOURCES)
    run = {"result": {}, "corrupt": [], "flags": []}
    for line in lines:
        kind, *fields = line.split()
        if kind == "reset":
            run["reset"] = [int(field) for field in fields]
        elif kind == "result":
            run["result"][fields[0]] = tuple(int(field) for field in fields[1:])
        elif kind in ("corrupt", "flags"):
            run[kind].append(tuple(int(field) for field in fields))
    assert len(run["result"]) == 7, lines[-5:]
    return run


def test_outputs_after_reset(run):
    assert run["reset"] == [0, 0, 0]


def test_clean_beats_count_nothing(run):
    assert run["result"]["clean"] == (1, 0, 0)


def test_each_corrupted_word_and_code_flag_counts_once(run):
    words = len(run["corrupt"])
    codes = sum(bin(bits).count("1") for _, bits in run["flags"])
    assert all(beat > 0 for beat, _, _ in run["corrupt"])
    # Two corrupted words in neighbouring beats, and a flag on the seed beat
    assert any(later - earlier == 1 for (earlier, _, _), (later, _, _) in zip(run["corrupt"], run["corrupt"][1:]))
    assert run["flags"][0][0] == 0
    assert run["result"]["corrupted"] == (1, words, codes)


def test_enable_holds_the_counts_and_seeds_again(run):
    _, words, codes = run["result"]["corrupted"]
    assert run["result"]["dropped"] == (0, words, codes)
    assert run["result"]["raised"] == (1, words + RAISED_WORDS, codes + RAISED_CODES)
    assert run["result"]["cleared"] == (0, 0, 0)


def test_user_beats_count_code_flags_only(run):
    assert run["result"]["user"] == (0, 0, 4)


def test_counts_saturate(run):
    assert run["result"]["saturated"] == (1, SATURATED, SATURATED)
