# ==============================================================================
# test_link_model.py   four uncoupled trios of the link model
# ==============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, channel, cphy, params     # noqa: E402
from model import link as link_module                   # noqa: E402
from model.lane import LaneModel                        # noqa: E402
from model.link import LinkModel                        # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.json"

# The stored responses hold four channels, all different. A case of three
# lengths would need ngspice, so b_long takes the fourth trio.
CHANNELS = ("b_long_2cm", "ac_long", "matched", "b_long")


@pytest.fixture(scope="module")
def nominal():
    return params.load(NOMINAL)


@pytest.fixture(scope="module")
def link(nominal):
    model = LinkModel(nominal, CHANNELS)
    model.train()
    return model


def flight_ps(name):
    """Mean 50 % time of each wire's pair at the receive nodes, for a 50 ohm source."""
    _, rx = channel.load(name).ramp_steps(50.0, 50.0, 3000)
    times = []
    for wire in range(3):
        wave = rx[wire, wire] - rx[wire, (wire + 1) % 3]
        half = wave[-1] / 2
        k = int(np.argmax(wave > half))
        times.append(k - 1 + (half - wave[k - 1]) / (wave[k] - wave[k - 1]))
    return float(np.mean(times))


def line_ps(figures, record):
    """Mean delay line of the three wires at a trio's codes, rising and falling."""
    line = figures["delay_line"]
    return np.mean([(2 * line[f"{edge}_ps"][record["ac_code"]] + line[f"{edge}_ps"][record["b_code"]]) / 3
                    for edge in ("rise", "fall")])


# ------------------------------------------------------------------------------
# Training
# ------------------------------------------------------------------------------

def test_stored_channels_all_differ():
    loaded = [channel.load(name) for name in CHANNELS]
    for index, first in enumerate(loaded):
        for second in loaded[index + 1:]:
            assert not np.allclose(first.z_rt, second.z_rt)


def test_four_channels_train_without_flag(link):
    trained = link.trained
    assert [record["channel"] for record in trained] == list(CHANNELS)
    for record in trained:
        assert not record["skew_fail"], record
        assert record["skew"]["worst"] < 30, record

    # B is late on b_long_2cm and early on ac_long
    assert trained[0]["ac_code"] > 0 and trained[0]["b_code"] == 0
    assert trained[1]["b_code"] > 0 and trained[1]["ac_code"] == 0


def test_each_trio_trains_as_its_own_lane(nominal, link):
    for record, name in zip(link.trained, CHANNELS):
        lane = LaneModel(nominal, channel=name)
        assert lane.search() == (record["ac_code"], record["b_code"], record["skew_fail"])


# ------------------------------------------------------------------------------
# Arrival
# ------------------------------------------------------------------------------

def test_arrivals_differ_by_the_flight_times(nominal, link):
    arrivals = link.arrival_ui() * nominal["ui_ps"]
    expected = np.array([flight_ps(name) + line_ps(nominal, record) for name, record in zip(CHANNELS, link.trained)])
    assert arrivals - arrivals[2] == pytest.approx(expected - expected[2], abs=2.0)
    assert arrivals[0] > arrivals[3] > arrivals[2]


def test_trace_offset_moves_only_its_trio(nominal, link):
    trace = [0.0, 0.0, 0.375, 0.0]
    traced = LinkModel(nominal, CHANNELS, trace_ui=trace)
    assert traced.train() == link.trained
    assert traced.arrival_ui() - link.arrival_ui() == pytest.approx(trace, abs=1e-12)


def test_identical_channels_give_identical_trios(nominal, link):
    same = LinkModel(nominal, ["b_long_2cm"] * 4)
    trained = same.train()
    assert all(record == trained[0] for record in trained)
    assert np.ptp(same.arrival_ui()) == 0

    # Neither do the neighbours' channels move a trio
    assert trained[0] == link.trained[0]
    assert same.arrival_ui()[0] == link.arrival_ui()[0]


def test_comparator_offset_moves_only_its_trio(nominal, link):
    offsets = [(0.0, 0.0, 0.0), (0.0, 30.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.0, 0.0)]
    shifted = LinkModel(nominal, CHANNELS, comparator_offsets=offsets)
    for index, lane in enumerate(shifted.lanes):
        plain = link.lanes[index].skew(0, 0)
        if index == 1:
            assert lane.skew(0, 0)["rise"] - plain["rise"] > 2
        else:
            assert lane.skew(0, 0) == plain


# ------------------------------------------------------------------------------
# Rate and report
# ------------------------------------------------------------------------------

def test_rate_is_four_trios_at_sixteen_bits_in_seven_symbols(link):
    assert link.symbols_per_second() == pytest.approx(1.25e9)
    assert link.words_per_second() == pytest.approx(4 * 1.25e9 / 7)
    assert link.bits_per_second() == pytest.approx(4 * 1.25e9 * 16 / 7)
    assert round(link.bits_per_second() / 1e9, 2) == 11.43


def test_summary_says_the_trios_are_uncoupled(link):
    text = link.summary()
    assert text.count("no coupling between trios") == 2
    for name in CHANNELS:
        assert name in text
    assert "11.43 Gb/s" in text


def test_word_helpers_are_the_reference(link):
    assert link_module.word_symbols is cphy.word_symbols
    assert link_module.group_word is cphy.group_word
    assert link_module.words_to_slots is cphy.words_to_slots


def test_bad_arguments_fail(nominal):
    with pytest.raises(ModelError):
        LinkModel(nominal, CHANNELS[:3])
    with pytest.raises(ModelError):
        LinkModel(nominal, "matched")
    with pytest.raises(ModelError):
        LinkModel(nominal, CHANNELS, trace_ui=[0.0, 0.0, 0.0])
    with pytest.raises(ModelError):
        LinkModel(nominal, CHANNELS, trace_ui=[0.0, float("nan"), 0.0, 0.0])
    with pytest.raises(ModelError):
        LinkModel(nominal, CHANNELS, comparator_offsets=[(0.0, 0.0, 0.0)] * 3)
    with pytest.raises(ModelError):
        LinkModel(nominal, CHANNELS, comparator_offsets=[(0.0, 0.0)] * 4)
