# ==============================================================================
# test_rtl.py   RTL units against cphy.py, and the register path
# ==============================================================================

import json
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from model import cphy

ROOT = Path(__file__).resolve().parent.parent
STATE_NAMES = {0b000: "+x", 0b001: "+y", 0b010: "+z", 0b100: "-x", 0b101: "-y", 0b110: "-z", 0b011: "mid"}
SOURCE_SYNC, SOURCE_PRBS, SOURCE_TRAIN, SOURCE_MID = 4, 5, 3, 6


def simulate(tmp_path, name, sources, plusargs=()):
    """Build with Icarus in tmp_path and return vvp's output lines."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not on the PATH")
    binary = tmp_path / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / path) for path in sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    run = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=tmp_path, capture_output=True,
                         text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.splitlines()


# ------------------------------------------------------------------------------
# Symbol source
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def source_words(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("source"), "source",
                     ["rtl/trio_pkg.sv", "rtl/symbol_source.sv", "tb/source_tb.sv"])
    words = {}
    for line in lines:
        if line.startswith("word "):
            numbers = [int(field) for field in line.split()[1:]]
            start, mode, states = STATE_NAMES[numbers[0]], numbers[1], numbers[2:]
            words.setdefault(start, []).append((mode, [STATE_NAMES.get(state) for state in states]))
    assert len(words) == 6, lines[:5]
    return words


def sent_states(words, mode):
    return [state for word_mode, states in words if word_mode == mode for state in states]


def differences(got, expected):
    """Positions where two state or symbol lists differ, lengths included."""
    found = [index for index, (a, b) in enumerate(zip(got, expected)) if a != b]
    if len(got) != len(expected):
        found.append(min(len(got), len(expected)))
    return found


@pytest.mark.parametrize("start", cphy.STATES)
def test_sync_word_and_prbs_states_match_cphy(source_words, start):
    words = source_words[start]
    got = sent_states(words, SOURCE_SYNC) + sent_states(words, SOURCE_PRBS)
    symbols = [cphy.FLIP] + list(cphy.SYNC_WORD) + cphy.prbs7_symbols(len(got) - 8)
    assert len(got) >= 300
    assert differences(got, cphy.encode(start, symbols)) == []


def test_prbs_symbols_decode_to_cphy_sequence(source_words):
    words = source_words["-z"]
    states = ["-z"] + sent_states(words, SOURCE_SYNC) + sent_states(words, SOURCE_PRBS)
    symbols = cphy.decode(states[0], states[1:])
    start = cphy.find_sync(symbols)
    assert start == 8
    assert differences(symbols[start:], cphy.prbs7_symbols(len(symbols) - start)) == []


def test_wrong_seed_is_caught(source_words):
    words = source_words["+x"]
    got = sent_states(words, SOURCE_SYNC) + sent_states(words, SOURCE_PRBS)
    garbled = [cphy.FLIP] + list(cphy.SYNC_WORD) + cphy.prbs7_symbols(len(got) - 8, seed=0x7E)
    assert differences(got, cphy.encode("+x", garbled)) != []


def test_training_pattern_holds_c_at_mid(source_words):
    for start, words in source_words.items():
        before = sent_states(words, SOURCE_PRBS)[-1]
        pattern = sent_states(words, SOURCE_TRAIN)
        assert pattern[0] != before
        for previous, state in zip([before] + pattern, pattern):
            assert state in ("+x", "-x") and state != previous
            assert cphy.LEVELS[state][2] == 1


def test_mid_words_keep_the_last_state_sent(source_words):
    for start, words in source_words.items():
        modes = [mode for mode, _ in words]
        first = modes.index(SOURCE_MID)
        assert modes[first:first + 3] == [SOURCE_MID, SOURCE_MID, SOURCE_TRAIN]
        assert words[first][1] == words[first + 1][1] == ["mid"] * 8
        before, after = words[first - 1][1][-1], words[first + 2][1][0]
        assert after in ("+x", "-x") and after != before


# ------------------------------------------------------------------------------
# Register path
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cycle_ps", [2990, 3400])
def test_register_path_delivers_every_word_once(tmp_path, cycle_ps):
    lines = simulate(tmp_path, "path", ["rtl/sync2.sv", "rtl/reg_path.sv", "tb/path_tb.sv"],
                     [f"+cycle={cycle_ps}"])
    for direction in ("forward", "back"):
        sent = [int(value) for value in re.findall(rf"^{direction} sent (\d+)$", "\n".join(lines), re.M)]
        got = [int(value) for value in re.findall(rf"^{direction} got (\d+)$", "\n".join(lines), re.M)]
        assert len(sent) == 200
        assert got == sent


def test_register_path_garbled_list_is_caught():
    sent = [3, 17, 99, 4]
    assert differences([3, 17, 4], sent) != []
    assert differences([3, 99, 17, 4], sent) != []


# ------------------------------------------------------------------------------
# Settle defaults
# ------------------------------------------------------------------------------

def test_settle_defaults_cover_the_nominal_model():
    figures = json.loads((ROOT / "tests" / "cases" / "model_nominal.json").read_text())
    text = (ROOT / "rtl" / "trio_logic.sv").read_text()
    defaults = {name: int(value) for name, value in
                re.findall(r"parameter logic \[\d+:0\] (SETTLE_\w+)\s*=\s*\d+'d(\d+)", text)}
    assert set(defaults) == {"SETTLE_WAKE", "SETTLE_CAL", "SETTLE_TRIM"}
    assert defaults["SETTLE_WAKE"] >= math.ceil(figures["settle_ns"] / 6.4)
    assert defaults["SETTLE_CAL"] >= math.ceil(figures["zq_cal"]["settle_ns"] / 6.4)
    # The comparator's wake time stands in for its settle after a trim change
    assert defaults["SETTLE_TRIM"] >= math.ceil(figures["settle_ns"] / 6.4)


def test_settle_defaults_cover_the_slowest_crossing():
    # zq_cal bench: 13.5 ns from a code or chop change to a settled hi at ss, -40 C, 1.14 V
    text = (ROOT / "rtl" / "registers.sv").read_text()
    cal = int(re.search(r"SETTLE_CAL\s*=\s*6'd(\d+)", text).group(1))
    assert cal * 6.4 >= 13.5

