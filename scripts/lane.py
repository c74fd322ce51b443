#!/usr/bin/env python3
# ==============================================================================
# lane.py   whole transistor lane: training search, PRBS and checks
# ==============================================================================

import argparse
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ModelError, cphy, measure, spice      # noqa: E402
NAMED_CHANNELS = {"matched", "b_long", "ac_long", "b_long_2cm"}

# ------------------------------------------------------------------------------
# Timing of the bench
# ------------------------------------------------------------------------------

UI        = 800e-12
FRAME     = 4 * UI
EDGE      = 50e-12           # bench clock and data edges
FIRST_TX  = 3.0e-9           # slot 0 of word 0 opens on this ck0 edge
DATA_LEAD = 2 * UI           # a word is presented 2 UI before its slot 0
RESET_END = 2.0e-9           # receiver divider reset released
SETTLE    = 3.6e-9           # simulated after the last slot, more than the flight time
NOMINAL_TRIM = {"zq_p": 3, "zq_n": 3, "trim_ab": 0, "trim_bc": 0, "trim_ca": 0}
TRIM_BITS    = {"zq_p": 3, "zq_n": 3, "trim_ab": 5, "trim_bc": 5, "trim_ca": 5}
WIRE_NAMES = "abc"

# Stream lengths in symbols
TRAINING  = 8
PREAMBLE  = 4
PRBS      = 127
TAIL      = 8
READ_TRAINING = 8
READ_POINTS   = 8
STEADY_FROM   = 4            # first transition of the steady pairs after the held state


class LaneError(Exception):
    """A lane run that could not be made or read."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def channel_netlist(channel, folder):
    """Path and subcircuit name of the channel, generating any other lengths."""
    if channel in NAMED_CHANNELS:
        path = ROOT / "channel" / f"flex_{channel}.sp"
        if not path.exists():
            raise LaneError(f"{path} is missing; run channel/flex.py --all")
        return path, f"flex_{channel}"
    path = folder / "flex_lengths.sp"
    result = subprocess.run([sys.executable, str(ROOT / "channel" / "flex.py"), channel, "-o", str(path)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LaneError(f"channel lengths {channel}: {result.stderr.strip()}")
    # The channel's own subcircuit is the one whose ports are the six wire ends
    name = next((words[1] for words in map(str.split, path.read_text().splitlines())
                 if words[:1] == [".subckt"] and words[2:] == ["a_in", "b_in", "c_in",
                                                               "a_out", "b_out", "c_out", "gnd"]), None)
    if name is None:
        raise LaneError(f"{path} holds no channel subcircuit")
    return path, name


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value:.4g}" for time, value in points) + ")"


def data_sources(states, vdd):
    """PWL lines for the 24 serializer inputs that carry the wire states."""
    frames = (len(states) + 3) // 4
    padded = list(states) + [states[-1]] * (4 * frames - len(states))
    lines = []
    for wire_index, wire in enumerate(WIRE_NAMES):
        for half in (1, 2):
            for slot in range(4):
                # The first state is held before the stream, so the first
                # edge at the receiver marks the flight time
                last = cphy.driver_bits(cphy.LEVELS[padded[0]][wire_index])[half - 1] * vdd
                points = [(0.0, last)]
                for frame in range(frames):
                    level = cphy.LEVELS[padded[4 * frame + slot]][wire_index]
                    value = cphy.driver_bits(level)[half - 1] * vdd
                    change = FIRST_TX + frame * FRAME - DATA_LEAD
                    if value != last:
                        points += [(change, last), (change + EDGE, value)]
                    last = value
                node = f"d{wire}{half}_{slot}"
                lines.append(f"V{node} s_{node} 0 {pwl(points)}")
                lines.append(f"R{node} s_{node} {node} 200")
    return lines


# Each block's supply current is read through a 0 V source in series with its
# vdd pin, inside a copy of the lane level written to the run folder
LEVELS = {"tx": ("tx_lane", "Xtx"), "rx": ("rx_lane", "Xrx")}
METER_BLOCKS = ("serializer", "delay_line", "driver", "pad", "comparator", "cdr", "deserializer", "phase_detector")


def metered_level(text):
    """A lane level with its blocks' vdd pins behind 0 V sources, and the (source, block) pairs."""
    lines, meters = [], []
    for line in text.splitlines():
        words = re.split(r"\s[$;]", line, maxsplit=1)[0].split()
        if words and words[0][:1] in "xX" and words[-1] in METER_BLOCKS and "vdd" in words:
            instance = words[0][1:].lower()
            words = [f"vdd_{instance}" if word == "vdd" else word for word in words]
            lines.append(" ".join(words))
            meters.append((f"vm_{instance}", words[-1]))
            continue
        if re.match(r"^\s*\.ends\b", line, re.I):
            lines += [f"{name} vdd vdd_{name[3:]} 0" for name, _ in meters]
        lines.append(line)
    return "\n".join(lines) + "\n", meters


def meter_probes(folder):
    """Writes the metered levels into folder; returns {probe: (side, block)}."""
    probes = {}
    for side, (level, instance) in LEVELS.items():
        text, meters = metered_level((ROOT / "circuits" / f"{level}.sp").read_text())
        (Path(folder) / f"{level}_metered.sp").write_text(text)
        probes |= {f"i(v.{instance.lower()}.{name})": (side, block) for name, block in meters}
    return probes


def deck(header, netlist, channel_path, channel_name, states, codes, half, stop, vdd, output, probes,
         trim=None):
    ac_code, b_code = codes
    trim = trim or NOMINAL_TRIM
    lines = ["* aloft-trio lane", header.rstrip(), netlist.rstrip(),
             "* Lane levels with a 0 V source in each block's supply",
             ".include tx_lane_metered.sp",
             ".include rx_lane_metered.sp",
             f".include {channel_path}", ""]

    # Supplies of the IP, apart from the bench's sources
    lines += ["Vtx vdd_tx 0 {vdd}", "Vrx vdd_rx 0 {vdd}", "Vbench hi 0 {vdd}", ""]

    # Clock phases, 312.5 MHz, real edges through 100 ohm. Phases that are
    # high at time 0 start high, so the serializer's flops capture the held
    # first state from the first frame on.
    for index, phase in enumerate(("ck0", "ck90", "ck180", "ck270")):
        rise = (FIRST_TX + index * UI) % FRAME
        fall = (rise + FRAME / 2) % FRAME
        first, low, high = (rise, 0, vdd) if rise < fall else (fall, vdd, 0)
        lines.append(f"V{phase} s_{phase} 0 pulse({low} {high} {first - EDGE / 2:.5e} {EDGE:.3e} {EDGE:.3e} "
                     f"{FRAME / 2 - EDGE:.5e} {FRAME:.5e})")
        lines.append(f"R{phase} s_{phase} {phase} 100")
    lines.append("")
    lines += data_sources(states, vdd)
    lines.append("")

    # Static controls through 1 kohm into 20 fF, a register output and its
    # route. With the route left out, en_rx was a node of gate capacitance
    # alone, and ngspice stopped at ff with its step too small there.
    statics = {}
    for bit in range(5):
        statics[f"ac_code{bit}"] = (ac_code >> bit) & 1
        statics[f"b_code{bit}"] = (b_code >> bit) & 1
    for name, code in trim.items():
        for bit in range(TRIM_BITS[name]):
            statics[f"{name}{bit}"] = (code >> bit) & 1
    statics.update({"en_tx": 1, "en_rx": 1, "half": int(half)})
    for node, value in statics.items():
        lines.append(f"R{node} {node} {'hi' if value else '0'} 1k")
        lines.append(f"C{node} {node} 0 20f")
    lines.append(f"Vrst s_rst 0 pwl(0 {vdd} {RESET_END:.4e} {vdd} {RESET_END + EDGE:.4e} 0)")
    lines.append("Rrst s_rst rst 1k")
    lines.append("Crst rst 0 20f")
    lines.append("")

    # Lane
    tx_ports = []
    for wire in WIRE_NAMES:
        for half_name in (1, 2):
            tx_ports += [f"d{wire}{half_name}_{slot}" for slot in range(4)]
    tx_ports += ["ck0", "ck90", "ck180", "ck270"]
    tx_ports += [f"ac_code{bit}" for bit in range(5)] + [f"b_code{bit}" for bit in range(5)]
    tx_ports += ["en_tx"] + [f"zq_p{bit}" for bit in range(3)] + [f"zq_n{bit}" for bit in range(3)]
    tx_ports += ["a_tx", "b_tx", "c_tx", "vdd_tx", "0"]
    lines.append("Xtx " + " ".join(tx_ports) + " tx_lane")
    lines.append(f"Xchan a_tx b_tx c_tx a_rx b_rx c_rx 0 {channel_name}")
    rx_ports = ["a_rx", "b_rx", "c_rx", "en_rx", "rst", "half"]
    rx_ports += [f"trim_{pair}{bit}" for pair in ("ab", "bc", "ca") for bit in range(5)]
    rx_ports += ["ab", "bc", "ca", "rclk",
                "late_rise", "late_fall"] + [f"q{bit}" for bit in range(12)] + ["clk312", "vdd_rx", "0"]
    lines.append("Xrx " + " ".join(rx_ports) + " rx_lane")
    lines.append("")

    # Run
    # The operating point of the whole lane does not converge, so the run
    # starts from power-up with every node at 0 V. A 15 ps step limit with a
    # looser truncation test moves comparator edges by about 1 ps against a
    # 5 ps limit and runs 2.3 times faster.
    lines += [f".tran 2p {stop:.5e} 0 15p uic",
              ".option trtol=25",
              ".save " + " ".join(probes),
              ".control",
              "run",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=7",
              f"wrdata {output} " + " ".join(probes),
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Lane:
    def __init__(self, corner, channel, folder, temp=None, vdd=None):
        # ngspice runs inside the folder, so the paths that its decks name are absolute
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spice.spiceinit())
        # Written once here, because the read at codes 0 and the PRBS run
        # start their decks side by side and both include these levels
        self.meters = meter_probes(self.folder)
        self.corner, self.channel = corner, channel
        if os.environ.get("SIGNOFF_HEADER"):
            if temp is not None or vdd is not None:
                raise LaneError("a crossing is set by signoff's own corner, not by --temp or --vdd")
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = spice.simulation_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                              os.environ.get("SIGNOFF_WIRE_CAP"))
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.environment = dict(os.environ)
        else:
            self.header, self.vdd = spice.corner_header(corner, temp, vdd)
            self.raw_netlist = spice.cells_netlist()
            self.netlist = spice.simulation_netlist(self.raw_netlist, spice.corner_wire_cap(corner))
            self.environment = self.signoff_environment(temp)
        self.channel_path, self.channel_name = channel_netlist(channel, self.folder)
        self.trim = dict(NOMINAL_TRIM)
        self.runs = 0
        self.reads = {}
        self.trace = []

    def signoff_environment(self, temp):
        """The environment that signoff gives a command bench, for the model's block runs."""
        header, netlist = self.folder / "corner_header.sp", self.folder / "cells.sp"
        header.write_text(self.header)
        # Unscaled, because the block runs scale the wires themselves
        netlist.write_text(self.raw_netlist)
        limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
        entry = {entry["name"]: entry for entry in limits["corner"]}[self.corner]
        environment = dict(os.environ)
        environment.update({
            "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_CORNER": self.corner, "SIGNOFF_PROCESS": entry["process"],
            "SIGNOFF_VDD": str(self.vdd), "SIGNOFF_TEMP": str(entry["temp"] if temp is None else temp),
            "SIGNOFF_SEED": "1",
        })
        for key, value in entry.get("params", {}).items():
            environment[f"SIGNOFF_{key.upper()}"] = str(value)
        return environment

    # Codes from the logic on the model -------------------------------------------

    def logic_codes(self, parameters=None):
        """Block figures at this corner, then the logic trained on the model of this channel.

        parameters names an earlier run's params file, in place of measuring the blocks.
        """
        if parameters is None:
            parameters = self.folder / "params.json"
            blocks_folder = self.folder / "blocks"
            blocks_folder.mkdir(exist_ok=True)
            environment = dict(self.environment, SIGNOFF_DIR=str(blocks_folder))

            # Four at a time, because the transistor lane waits for the measurement
            self.command([sys.executable, "-m", "model.blocks", "--corner", self.corner, "--out",
                          str(parameters), "--jobs", "4"], "blocks", environment)
        else:
            parameters = Path(parameters).resolve()
            print(f"# block figures from {parameters}, not measured in this run", file=sys.stderr)
        report = self.folder / "logic.json"
        output = self.command([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--params", str(parameters),
                               "--channel", self.channel, "--report", str(report),
                               "--responses", str(parameters.with_name(parameters.stem + "_channels.npz")),
                               "--build", str(self.folder / "logic")],
                              "logic", self.environment)
        figures = spice.printed_figures(output, ["ac_code", "b_code", "zq_p", "zq_n", "skew_fail",
                                                 "cal_fail", "train_clocks", "trim_ab", "trim_bc", "trim_ca",
                                                 "trim_fail"])
        codes = (int(figures["ac_code"]), int(figures["b_code"]))
        self.trim = {name: int(figures[name]) for name in NOMINAL_TRIM}
        return codes, figures, parameters

    def command(self, arguments, name, environment):
        log = self.folder / f"{name}.log"
        result = subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise LaneError(f"{name} failed (exit {result.returncode}), see {log}")
        return result.stdout

    def simulate(self, name, states, codes, half, probes):
        stop = FIRST_TX + len(states) * UI + SETTLE
        output = self.folder / f"{name}.txt"
        path = self.folder / f"{name}.sp"
        if output.exists():
            output.unlink()
        path.write_text(deck(self.header, self.netlist, self.channel_path, self.channel_name,
                             states, codes, half, stop, self.vdd, output.name, probes, self.trim))
        log = self.folder / f"{name}.log"
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder,
                                stdout=open(log, "w"), stderr=subprocess.STDOUT)
        self.runs += 1
        text = log.read_text(errors="replace")
        if result.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
            raise LaneError(f"ngspice failed in {log}")
        return measure.read_table(output, [probe for probe in probes])

    # Training reads ------------------------------------------------------------

    def read(self, codes, half=False):
        """Late votes of the rising and falling arbiters, and the skew, on the training pattern."""
        key = (codes, half)
        if key in self.reads:
            return self.reads[key]
        states = cphy.training_states(READ_TRAINING)
        probes = ["v(bc)", "v(ca)", "v(late_rise)", "v(late_fall)"]
        name = f"read_{codes[0]:02d}_{codes[1]:02d}{'_half' if half else ''}"
        data = self.simulate(name, states, codes, half, probes)
        level = self.vdd / 2

        # Reads spread over the last four unit intervals of the pattern at the receiver
        last = FIRST_TX + READ_TRAINING * UI + self.flight_time(data["time"], data, level, READ_TRAINING)
        if last > data["time"][-1]:
            raise LaneError(f"{name}: the last edge arrives after the end of the run")
        points = last - 4 * UI + (np.arange(READ_POINTS) + 0.5) * UI / 2
        votes = {arbiter: sum(int(measure.sample(data["time"], data[f"v(late_{arbiter})"], point) > level)
                              for point in points)
                 for arbiter in ("rise", "fall")}
        skew = measure.skew(data["time"], data["v(bc)"], data["v(ca)"], level, FIRST_TX + 3 * UI, UI / 2)
        print(f"# read ac_code={codes[0]} b_code={codes[1]} half={int(half)}: "
              f"late votes rise {votes['rise']}/{READ_POINTS} fall {votes['fall']}/{READ_POINTS}, "
              f"skew rise {skew['rise'] * 1e12:.1f} ps fall {skew['fall'] * 1e12:.1f} ps", file=sys.stderr)
        self.reads[key] = (votes, skew)
        self.trace.append({"ac_code": codes[0], "b_code": codes[1], "half": int(half),
                           "late_rise": votes["rise"], "late_fall": votes["fall"], "of": READ_POINTS,
                           "skew_rise_ps": skew["rise"] * 1e12, "skew_fall_ps": skew["fall"] * 1e12})
        return votes, skew

    def late(self, codes, arbiter, half=False):
        return self.read(codes, half)[0][arbiter] > READ_POINTS // 2

    def search(self):
        """Delay codes found on the lane itself.

        A sign read with both lines at code 0 picks the early wire's line. Each
        arbiter's change is then found by a binary search and a rounding read
        with half a step added to CA, and the line is set to the midpoint of
        the two, so that a rise-to-fall split (comparator offset) is centred
        rather than pushed to one edge.
        """
        votes, before = self.read((0, 0))
        b_late = votes["rise"] + votes["fall"] > READ_POINTS
        line = "ac" if b_late else "b"

        def codes(code):
            return (code, 0) if line == "ac" else (0, code)

        balance = {}
        for arbiter in ("rise", "fall"):
            code = 0
            for bit in (16, 8, 4, 2, 1):
                if self.late(codes(code | bit), arbiter) == b_late:
                    code |= bit
            if code == 31:
                return codes(31), before, True

            # Between code and code + 1; the B-late side is read with half a step on CA
            late_side = code if line == "ac" else code + 1
            nearer_late_side = not self.late(codes(late_side), arbiter, half=True)
            if line == "ac":
                balance[arbiter] = code + (0.25 if nearer_late_side else 0.75)
            else:
                balance[arbiter] = code + (0.75 if nearer_late_side else 0.25)
        middle = (balance["rise"] + balance["fall"]) / 2
        print(f"# balance rise {balance['rise']} fall {balance['fall']} on the {line} line", file=sys.stderr)
        return codes(int(np.floor(middle + 0.5))), before, False

    # PRBS run ------------------------------------------------------------------

    def prbs(self, codes, training_only=False):
        if training_only:
            states, first = cphy.training_states(TRAINING), TRAINING
        else:
            states, first = cphy.lane_stream(TRAINING, PREAMBLE, PRBS, TAIL)
        probes = ["v(ab)", "v(bc)", "v(ca)", "v(clk312)"] + [f"v(q{bit})" for bit in range(12)]
        probes += ["i(vtx)", "i(vrx)"]
        meters = {} if training_only else self.meters
        probes += list(meters)
        data = self.simulate("training" if training_only else "prbs", states, codes, False, probes)
        time, level = data["time"], self.vdd / 2
        figures = {}

        # Skew on the +x/-x part of the stream: the training pattern and the
        # preamble flips, which continue it
        pattern = TRAINING if training_only else TRAINING + PREAMBLE
        flight = self.flight_time(time, data, level, pattern)
        keep = time < FIRST_TX + (pattern - 0.5) * UI + flight
        skew = measure.skew(time[keep], data["v(bc)"][keep], data["v(ca)"][keep], level,
                            FIRST_TX + 3 * UI, UI / 2)
        figures["skew_rise_ps"] = skew["rise"] * 1e12
        figures["skew_fall_ps"] = skew["fall"] * 1e12
        figures["skew_ps"] = skew["worst"] * 1e12

        # The same pairs without the first ones after the held state, whose
        # edges still carry the hold; the split bench reads only such pairs
        steady = measure.skew(time[keep], data["v(bc)"][keep], data["v(ca)"][keep], level,
                              FIRST_TX + flight + (STEADY_FROM - 0.5) * UI, UI / 2)
        figures["skew_steady_rise_ps"] = steady["rise"] * 1e12
        figures["skew_steady_fall_ps"] = steady["fall"] * 1e12
        figures["split_steady_ps"] = (steady["rise"] - steady["fall"]) * 1e12
        if training_only:
            return figures

        # Symbols from the deserializer words
        samples = measure.words(time, data["v(clk312)"], [data[f"v(q{bit})"] for bit in range(12)],
                                level, RESET_END + FRAME)
        received = [cphy.STATE_OF_COMPARATORS.get(bits) for bits in samples]
        decoded = []
        for before, after in zip(received, received[1:]):
            try:
                decoded.append(cphy.symbol_between(before, after) if before and after else None)
            except ValueError:
                decoded.append(None)
        start = cphy.find_sync(decoded)
        expected = cphy.prbs7_symbols(PRBS)
        if start is None:
            figures["symbols"], figures["symbol_errors"] = 0, PRBS
            print("# sync word not found in the received symbols", file=sys.stderr)
        else:
            got = decoded[start:start + PRBS]
            figures["symbols"] = len(got)
            figures["symbol_errors"] = sum(a != b for a, b in zip(got, expected)) + PRBS - len(got)

        # Eye and energy over the PRBS symbols
        prbs_tx = FIRST_TX + first * UI
        window = (prbs_tx + flight, prbs_tx + flight + PRBS * UI)
        edges = np.concatenate([measure.all_crossings(time, data[vector], level)
                                for vector in ("v(ab)", "v(bc)", "v(ca)")])
        edges = edges[(edges >= window[0]) & (edges < window[1])]
        figures["eye_width_ps"] = measure.eye_width(edges, UI) * 1e12
        joules = sum(measure.energy(time, data[supply], self.vdd, prbs_tx, prbs_tx + PRBS * UI)
                     for supply in ("i(vtx)", "i(vrx)"))
        figures["energy_pj"] = joules / PRBS * 1e12

        # Energy of each kind of block, both sides; what the blocks do not
        # account for is the supply less its meters, and should be nil. A
        # meter's current is positive into the block, a supply's negative.
        blocks = {}
        for probe, (side, block) in meters.items():
            name = f"{side}_{block}" if block == "pad" else block
            blocks[name] = blocks.get(name, 0.0) + measure.energy(time, -data[probe], self.vdd, prbs_tx,
                                                                  prbs_tx + PRBS * UI)
        for name, value in blocks.items():
            figures[f"energy_{name}_pj"] = value / PRBS * 1e12
        figures["energy_unmetered_pj"] = (joules - sum(blocks.values())) / PRBS * 1e12
        return figures

    @staticmethod
    def flight_time(time, data, level, pattern):
        """Serializer slot to comparator edge, from the CA rises of the +x/-x pattern.

        CA rises on every -x state, at the odd slots of the pattern. The flight
        time is the offset that lines up the most of those slots with CA rises
        at the receiver, so that edges left over from power-up are not taken.
        """
        received = measure.crossings(time, data["v(ca)"], level, 1)
        sent = FIRST_TX + UI * np.arange(1, pattern, 2)

        def near(at):
            return bool(np.any(np.abs(received - at) < UI / 4))

        # The slot before the first CA rise holds +x, so a true offset has no
        # CA rise there; this picks out the first period of the pattern
        candidates = []
        for edge in received:
            offset = edge - sent[0]
            if offset > 0 and not near(sent[0] - 2 * UI + offset):
                candidates.append((sum(near(slot + offset) for slot in sent), -offset))
        if not candidates:
            raise LaneError("CA does not follow the training pattern at the receiver")
        count, offset = max(candidates)
        if count < len(sent) - 1:
            raise LaneError("CA does not follow the training pattern at the receiver")
        return float(-offset)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def model_channel(channel):
    """The model's name for a channel: a named case or three lengths in cm."""
    if channel in NAMED_CHANNELS:
        return channel
    return tuple(float(length) for length in channel.split(","))


def model_eye(parameters, channel, codes):
    from model import lane as model_lane, params as model_params
    model = model_lane.LaneModel(model_params.load(parameters), channel=model_channel(channel))
    return model.eye(*codes)["eye_width_ps"]


def model_skew(parameters, channel, codes, trim):
    """The model's rising and falling pair skews at the lane's codes and comparator trims."""
    from model import lane as model_lane, params as model_params
    params = model_params.load(parameters)
    model = model_lane.LaneModel(params, channel=model_channel(channel),
                                 comparator_offset_mv=params["comparator"]["offset_mv"])
    model.set_trims(tuple(trim[f"trim_{pair}"] for pair in ("ab", "bc", "ca")))
    skew = model.skew(*codes)
    return skew["rise"], skew["fall"]


def main():
    parser = argparse.ArgumentParser(description="Run the aloft-trio lane on transistors.")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--temp", type=float, help="temperature of a crossing, C")
    parser.add_argument("--vdd", type=float, help="supply of a crossing, V")
    parser.add_argument("--chan", default="b_long_2cm", help="named case or three lengths in cm")
    parser.add_argument("--codes", help="ac_code,b_code at the nominal trim, with no training")
    parser.add_argument("--search", action="store_true",
                        help="search the codes on the transistor lane instead of the logic on the model")
    parser.add_argument("--training-only", action="store_true", help="no PRBS, skew only")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--params", help="an earlier run's params file, in place of measuring the blocks")
    args = parser.parse_args()

    name = f"{args.corner}_{args.chan}"
    if args.temp is not None or args.vdd is not None:
        name += f"_{args.temp:g}C_{args.vdd:g}V" if args.temp is not None and args.vdd is not None else "_crossing"
    folder = args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / name
    logic, parameters, before = {}, None, None
    try:
        lane = Lane(args.corner, args.chan, folder, args.temp, args.vdd)
        if args.codes:
            codes = tuple(int(value) for value in args.codes.split(","))
            if len(codes) != 2 or not all(0 <= code <= 31 for code in codes):
                raise LaneError("--codes takes two codes 0 to 31")
            skew_fail = False
        elif args.search:
            codes, before, skew_fail = lane.search()
        else:
            codes, logic, parameters = lane.logic_codes(args.params)
            skew_fail = bool(logic["skew_fail"])
        if before is None and not args.codes:
            # The read at codes 0 and the run at the codes found are two
            # ngspice runs that need only the trims, so they run side by side
            with ThreadPoolExecutor(max_workers=1) as pool:
                first = pool.submit(lane.read, (0, 0))
                figures = lane.prbs(codes, args.training_only)
                before = first.result()[1]
        else:
            figures = lane.prbs(codes, args.training_only)
        figures["pair_split_ps"] = abs(figures["skew_rise_ps"] - figures["skew_fall_ps"])
        if parameters is not None:
            rise, fall = model_skew(parameters, args.chan, codes, lane.trim)
            figures["model_skew_rise_ps"], figures["model_skew_fall_ps"] = rise, fall
            figures["model_skew_error_ps"] = max(abs(rise - figures["skew_rise_ps"]),
                                                 abs(fall - figures["skew_fall_ps"]))
        if parameters is not None and not args.training_only:
            figures["model_eye_width_ps"] = model_eye(parameters, args.chan, codes)
            figures["eye_width_error_pct"] = (100 * abs(figures["model_eye_width_ps"] - figures["eye_width_ps"])
                                              / figures["eye_width_ps"])
    except (LaneError, ModelError, spice.SpiceError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    (Path(folder) / "search.json").write_text(json.dumps(
        {"channel": args.chan, "corner": args.corner, "temp": args.temp, "vdd": args.vdd,
         "reads": lane.trace, "codes": list(codes), "trim": lane.trim, "logic": logic,
         "figures": figures}, indent=1))
    print(f"# channel {args.chan}, corner {args.corner}, {lane.runs} ngspice runs, "
          f"codes from {'the logic on the model' if logic else 'the transistor search' if args.search else '--codes'}")
    if before is not None:
        print(f"skew_before_ps = {measure.decimal(before['worst'] * 1e12)}")
        print(f"skew_before_rise_ps = {measure.decimal(before['rise'] * 1e12)}")
        print(f"skew_before_fall_ps = {measure.decimal(before['fall'] * 1e12)}")
    print(f"ac_code = {codes[0]}")
    print(f"b_code = {codes[1]}")
    print(f"zq_p = {lane.trim['zq_p']}")
    print(f"zq_n = {lane.trim['zq_n']}")
    for pair in ("ab", "bc", "ca"):
        print(f"trim_{pair} = {lane.trim[f'trim_{pair}']}")
    print(f"skew_fail = {int(skew_fail)}")
    for key in ("cal_fail", "train_clocks", "trim_fail"):
        if key in logic:
            print(f"{key} = {int(logic[key])}")
    for key, value in figures.items():
        print(f"{key} = {measure.decimal(float(value))}")
    return 0


if __name__ == "__main__":
    status = main()
    print(spice.cpu_line())
    sys.exit(status)
