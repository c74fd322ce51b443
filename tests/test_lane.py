# ==============================================================================
# test_lane.py   stimulus and flight time of the lane script
# ==============================================================================

import numpy as np
import pytest

import lane
from model import cphy

UI = lane.UI


def pwl_value(line, at):
    numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    times, values = numbers[0::2], numbers[1::2]
    return np.interp(at, times, values)


def test_serializer_inputs_carry_the_states():
    states = cphy.training_states(4) + cphy.encode("-x", [0, 1, 2, 3, 4, 2, 0, 3])
    lines = dict(line.split(" ", 1) for line in lane.data_sources(states, 1.2) if line.startswith("V"))
    for index, state in enumerate(states):
        frame, slot = divmod(index, 4)
        capture = lane.FIRST_TX + frame * lane.FRAME - (UI if slot < 2 else -UI)
        for wire_index, wire in enumerate("abc"):
            bits = cphy.driver_bits(cphy.LEVELS[state][wire_index])
            for half in (1, 2):
                value = pwl_value(lines[f"Vd{wire}{half}_{slot}"], capture)
                assert value == pytest.approx(1.2 * bits[half - 1]), (index, wire, half)


def test_data_is_stable_around_both_capture_edges():
    states = cphy.encode("+x", cphy.prbs7_symbols(16))
    for line in lane.data_sources(states, 1.2):
        if not line.startswith("V"):
            continue
        numbers = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        changes = np.array(numbers[0::2][1:])
        phase = np.mod(changes - lane.FIRST_TX, lane.FRAME)

        # ck90 captures d2 and d3 at UI, ck270 captures d0 and d1 at 3 UI
        assert np.all(phase - UI > 0.9 * UI) and np.all(3 * UI - phase > 0.9 * UI)


def ca_wave(first_rise, pattern, extra=()):
    time = np.arange(0, lane.FIRST_TX + (pattern + 6) * UI, 2e-12)
    value = np.zeros_like(time)
    for slot in range(1, pattern, 2):
        start = lane.FIRST_TX + slot * UI + first_rise
        value[(time >= start) & (time < start + UI)] = 1.2
    for start in extra:
        value[(time >= start) & (time < start + 200e-12)] = 1.2
    return {"time": time, "v(ca)": value}


@pytest.mark.parametrize("flight", [1.7e-9, 2.2e-9, 3.1e-9])
def test_flight_time_of_the_pattern(flight):
    data = ca_wave(flight, 8)
    assert lane.Lane.flight_time(data["time"], data, 0.6, 8) == pytest.approx(flight, abs=3e-12)


def test_flight_time_ignores_power_up_edges():
    data = ca_wave(2.2e-9, 12, extra=[1.0e-9, 2.9e-9])
    assert lane.Lane.flight_time(data["time"], data, 0.6, 12) == pytest.approx(2.2e-9, abs=3e-12)


def test_flight_time_fails_without_the_pattern():
    time = np.arange(0, 20e-9, 2e-12)
    data = {"time": time, "v(ca)": np.zeros_like(time)}
    with pytest.raises(lane.LaneError):
        lane.Lane.flight_time(time, data, 0.6, 8)


def test_channel_of_three_lengths_is_generated(tmp_path):
    path, name = lane.channel_netlist("10,11,10", tmp_path)
    assert name == "flex_10_11_10"
    assert f".subckt {name} a_in b_in c_in a_out b_out c_out gnd" in path.read_text()


def test_channel_of_garbled_lengths_fails(tmp_path):
    with pytest.raises(lane.LaneError):
        lane.channel_netlist("10,x,10", tmp_path)


def test_named_channel_is_the_committed_netlist(tmp_path):
    path, name = lane.channel_netlist("b_long_2cm", tmp_path)
    assert name == "flex_b_long_2cm" and path.parent.name == "channel"


def test_metered_level_puts_each_block_supply_behind_a_source():
    level = """.subckt tx_lane d a vdd vss
+ more
Xser  d s vdd vss serializer       $ a serializer
Xws   s vss cparasitic c=5f
Xdrv  s a vdd vss driver
.ends tx_lane
"""
    text, meters = lane.metered_level(level)
    assert meters == [("vm_ser", "serializer"), ("vm_drv", "driver")]
    lines = text.splitlines()
    assert "Xser d s vdd_ser vss serializer" in lines and "Xdrv s a vdd_drv vss driver" in lines
    assert lines.index("vm_ser vdd vdd_ser 0") < lines.index(".ends tx_lane")
    assert "Xws   s vss cparasitic c=5f" in lines and ".subckt tx_lane d a vdd vss" in lines


def test_metered_levels_are_written_before_any_run(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(lane.spice, "cells_netlist", lambda: "* cells\n")
    run = lane.Lane("tt", "b_long_2cm", tmp_path / "run")
    assert ("tx", "driver") in run.meters.values() and ("rx", "cdr") in run.meters.values()
    assert ".subckt tx_lane" in (tmp_path / "run" / "tx_lane_metered.sp").read_text()
    assert ".subckt rx_lane" in (tmp_path / "run" / "rx_lane_metered.sp").read_text()

    # A run's deck only names them, so a run started beside another never
    # rewrites a file that the other's ngspice may be reading
    written = (tmp_path / "run" / "tx_lane_metered.sp").stat().st_mtime_ns
    monkeypatch.setattr(lane.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 1})())
    with pytest.raises(lane.LaneError):
        run.simulate("read", cphy.training_states(4), (0, 0), False, ["v(bc)"])
    assert (tmp_path / "run" / "tx_lane_metered.sp").stat().st_mtime_ns == written


def test_relative_run_folder_is_made_absolute(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(lane.spice, "cells_netlist", lambda: "* cells\n")
    run = lane.Lane("tt", "10,11,10", "build/x")
    assert run.folder == tmp_path / "build" / "x"
    assert run.channel_path.is_absolute() and run.channel_path.exists()


def subckt_ports(text, name):
    """Port names of a subcircuit, continuation lines joined."""
    joined = text.replace("\n+", " ")
    line = next(line for line in joined.splitlines() if line.lower().startswith(f".subckt {name}"))
    return line.split()[2:]


def test_receiver_instance_matches_rx_lane_and_carries_the_trims():
    trims = {"zq_p": 5, "zq_n": 2, "trim_ab": 0b10011, "trim_bc": 0b00101, "trim_ca": 0}
    text = lane.deck("* header", "* netlist", "/tmp/flex.sp", "b_long_2cm", ["+x"] * 4, (3, 0), False, 10e-9,
                     1.2, "out.txt", ["v(ab)"], trims)
    instance = next(line for line in text.splitlines() if line.startswith("Xrx "))
    ports = subckt_ports((lane.ROOT / "circuits" / "rx_lane.sp").read_text(), "rx_lane")
    assert len(instance.split()) - 2 == len(ports)
    for bit, value in enumerate((1, 1, 0, 0, 1)):
        assert f"Rtrim_ab{bit} trim_ab{bit} {'hi' if value else '0'} 1k" in text
    for bit, value in enumerate((1, 0, 1, 0, 0)):
        assert f"Rtrim_bc{bit} trim_bc{bit} {'hi' if value else '0'} 1k" in text
    assert all(f"Rtrim_ca{bit} trim_ca{bit} 0 1k" in text for bit in range(5))
    assert "Rzq_p2 zq_p2 hi 1k" in text and "Rzq_n1 zq_n1 hi 1k" in text
