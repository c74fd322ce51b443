# ==============================================================================
# test_margin.py   known answers of the cdr delay margin scan
# ==============================================================================

import copy
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, cphy, params          # noqa: E402
from model.lane import (LaneModel, delay_margins, sample_windows,   # noqa: E402
                        symbol_error_ratio)

UI      = 800.0
LATENCY = 1000.0
CDR     = {"delay_ps": 400.0, "mask_ps": 300.0, "setup_ps": 40.0, "hold_ps": 15.0}
SIGMA   = 3.0
TAIL    = SIGMA * norm.isf(1e-12)       # 21.1 ps


def edges_of(states, offsets, late=None):
    """Comparator edges of a stream, each comparator at its own offset from the ideal instant.

    late maps a symbol to (comparator, extra ps) for one edge moved later.
    """
    edges = []
    for symbol in range(1, len(states)):
        before, after = cphy.COMPARATORS[states[symbol - 1]], cphy.COMPARATORS[states[symbol]]
        for index in range(3):
            if before[index] != after[index]:
                at = symbol * UI + LATENCY + offsets[index]
                if late and symbol in late and late[symbol][0] == index:
                    at += late[symbol][1]
                edges.append((at, index, after[index]))
    return sorted(edges)


def flips(count):
    return ["+x" if k % 2 == 0 else "-x" for k in range(count)]


def windows(states, offsets, cdr=CDR, late=None):
    return sample_windows(edges_of(states, offsets, late), states, range(2, len(states) - 2), LATENCY, UI, cdr)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offsets", [(0.0, 30.0, 70.0), (70.0, 30.0, 0.0)])
def test_windows_and_margins_of_a_flip_stream(offsets):
    # Every comparator flips every symbol. The last edge (70 ps after the
    # first) plus set-up bounds D below, the next symbol's first edge less
    # hold bounds it above, whichever comparator comes first
    earliest, latest = windows(flips(20), offsets)
    first, last = int(np.argmin(offsets)), int(np.argmax(offsets))
    assert earliest[:, last] == pytest.approx(70.0 + 40.0)
    assert earliest[:, first] == pytest.approx(40.0)
    assert latest[:, first] == pytest.approx(UI - 15.0)
    assert latest[:, last] == pytest.approx(UI + 70.0 - 15.0)

    early, late = delay_margins(earliest, latest, CDR["delay_ps"], SIGMA, UI)
    assert early == pytest.approx(400.0 - (110.0 + TAIL), abs=0.02)
    assert late == pytest.approx((785.0 - TAIL) - 400.0, abs=0.02)


def test_ratio_is_per_symbol():
    # At D on a window's end one sample of every symbol errs with Q(0) = 1/2
    earliest, latest = windows(flips(20), (0.0, 30.0, 70.0))
    ratio = symbol_error_ratio(earliest, latest, [110.0, 400.0, 785.0, 900.0], SIGMA)
    assert ratio[0] == pytest.approx(0.5, rel=1e-6)
    assert ratio[1] < 1e-300
    assert ratio[2] == pytest.approx(0.5, rel=1e-6)
    assert ratio[3] == 1.0


def test_one_late_symbol_sets_the_early_margin():
    # One symbol of sixteen has its CA edge 50 ps late, so that symbol alone
    # must stay below sixteen times the target
    states = flips(20)
    earliest, latest = windows(states, (0.0, 30.0, 70.0), late={9: (2, 50.0)})
    assert len(earliest) == 16
    early, late = delay_margins(earliest, latest, CDR["delay_ps"], SIGMA, UI)
    bound = 160.0 + SIGMA * norm.isf(16 * 1e-12)
    assert early == pytest.approx(400.0 - bound, abs=0.02)
    assert late == pytest.approx((785.0 - TAIL) - 400.0, abs=0.02)


def test_held_comparator_spans_the_symbols():
    # +x to +y keeps CA low, so its window runs from its edge into -x to its
    # edge out of +y
    states = ["+x", "-x", "+x", "+y", "-y", "+y", "+x"]
    assert cphy.COMPARATORS["+x"][2] == cphy.COMPARATORS["+y"][2]
    earliest, latest = sample_windows(edges_of(states, (0.0, 30.0, 70.0)), states, [3], LATENCY, UI, CDR)
    clock = 3 * UI + LATENCY
    assert earliest[0, 2] == pytest.approx(2 * UI + LATENCY + 70.0 - clock + 40.0)
    assert latest[0, 2] == pytest.approx(4 * UI + LATENCY + 70.0 - clock - 15.0)


def test_negative_margin_when_the_delay_is_outside():
    earliest, latest = windows(flips(20), (0.0, 30.0, 70.0))
    early, late = delay_margins(earliest, latest, 100.0, SIGMA, UI)
    assert early == pytest.approx(100.0 - (110.0 + TAIL), abs=0.02)
    assert late == pytest.approx(785.0 - TAIL - 100.0, abs=0.02)


# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

def test_short_mask_clocks_twice_and_every_symbol_fails():
    cdr = dict(CDR, mask_ps=20.0)
    earliest, latest = windows(flips(20), (0.0, 30.0, 70.0), cdr)
    assert np.all(np.isinf(earliest)) and np.all(earliest > 0)
    assert np.all(symbol_error_ratio(earliest, latest, [200.0, 400.0], SIGMA) == 1.0)
    with pytest.raises(ModelError, match="no delay"):
        delay_margins(earliest, latest, 400.0, SIGMA, UI)


def test_wrong_value_is_never_right():
    # The stream's edges are those of another stream, so the held values are wrong
    states = flips(20)
    edges = edges_of(["-x", "+x"] + states[:18], (0.0, 30.0, 70.0))
    with pytest.raises(ModelError):
        sample_windows(edges, states, range(2, 18), LATENCY, UI, CDR)
    shifted = [(at + UI, index, value) for at, index, value in edges_of(states, (0.0, 30.0, 70.0))]
    earliest, _ = sample_windows(shifted, states, range(2, 18), LATENCY, UI, CDR)
    assert np.all(np.isinf(earliest))


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("garble", ["order", "comparator", "value", "repeat", "nan", "short"])
def test_garbled_edges_fail(garble):
    states = flips(8)
    edges = edges_of(states, (0.0, 30.0, 70.0))
    if garble == "order":
        edges[3], edges[4] = edges[4], edges[3]
    elif garble == "comparator":
        edges[2] = (edges[2][0], 3, edges[2][2])
    elif garble == "value":
        edges[2] = (edges[2][0], edges[2][1], 2)
    elif garble == "repeat":
        edges.insert(1, edges[0])
    elif garble == "nan":
        edges[5] = (float("nan"), edges[5][1], edges[5][2])
    else:
        edges[5] = edges[5][:2]
    with pytest.raises(ModelError):
        sample_windows(edges, states, range(2, 6), LATENCY, UI, CDR)


def test_bad_request_fails():
    states = flips(8)
    edges = edges_of(states, (0.0, 30.0, 70.0))
    with pytest.raises(ModelError):
        sample_windows(edges, ["+x", "+w"] + states[2:], range(2, 6), LATENCY, UI, CDR)
    with pytest.raises(ModelError):
        sample_windows(edges, states, range(2, 9), LATENCY, UI, CDR)
    earliest, latest = sample_windows(edges, states, range(2, 6), LATENCY, UI, CDR)
    for jitter in (0.0, -3.0, float("nan")):
        with pytest.raises(ModelError):
            symbol_error_ratio(earliest, latest, [400.0], jitter)
    with pytest.raises(ModelError):
        symbol_error_ratio(earliest[:, :2], latest[:, :2], [400.0], SIGMA)


# ------------------------------------------------------------------------------
# On the model
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def nominal():
    return params.load(ROOT / "tests" / "cases" / "model_nominal.json")


def test_scan_agrees_with_the_sampling_flops(nominal):
    # Without jitter the flops of receive() sample right exactly inside every
    # window, so a delay 2 ps either side of the scan's bound must split
    lane = LaneModel(nominal, channel="b_long_2cm")
    scan = lane.margin_scan(0, 0)
    bound = float(np.max(scan["earliest_ps"]))
    states, first = cphy.lane_stream(8, 4, 127, 8)
    wanted = [cphy.COMPARATORS[state] for state in states[first:first + 127]]
    wrong = []
    for delay in (bound - 2.0, bound + 2.0):
        figures = copy.deepcopy(nominal)
        figures["cdr"]["delay_ps"] = delay
        got = LaneModel(figures, channel="b_long_2cm").receive(states, 0, 0, 3, 3)[first:first + 127]
        wrong.append(sum(bits != want for bits, want in zip(got, wanted)))
    assert wrong[0] >= 1 and wrong[1] == 0


def test_training_widens_the_early_margin(nominal):
    lane = LaneModel(nominal, channel="b_long_2cm")
    before, after = lane.margin_scan(0, 0), lane.margin_scan(10, 0)
    assert before["delay_ps"] == nominal["cdr"]["delay_ps"]
    assert 0 < before["early_ps"] < after["early_ps"] - 20
    assert before["late_ps"] > 0 and after["late_ps"] > 0
    below = after["delays_ps"][after["ratio"] < 1e-12]
    assert below.min() == pytest.approx(after["delay_ps"] - after["early_ps"], abs=1.0)
    assert below.max() == pytest.approx(after["delay_ps"] + after["late_ps"], abs=1.0)
