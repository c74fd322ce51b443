# ==============================================================================
# test_link_registers.py   link register pages, broadcast and status watch
# ==============================================================================

import pytest

from test_rtl import simulate

SOURCES = ["rtl/link_registers.sv", "tb/link_registers_tb.sv"]
TRIOS = 4
LINK_PAGE = 4
STATUS = 1
COMMANDS = {0: "start", 1: "train", 3: "wake"}

# Inputs the bench holds on the link's status and figures
DESKEW_FAIL, FIFO_ERROR, ALIGNED, HOLDING, HOLD_TIMEOUT, LOCKED, WAITING = 0b1010, 0b0110, 1, 0, 1, 1, 0b1001
WORD_ERRORS, CODE_ERRORS, BRING_UP = 0x1234, 0xBEEF, 1234
ARRIVAL = (1, 0, 3, 255)


def status_of(trio, clock):
    return trio * 4096 + (clock * 7) % 4096


def link_register(register, clock, control, prbs):
    """Link page contents as the register table gives them."""
    table = {
        0x0: control & 0x0F30,
        0x1: WAITING << 12 | LOCKED << 11 | HOLD_TIMEOUT << 10 | HOLDING << 9 | ALIGNED << 8 | FIFO_ERROR << 4
             | DESKEW_FAIL,
        0x2: prbs,
        0x3: WORD_ERRORS,
        0x4: CODE_ERRORS,
        0x5: BRING_UP,
        0x6: ARRIVAL[1] << 8 | ARRIVAL[0],
        0x7: ARRIVAL[3] << 8 | ARRIVAL[2],
        0x8: sum((status_of(trio, clock - 2) & 7) << 3 * trio for trio in range(TRIOS)),
    }
    return table.get(register, 0)


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    lines = simulate(tmp_path_factory.mktemp("link_registers"), "link_registers", SOURCES)
    run = {"write": [], "trio_write": [], "read": [], "command": [], "clear": [], "watch": {}}
    for line in lines:
        kind, *fields = line.split()
        if kind == "reset":
            run["reset"] = [int(field) for field in fields]
        elif kind in ("write", "trio_write", "read", "clear"):
            run[kind].append(tuple(int(field) for field in fields))
        elif kind == "command":
            run["command"].append((int(fields[0]), fields[1]))
        elif kind == "watch":
            run["watch"][int(fields[0])] = [int(field) for field in fields[1:]]
    assert run["read"] and len(run["watch"]) == TRIOS, lines[-5:]
    return run


def test_outputs_after_reset(run):
    assert run["reset"] == [0] * 6


def test_trio_writes_reach_their_page_or_all_four(run):
    expected = []
    for clock, address, data in run["write"]:
        page, register = divmod(address, 16)
        if page < TRIOS:
            expected.append((clock, page, register, data))
        elif page == LINK_PAGE and register == 0:
            expected.extend((clock, trio, 0, data) for trio in range(TRIOS))
    assert sorted(run["trio_write"]) == sorted(expected)
    assert any(address == 0x40 for _, address, _ in run["write"])


def test_broadcast_commands_and_fifo_clear(run):
    expected = [(clock + 1, name) for clock, address, data in run["write"] if address == 0x40
                for bit, name in COMMANDS.items() if data >> bit & 1]
    assert run["command"] == expected
    assert [name for _, name in expected] == ["start", "train", "wake"]
    clears = [(clock + 1,) for clock, address, data in run["write"] if address == 0x42 and data & 2]
    assert run["clear"] == clears and len(clears) == 1


def test_every_read_is_the_register_one_clock_after_its_address(run):
    storage = {(trio, register): trio * 256 + register for trio in range(TRIOS) for register in range(16)}
    writes = sorted(run["trio_write"])
    control, prbs = 0, 0
    wrong = []
    for clock, address, value in run["read"]:
        for written in [write for write in writes if write[0] < clock]:
            storage[written[1], written[2]] = written[3]
        for write_clock, written_address, data in run["write"]:
            if write_clock < clock and written_address == 0x40:
                control = data
            if write_clock < clock and written_address == 0x42:
                prbs = data & 1
        page, register = divmod(address, 16)
        if page < TRIOS:
            expected = status_of(page, clock) if register == STATUS else storage[page, register]
        elif page == LINK_PAGE:
            expected = link_register(register, clock, control, prbs)
        else:
            expected = 0
        if value != expected:
            wrong.append((clock, hex(address), value, expected))
    assert wrong == []
    assert {address for _, address, _ in run["read"]} == set(range(128))


def test_status_watch_is_two_clocks_late_and_never_wrong(run):
    for trio, (right, wrong, stale, addressed) in run["watch"].items():
        assert wrong == 0 and right > 100
        # Every clock that addresses another register of the page, or
        # broadcasts, costs one watched read
        assert stale == addressed, trio
    assert run["watch"][2][2] > run["watch"][1][2]
