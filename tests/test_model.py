# ==============================================================================
# test_model.py   known answers of the bit-by-bit model
# ==============================================================================

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ModelError, channel, params       # noqa: E402
from model import lane as lane_module               # noqa: E402
from model.lane import NOT_A_STATE, LaneModel       # noqa: E402
from model import cphy                              # noqa: E402

NOMINAL = ROOT / "tests" / "cases" / "model_nominal.json"


@pytest.fixture(scope="module")
def nominal():
    return params.load(NOMINAL)


@pytest.fixture(scope="module")
def matched():
    return channel.load("matched")


def model(figures, responses, **options):
    return LaneModel(figures, responses=responses, **options)


def changed(figures, path, value):
    figures = copy.deepcopy(figures)
    *head, last = path.split(".")
    table = figures
    for key in head:
        table = table[key]
    table[last] = value
    return figures


def line_step(figures, code, edge="rise"):
    line = figures["delay_line"][f"{edge}_ps"]
    return line[code + 1] - line[code]


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_nominal_file_loads_and_saves(nominal, tmp_path):
    assert nominal["corner"] == "tt"
    assert len(nominal["delay_line"]["rise_ps"]) == 32
    params.save(nominal, tmp_path / "copy.json")
    assert params.load(tmp_path / "copy.json") == nominal


@pytest.mark.parametrize("path", ["cdr.mask_ps", "driver.levels_mv.mid", "source", "zq_cal",
                                  "comparator.single_ps", "comparator.overdrive_ps.od040"])
def test_missing_key_fails(nominal, tmp_path, path):
    figures = copy.deepcopy(nominal)
    *head, last = path.split(".")
    table = figures
    for key in head:
        table = table[key]
    del table[last]
    (tmp_path / "p.json").write_text(json.dumps(figures))
    with pytest.raises(ModelError, match=last):
        params.load(tmp_path / "p.json")


@pytest.mark.parametrize("path, value", [
    ("cdr.delay_ps", "360"),
    ("cdr.delay_ps", None),
    ("cdr.delay_ps", float("nan")),
    ("cdr.delay_ps", -5.0),
    ("driver.codes.zq_p", 3.5),
    ("driver.codes.zq_p", 8),
    ("delay_line.rise_ps", [300.0] * 31),
    ("driver.levels_mv.mid", 950.0),
    ("vdd", True),
    ("comparator.single_ps", {"inp_rise": 80.0}),
    ("comparator.overdrive_ps", {"od020": 300.0, "od040": 200.0, "od080": 150.0, "od160": "fast", "od300": 90.0}),
])
def test_garbled_value_fails(nominal, tmp_path, path, value):
    (tmp_path / "p.json").write_text(json.dumps(changed(nominal, path, value)))
    with pytest.raises(ModelError):
        params.load(tmp_path / "p.json")


def test_unknown_key_and_bad_file_fail(nominal, tmp_path):
    figures = copy.deepcopy(nominal)
    figures["cdr"]["mask"] = 360.0
    (tmp_path / "p.json").write_text(json.dumps(figures))
    with pytest.raises(ModelError, match="unknown cdr.mask"):
        params.load(tmp_path / "p.json")
    (tmp_path / "q.json").write_text("{\"corner\": ")
    with pytest.raises(ModelError):
        params.load(tmp_path / "q.json")
    with pytest.raises(ModelError):
        params.load(tmp_path / "missing.json")


def test_channel_without_responses_fails(nominal):
    with pytest.raises(ModelError):
        LaneModel(nominal, channel="10,11")
    with pytest.raises(ModelError):
        LaneModel(changed(nominal, "corner", "nokit"), channel="10,11,10")
    with pytest.raises(ModelError):
        channel.load("matched", ROOT / "tests" / "cases" / "no_such_file.npz")


# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------

def test_channel_dc_resistances(matched):
    # Termination leg of 50 ohm and pads plus 10 cm of flex in series
    assert matched.leg_ohm == pytest.approx(50, abs=3)
    assert matched.series_ohm == pytest.approx(1.0 + 10 * 0.25, abs=1.0)


def test_step_settles_to_the_divider(matched):
    _, rx = matched.ramp_steps(50.0, 50.0, 8000)
    settled = rx[:, :, -1]
    # A source alone moves its own node up and the other two down, and the
    # common mode of all three sources passes whole, as the centre floats
    assert np.all(np.diag(settled) > 0.4)
    assert settled.sum(axis=0) == pytest.approx(np.ones(3), abs=0.01)
    assert np.all(np.abs(rx[:, :, :400]) < 0.01)


def test_flight_time_of_ten_centimetres(matched):
    _, rx = matched.ramp_steps(50.0, 50.0, 3000)
    wave = rx[0, 0] - rx[0, 1]
    flight = np.argmax(wave > wave[-1] / 2)
    assert 520 < flight < 640


@pytest.mark.ngspice
def test_step_against_the_netlists_transient(matched, tmp_path):
    header, cells = channel.corner_files("tt")
    expected = channel.transient_step(header, cells, "matched", tmp_path, 50.0, 50.0, span_ps=3000)
    _, rx = matched.ramp_steps(50.0, 50.0, 3000)
    step = rx[0]
    assert np.max(np.abs(step - expected)) < 0.02 * np.max(np.abs(expected))
    flight = [np.argmax(wave > wave[-1] / 2) for wave in (step[0] - step[1], expected[0] - expected[1])]
    assert abs(flight[0] - flight[1]) <= 2


# ------------------------------------------------------------------------------
# Driver and calibration comparator
# ------------------------------------------------------------------------------

def test_driver_ohm_follows_the_tables(nominal, matched):
    lane = model(nominal, matched)
    codes = nominal["driver"]["codes"]
    assert lane.driver_ohm(codes["zq_p"], codes["zq_n"]) == pytest.approx(nominal["driver"]["ohm"])
    strong = lane.driver_ohm(7, 0)
    assert strong["high"] == pytest.approx(nominal["driver"]["ohm"]["high"] * nominal["driver"]["ohm_p"][7]
                                           / nominal["driver"]["ohm_p"][codes["zq_p"]])
    assert strong["low"] > nominal["driver"]["ohm"]["low"] > lane.driver_ohm(0, 7)["low"]


def test_receive_levels_at_the_bench_codes(nominal, matched):
    lane = model(nominal, matched)
    levels, centre = lane.receive_levels(3, 3)
    # Rails through a 50 ohm driver, 3.5 ohm of pads and flex and a 50 ohm leg
    assert centre == pytest.approx(0.6, abs=0.005)
    assert levels["high"] - levels["low"] == pytest.approx(1.2 * 50 / 103.5, abs=0.01)
    assert levels["mid"] == pytest.approx(centre, abs=0.005)


def pull_up(figures, code):
    return figures["zq_cal"]["zp_ohm"][code]


def test_zq_pull_up_answers_too_strong_above_the_right_code(nominal, matched):
    # The resistor sits halfway between codes 3 and 4 in ohm
    target = (pull_up(nominal, 3) + pull_up(nominal, 4)) / 2
    lane = model(nominal, matched, zq_ohm=target)
    answers = [lane.zq_answer(0, code, 3, 0, 0) for code in range(8)]
    assert answers == [False] * 4 + [True] * 4


def test_zq_round_step_is_half_a_step(nominal, matched):
    round_mv = nominal["zq_cal"]["round_mv"]
    lane = model(nominal, matched, zq_ohm=pull_up(nominal, 3))
    assert lane.zq_answer(0, 3, 3, 0, +1) is True
    assert lane.zq_answer(0, 3, 3, 0, -1) is False
    # An offset just under the shift leaves the answer, one just over turns it
    assert model(nominal, matched, zq_ohm=pull_up(nominal, 3),
                 cal_offset_mv=-(round_mv - 0.3)).zq_answer(0, 3, 3, 0, +1) is True
    assert model(nominal, matched, zq_ohm=pull_up(nominal, 3),
                 cal_offset_mv=-(round_mv + 0.3)).zq_answer(0, 3, 3, 0, +1) is False


def test_zq_chop_turns_the_offset(nominal, matched):
    # Replica 0.5 % too strong: about 1.5 mV at the divider
    target = pull_up(nominal, 3) * 1.005
    for offset, plain, chopped in ((-3.0, False, True), (3.0, True, False), (0.0, True, True)):
        lane = model(nominal, matched, zq_ohm=target, cal_offset_mv=offset)
        assert lane.zq_answer(0, 3, 3, 0, 0) is plain
        assert lane.zq_answer(0, 3, 3, 1, 0) is chopped
    weak = pull_up(nominal, 3) * 0.995
    lane = model(nominal, matched, zq_ohm=weak, cal_offset_mv=3.0)
    assert (lane.zq_answer(0, 3, 3, 0, 0), lane.zq_answer(0, 3, 3, 1, 0)) == (True, False)


def test_zq_pull_down_against_the_pull_up(nominal, matched):
    lane = model(nominal, matched)
    zp = pull_up(nominal, 3)
    zn = nominal["zq_cal"]["zn_ohm"]
    answers = [lane.zq_answer(1, 3, code, 0, 0) for code in range(8)]
    assert answers == [value < zp for value in zn]
    assert answers[0] is False and answers[7] is True


def test_zq_bad_request_fails(nominal, matched):
    lane = model(nominal, matched)
    with pytest.raises(ModelError):
        lane.zq_answer(2, 3, 3, 0, 0)
    with pytest.raises(ModelError):
        lane.zq_answer(0, 8, 3, 0, 0)
    with pytest.raises(ModelError):
        lane.zq_answer(0, 3, 3, 0, 2)


# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------

def test_comparator_delay_law(nominal, matched):
    lane = model(changed(nominal, "comparator.rise_fall_ps", 10.0), matched)
    delays = nominal["comparator"]["delay_ps"]
    assert lane.comparator_delay_ps(80, 0.60, True) == pytest.approx(delays["cm060"])
    assert lane.comparator_delay_ps(80, 0.60, False) == pytest.approx(delays["cm060"] - 10)
    assert lane.comparator_delay_ps(80, 0.36, True) == pytest.approx(delays["cm036"])
    assert lane.comparator_delay_ps(80, 0.84, True) == pytest.approx(delays["cm084"])
    assert lane.comparator_delay_ps(300, 0.60, True) == pytest.approx(delays["od300"])
    assert lane.comparator_delay_ps(600, 0.60, True) == pytest.approx(delays["od300"])
    middle = lane.comparator_delay_ps(155, 0.60, True)
    assert delays["od300"] < middle < delays["cm060"]
    lane = model(changed(nominal, "comparator.rise_fall_ps", -10.0), matched)
    assert lane.comparator_delay_ps(80, 0.60, True) == pytest.approx(delays["cm060"] - 10)
    assert lane.comparator_delay_ps(80, 0.60, False) == pytest.approx(delays["cm060"])


def test_comparator_recovery_follows_the_prior_swing(nominal, matched):
    lane = model(nominal, matched)
    comparator = nominal["comparator"]
    delays = comparator["delay_ps"]
    for cm, common in (("036", 0.36), ("060", 0.60), ("084", 0.84)):
        assert lane.comparator_delay_ps(80, common, True, prior_mv=300) == pytest.approx(delays[f"cm{cm}"])
        assert lane.comparator_delay_ps(80, common, True, prior_mv=630) == pytest.approx(comparator["after630_ps"][f"cm{cm}"])
        assert lane.comparator_delay_ps(630, common, True, prior_mv=630) == pytest.approx(comparator["od630_ps"][f"cm{cm}"])
    slower = lane.comparator_delay_ps(80, 0.60, True, prior_mv=450)
    assert delays["cm060"] < slower < comparator["after630_ps"]["cm060"]
    assert lane.comparator_delay_ps(80, 0.60, True, prior_mv=2000) == lane.comparator_delay_ps(80, 0.60, True,
                                                                                                  prior_mv=700)


# ------------------------------------------------------------------------------
# Skew and arbiters
# ------------------------------------------------------------------------------

def without_single(figures):
    """Single-input delays equal to the differential one at 300 mV, so they move nothing."""
    figures = copy.deepcopy(figures)
    single = figures["comparator"]["single_ps"]
    for key in ("inp_rise", "inp_fall", "inn_rise", "inn_fall"):
        single[key] = figures["comparator"]["delay_ps"]["od300"]
    return figures


def test_matched_channel_without_single_input_delays(nominal, matched):
    # The rising pair carries B's slower rising edge against A's falling one
    skew = model(without_single(nominal), matched).skew(0, 0)
    assert abs(skew["rise"]) < 10 and abs(skew["fall"]) < 10
    assert abs(skew["rise"] + skew["fall"]) < 8


def test_single_input_delays_split_the_pairs(nominal, matched):
    # On the training pattern BC sees B on its plus input and CA sees A on its
    # minus input, both against C held at mid
    single = nominal["comparator"]["single_ps"]
    plain = model(without_single(nominal), matched).skew(0, 0)
    skew = model(nominal, matched).skew(0, 0)
    assert skew["rise"] - plain["rise"] == pytest.approx(single["inp_rise"] - single["inn_rise"], abs=1)
    assert skew["fall"] - plain["fall"] == pytest.approx(single["inp_fall"] - single["inn_fall"], abs=1)


@pytest.mark.parametrize("b_skew", [50.0, -50.0])
def test_b_skew_moves_both_pairs(nominal, matched, b_skew):
    # The pair common mode at the crossing and the crosstalk from the other
    # wire's edge move the comparator edges by up to 8 ps as well
    base = model(nominal, matched).skew(0, 0)
    lane = model(nominal, matched, b_skew_ps=b_skew)
    skew = lane.skew(0, 0)
    assert skew["rise"] - base["rise"] == pytest.approx(b_skew, abs=8)
    assert skew["fall"] - base["fall"] == pytest.approx(b_skew, abs=8)
    late = b_skew > 0
    assert lane.arbiters(0, 0, False) == (late, late)


def test_one_code_moves_one_step(nominal, matched):
    lane = model(nominal, matched, b_skew_ps=50.0)
    before = lane.skew(0, 0)
    ac_more = lane.skew(1, 0)
    b_more = lane.skew(0, 1)
    assert before["rise"] - ac_more["rise"] == pytest.approx(line_step(nominal, 0, "rise"), abs=1.5)
    assert before["fall"] - ac_more["fall"] == pytest.approx(line_step(nominal, 0, "fall"), abs=1.5)
    assert b_more["rise"] - before["rise"] == pytest.approx(line_step(nominal, 0, "rise"), abs=1.5)
    assert b_more["fall"] - before["fall"] == pytest.approx(line_step(nominal, 0, "fall"), abs=1.5)
    deep = lane.skew(5, 0)
    moved = nominal["delay_line"]["rise_ps"][5] - nominal["delay_line"]["rise_ps"][0]
    assert before["rise"] - deep["rise"] == pytest.approx(moved, rel=0.15)


def test_worst_pair_in_both_orders(nominal, matched):
    # An offset on BC moves its rising edge late and its falling edge early
    base = model(nominal, matched).skew(0, 0)
    split = model(nominal, matched, comparator_offset_mv=(0.0, 30.0, 0.0)).skew(0, 0)
    assert split["rise"] - base["rise"] > 2 and split["fall"] - base["fall"] < -2
    for b_skew in (25.0, -25.0):
        skew = model(nominal, matched, b_skew_ps=b_skew, comparator_offset_mv=(0.0, 30.0, 0.0)).skew(0, 0)
        assert skew["worst"] == pytest.approx(max(abs(skew["rise"]), abs(skew["fall"])))
        worse = skew["rise"] if b_skew > 0 else skew["fall"]
        assert skew["worst"] == pytest.approx(abs(worse))


def test_trim_cancels_the_comparator_offset(nominal, matched):
    assert [lane_module.trim_steps(code) for code in (0, 5, 16, 21, 31, 15)] == [0, -5, 0, 5, 15, -15]
    base = model(nominal, matched).skew(0, 0)
    lane = model(nominal, matched, comparator_offset_mv=(0.0, 30.0, 0.0), trim_step_mv=5.0)
    assert lane.mid_outputs() == (0, 0, 0)
    split = lane.skew(0, 0)

    # Six steps of 5 mV toward high take the BC offset back to 0, and the
    # cached skew is dropped with the old trim
    lane.set_trims((0, 16 + 6, 0))
    assert lane.trims == (0, 6, 0)
    assert lane.mid_outputs() == (0, 0, 0)
    assert lane.skew(0, 0) == pytest.approx(base)
    lane.set_trims((0, 16 + 7, 16 + 1))
    assert lane.mid_outputs() == (0, 1, 1)
    lane.set_trims((0, 0, 0))
    assert lane.skew(0, 0) == pytest.approx(split)
    with pytest.raises(ModelError):
        lane.set_trims((0, 32, 0))


def test_trim_curve_takes_the_place_of_the_step(nominal, matched):
    # 3.3 mV for the first step either way and 2.7 mV for each one further, so
    # that the curve and the mean step pick different codes
    curve = [(-3.3 * steps if abs(steps) <= 1 else -(3.3 + 2.7 * (abs(steps) - 1)) * np.sign(steps))
             for steps in range(-15, 16)]
    figures = changed(nominal, "comparator.trim_curve_mv", [float(value) for value in curve])
    lane = model(figures, matched, comparator_offset_mv=(-3.25, 0.0, 5.0), trim_step_mv=2.7)
    assert lane.trim_shift_mv(0) == 0 and lane.trim_shift_mv(-1) == pytest.approx(3.3)
    assert lane.trim_shift_mv(2) == pytest.approx(-6.0)

    # -3.25 mV reads high untrimmed and low one step down, where 2.7 mV a
    # step would still read high
    lane.set_trims((1, 0, 0))
    assert lane.mid_outputs()[0] == 0
    assert lane.offsets[0] * 1000 == pytest.approx(0.05)
    assert model(nominal, matched, comparator_offset_mv=(-3.25, 0.0, 0.0), trim_step_mv=2.7).trim_shift_mv(-1) \
        == pytest.approx(2.7)
    with pytest.raises(ModelError):
        lane.trim_shift_mv(16)


def test_trim_curve_is_zero_untrimmed(nominal, tmp_path):
    figures = copy.deepcopy(nominal)
    figures["comparator"]["trim_curve_mv"] = [float(15 - index) for index in range(31)]
    params.save(figures, tmp_path / "p.json")
    assert params.load(tmp_path / "p.json")["comparator"]["trim_curve_mv"][15] == 0
    figures["comparator"]["trim_curve_mv"] = [float(16 - index) for index in range(31)]
    (tmp_path / "q.json").write_text(json.dumps(figures))
    with pytest.raises(ModelError, match="trim_curve_mv must be 0"):
        params.load(tmp_path / "q.json")
    figures["comparator"]["trim_curve_mv"] = [0.0] * 30
    (tmp_path / "r.json").write_text(json.dumps(figures))
    with pytest.raises(ModelError, match="trim_curve_mv"):
        params.load(tmp_path / "r.json")


def test_comparator_offsets_may_be_given_in_the_params(nominal, tmp_path):
    figures = copy.deepcopy(nominal)
    figures["comparator"]["offset_mv"] = [4.5, -3.0, 0.0]
    params.save(figures, tmp_path / "p.json")
    assert params.load(tmp_path / "p.json")["comparator"]["offset_mv"] == [4.5, -3.0, 0.0]
    assert "offset_mv" not in nominal["comparator"]
    figures["comparator"]["offset_mv"] = [4.5, -3.0]
    (tmp_path / "q.json").write_text(json.dumps(figures))
    with pytest.raises(ModelError, match="offset_mv"):
        params.load(tmp_path / "q.json")


def test_arbiter_thresholds_and_half_shift(nominal, matched):
    base = model(nominal, matched).skew(0, 0)

    # Each pair 3 ps past its threshold: late, and early once half a step is on CA
    figures = changed(nominal, "phase_detector", {"threshold_rise_ps": base["rise"] - 3,
                                                   "threshold_fall_ps": base["fall"] - 3,
                                                   "half_shift_ps": 10.0})
    lane = model(figures, matched)
    assert lane.arbiters(0, 0, False) == (True, True)
    assert lane.arbiters(0, 0, True) == (False, False)
    for rise, fall in ((20.0, -20.0), (-20.0, 20.0)):
        figures = changed(nominal, "phase_detector", {"threshold_rise_ps": rise + base["rise"],
                                                       "threshold_fall_ps": fall + base["fall"],
                                                       "half_shift_ps": 10.0})
        assert model(figures, matched).arbiters(0, 0, False) == (rise < 0, fall < 0)


@pytest.mark.parametrize("b_skew", [60.0, -60.0])
def test_search_centres_the_pairs(nominal, matched, b_skew):
    lane = model(nominal, matched, b_skew_ps=b_skew)
    ac_code, b_code, failed = lane.search()
    assert not failed
    assert (ac_code > 0) == (b_skew > 0 or lane.skew(0, 0)["rise"] + lane.skew(0, 0)["fall"] > 0)
    assert min(ac_code, b_code) == 0
    skew = lane.skew(ac_code, b_code)
    assert abs(skew["rise"] + skew["fall"]) / 2 < 0.75 * line_step(nominal, 0) + 2


def test_search_beyond_the_line_raises_the_flag(nominal, matched):
    span = nominal["delay_line"]["rise_ps"][31] - nominal["delay_line"]["rise_ps"][0]
    assert model(nominal, matched, b_skew_ps=-(span + 60)).search() == (0, 31, True)
    assert model(nominal, matched, b_skew_ps=span + 60).search() == (31, 0, True)


# ------------------------------------------------------------------------------
# Receive stream
# ------------------------------------------------------------------------------

def prbs_states(count=60):
    states, _ = cphy.lane_stream(4, 2, count, 2)
    return states


def test_receive_gives_the_states_sent(nominal, matched):
    states = prbs_states()
    got = model(nominal, matched).receive(states, 0, 0, 3, 3)
    assert got[0] is None
    assert got[1:] == [cphy.COMPARATORS[state] for state in states[1:]]


def test_receive_across_calls_equals_one_call(nominal, matched):
    states = prbs_states()
    whole = model(nominal, matched).receive(states, 0, 0, 3, 3)
    lane = model(nominal, matched)
    parts = []
    for start in range(0, len(states), 4):
        parts += lane.receive(states[start:start + 4], 0, 0, 3, 3)
    assert parts == whole


def test_receive_repeated_state_has_no_sample(nominal, matched):
    got = model(nominal, matched).receive(["+x", "-x", "-x", "+y"], 0, 0, 3, 3)
    assert got == [None, cphy.COMPARATORS["-x"], None, cphy.COMPARATORS["+y"]]


def test_late_sampling_clock_gives_errors(nominal, matched):
    states = prbs_states()
    lane = model(changed(nominal, "cdr.delay_ps", 1000.0), matched)
    got = lane.receive(states, 0, 0, 3, 3)
    wrong = sum(bits != cphy.COMPARATORS[state] for bits, state in zip(got[1:], states[1:]))
    assert wrong > len(states) // 4


def test_idle_and_wake(nominal, matched):
    settle_states = int(np.ceil(nominal["settle_ns"] * 1000 / nominal["ui_ps"]))
    states = prbs_states(40)
    lane = model(nominal, matched)
    lane.receive(states[:12], 0, 0, 3, 3)
    assert lane.receive(states[12:20], 0, 0, 3, 3, tx_enabled=False, rx_enabled=False) == [None] * 8
    woken = lane.receive(states[20:], 0, 0, 3, 3)
    assert all(bits in (None, NOT_A_STATE) for bits in woken[:settle_states])
    assert NOT_A_STATE in woken[:settle_states]
    tail = slice(settle_states + 2, None)
    assert woken[tail] == [cphy.COMPARATORS[state] for state in states[20:][tail]]


def test_trained_long_channel_is_error_free():
    figures = params.load(NOMINAL)
    lane = LaneModel(figures, channel="b_long_2cm")
    ac_code, b_code, failed = lane.search()
    assert not failed and b_code == 0 and 8 <= ac_code <= 13
    states, _ = cphy.lane_stream(8, 4, 127, 8)
    got = lane.receive(states, ac_code, b_code, 3, 3)
    assert got[1:] == [cphy.COMPARATORS[state] for state in states[1:]]


def test_one_clock_a_symbol_and_a_short_mask(nominal):
    states, _ = cphy.lane_stream(8, 4, 127, 8)
    lane = LaneModel(nominal, channel="b_long_2cm", random_jitter_ps=10.0)
    got = lane.receive(states, 0, 0, 3, 3)
    assert lane.extra_clocks == 0 and None not in got[1:]

    # A mask shorter than the untrained spread lets a symbol's later edges clock again
    lane = LaneModel(changed(nominal, "cdr.mask_ps", 20.0), channel="b_long_2cm")
    lane.receive(states, 0, 0, 3, 3)
    assert lane.extra_clocks > 10


def test_long_stream_holds_its_levels(nominal, matched, monkeypatch):
    # A short horizon leaves the rising and falling responses far apart at
    # their ends, so that a drift of the settled levels shows within 2000
    # training slots rather than after tens of thousands
    monkeypatch.setattr(lane_module, "HORIZON_PS", 3000)
    lane = model(nominal, matched)
    training = cphy.training_states(4)
    for _ in range(500):
        lane.receive(training, 0, 0, 3, 3)

    states = prbs_states(127)
    got = []
    for start in range(0, len(states), 4):
        got += lane.receive(states[start:start + 4], 0, 0, 3, 3)
    previous = training[-1:] + states[:-1]
    assert lane.extra_clocks == 0
    assert got == [None if state == before else cphy.COMPARATORS[state] for before, state in zip(previous, states)]

    fresh = model(nominal, matched)
    fresh.receive(states[-1:], 0, 0, 3, 3)
    assert np.max(np.abs(lane.stream_nodes() - fresh.stream_nodes())) < 1e-6


def test_driver_code_change_settles_at_the_new_levels(nominal, matched):
    lane = model(nominal, matched)
    training = cphy.training_states(4)
    for zq_p in (3, 0, 7, 0):
        for _ in range(4):
            lane.receive(training, 0, 0, zq_p, 3)
    fresh = model(nominal, matched)
    fresh.receive(training[-1:], 0, 0, 0, 3)
    assert np.max(np.abs(lane.stream_nodes() - fresh.stream_nodes())) < 1e-6


def test_receive_bad_state_fails(nominal, matched):
    with pytest.raises(ModelError):
        model(nominal, matched).receive(["+x", "+w"], 0, 0, 3, 3)
    with pytest.raises(ModelError):
        model(nominal, matched).receive(["+x"], 32, 0, 3, 3)


# ------------------------------------------------------------------------------
# Eye
# ------------------------------------------------------------------------------

def test_eye_and_jitter_share_the_unit_interval(nominal, matched):
    eye = model(nominal, matched).eye(0, 0)
    assert eye["eye_width_ps"] + eye["jitter_pp_ps"] == pytest.approx(nominal["ui_ps"], abs=1)
    assert 300 < eye["eye_width_ps"] < nominal["ui_ps"]


def test_b_skew_closes_the_eye_and_training_opens_it(nominal, matched):
    lane = model(nominal, matched, b_skew_ps=80.0)
    open_eye = model(nominal, matched).eye(0, 0)["eye_width_ps"]
    skewed = lane.eye(0, 0)["eye_width_ps"]
    assert open_eye - skewed > 30
    steps = int(round(80.0 / line_step(nominal, 0)))
    assert lane.eye(steps, 0)["eye_width_ps"] == pytest.approx(open_eye, abs=15)
