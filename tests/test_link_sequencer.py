# ==============================================================================
# test_link_sequencer.py   link sync hold and bring-up time
# ==============================================================================

import pytest

from test_rtl import simulate

SOURCES = ["rtl/trio_pkg.sv", "rtl/link_sequencer.sv", "tb/link_sequencer_tb.sv"]
HOLD_LIMIT = 8191
READ_LAG = 2                         # word clocks from a trio's state to the link's read of it
CASES = ("apart", "together", "timeout", "after_timeout", "blind")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("link_sequencer"), "link_sequencer", SOURCES)
    cases, case, previous = {}, None, None
    for line in lines:
        kind, *fields = line.split()
        if kind == "reset":
            cases["reset"] = [int(field) for field in fields]
        elif kind == "case":
            previous = case
            case = cases.setdefault(fields[0], {"release": [], "sent": {}, "open": [], "data": {}})
        elif kind == "command":
            case["command"] = fields[0]
            case["reach"] = [int(field) for field in fields[1:]]
        elif kind == "release":
            case["release"].append((int(fields[0]), int(fields[1])))
        elif kind == "sent":
            case["sent"][int(fields[0])] = int(fields[1])
        elif kind == "open":
            # Counted from the last command printed
            (case if "command" in case else previous)["open"].append(int(fields[0]))
        elif kind == "state":
            case["state"] = dict(zip(("sync_hold", "holding", "hold_timeout", "bring_up"),
                                     (int(field) for field in fields)))
        elif kind == "data":
            case["data"][int(fields[0])] = int(fields[1])
        elif kind == "blind":
            case["blind"] = int(fields[0])
    assert set(CASES) <= set(cases), lines[-5:]
    return cases


def test_outputs_after_reset(cases):
    sync_hold, release, holding, hold_timeout, bring_up = cases["reset"]
    assert (sync_hold, release, holding, hold_timeout, bring_up) == (1, 0, 0, 0, 0)


@pytest.mark.parametrize("name", ["apart", "together", "after_timeout", "blind"])
def test_four_sync_words_leave_in_one_word_clock(cases, name):
    case = cases[name]
    last = max(case["reach"])
    # The last trio waits from the clock after its sync point, and the hold
    # falls for one clock in the clock after that
    assert case["release"] == [(last + 2, 0)]
    assert [clock for clock in case["open"] if clock > 0] == [last + 2]
    assert case["sent"] == {trio: last + 3 for trio in range(4)}
    assert case["state"]["sync_hold"] == 1 and case["state"]["hold_timeout"] == 0


def test_trainings_26_clocks_apart_are_held(cases):
    reach = cases["apart"]["reach"]
    assert max(reach) - min(reach) == 26
    assert cases["apart"]["command"] == "train" and cases["together"]["command"] == "wake"


def test_time_out_lets_the_waiting_trios_go_and_leaves_the_hold_open(cases):
    case = cases["timeout"]
    first, late = min(case["reach"]), max(case["reach"])
    release = first + 1 + HOLD_LIMIT + 1
    assert case["release"] == [(release, 1)]
    late_trio = case["reach"].index(late)
    assert case["sent"] == {trio: (late + 1 if trio == late_trio else release + 1) for trio in range(4)}
    assert case["open"] == list(range(release, release + len(case["open"])))
    assert case["open"][-1] > late
    assert (case["state"]["sync_hold"], case["state"]["hold_timeout"]) == (0, 1)
    # Open up to the next command, closed in the clock after it
    assert [clock for clock in cases["after_timeout"]["open"] if clock <= 0][-1] == 0
    assert cases["after_timeout"]["state"]["hold_timeout"] == 0


@pytest.mark.parametrize("name", ["apart", "together", "timeout", "after_timeout"])
def test_bring_up_counts_to_all_four_in_data(cases, name):
    case = cases[name]
    assert case["state"]["bring_up"] == max(case["data"].values()) + READ_LAG
    assert case["state"]["holding"] == 0


def test_bring_up_waits_for_a_read_of_every_trio(cases):
    case = cases["blind"]
    assert case["blind"] > max(case["data"].values()) + READ_LAG
    assert case["state"]["bring_up"] == case["blind"] + 1
