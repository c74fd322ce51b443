#!/usr/bin/env python3
# ==============================================================================
# channel.py   trio responses from the flex netlists
# ==============================================================================

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

from model import ModelError, spice

ROOT    = Path(__file__).resolve().parent.parent
NOMINAL = ROOT / "tests" / "cases" / "model_channels.npz"
NAMED   = ("matched", "b_long", "ac_long", "b_long_2cm")

# ------------------------------------------------------------------------------
# Frequency grid
# ------------------------------------------------------------------------------
# A 16 ns period holds the step's tail. 16 GHz carries every edge that reaches
# the receive nodes through the flex, and the top 40 % of the band is tapered
# so that the inverse FFT does not ring.
PERIOD   = 16e-9
TOP      = 16e9
TAPER    = 0.6
DT       = 1e-12
LEAD     = 500e-12
PORT_OHM = 50.0

# The lowest grid point already carries skin resistance, so the settled
# levels and the DC term of the transfer come from a separate 1 MHz point.
LOW      = 1e6

# Port bias: the +x state, so the ESD diodes sit at the lane's levels
PORT_LEVELS = (0.75, 0.25, 0.5)


def frequencies():
    step = 1 / PERIOD
    return step * np.arange(1, int(round(TOP / step)) + 1)


# ------------------------------------------------------------------------------
# Netlist of the trio
# ------------------------------------------------------------------------------

def corner_files(corner):
    """Model lines and cell netlists of a corner, for runs outside signoff."""
    try:
        header, _ = spice.corner_header(corner)
    except spice.SpiceError as error:
        raise ModelError(str(error)) from None
    cells = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text()
                      for cell in ("pad", "rx_term", "comparator"))
    return header, cells


def lengths_of(channel):
    if isinstance(channel, str) and channel in NAMED:
        return channel, ROOT / "channel" / f"flex_{channel}.sp"
    if isinstance(channel, str):
        parts = channel.split(",")
    else:
        parts = list(channel)
    try:
        lengths = [float(part) for part in parts]
    except (TypeError, ValueError):
        raise ModelError(f"channel {channel!r} is not a named case or three lengths") from None
    if len(lengths) != 3 or not all(0.5 <= value <= 100 for value in lengths):
        raise ModelError(f"channel {channel!r} is not three lengths of 0.5 to 100 cm")
    return ",".join(f"{value:g}" for value in lengths), None


def flex_netlist(channel, folder):
    name, path = lengths_of(channel)
    if path is None:
        Path(folder).mkdir(parents=True, exist_ok=True)
        path = Path(folder) / "flex.sp"
        result = subprocess.run([sys.executable, str(ROOT / "channel" / "flex.py"), name, "-o", str(path)],
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"channel {name}: {result.stderr.strip()}")
    for words in map(str.split, Path(path).read_text().splitlines()):
        if words[:1] == [".subckt"] and words[2:] == ["a_in", "b_in", "c_in", "a_out", "b_out", "c_out", "gnd"]:
            return name, Path(path).resolve(), words[1]
    raise ModelError(f"{path} holds no flex subcircuit")


def trio_deck(header, cells, flex_path, flex_name, analysis):
    """Pads, flex, Y termination and comparator inputs, ports at the driver outputs and receive nodes.

    Ports 1 to 3 are the driver outputs (pad cores) of A, B and C, ports 4 to 6
    the receive nodes that the comparators see.
    """
    lines = ["* aloft-trio channel responses", header.rstrip(), cells.rstrip(),
             f".include {flex_path}", "",
             "Vdd   vdd  0  {vdd}", "Ven   en   0  {vdd}", ""]
    lines += analysis
    lines += [
        "Xpta  pa   ta   vdd 0  pad", "Xptb  pb   tb   vdd 0  pad", "Xptc  pc   tc   vdd 0  pad",
        f"Xflex pa pb pc qa qb qc 0 {flex_name}",
        "Xpra  qa   ra   vdd 0  pad", "Xprb  qb   rb   vdd 0  pad", "Xprc  qc   rc   vdd 0  pad",
        "Xterm ra rb rc ctr 0 rx_term",
        "Xab   ra rb en 0 0 0 0 0 ab vdd 0 comparator",
        "Xbc   rb rc en 0 0 0 0 0 bc vdd 0 comparator",
        "Xca   rc ra en 0 0 0 0 0 ca vdd 0 comparator",
    ]
    return lines


def sp_deck(header, cells, flex_path, flex_name):
    freq = frequencies()
    sources = []
    for index, node in enumerate(("ta", "tb", "tc", "ra", "rb", "rc"), 1):
        level = PORT_LEVELS[(index - 1) % 3]
        sources.append(f"Vp{index} {node} 0 dc {{{level}*vdd}} ac 1 portnum {index} z0 {PORT_OHM:g}")
    vectors = " ".join(f"s_{i}_{j}" for j in range(1, 7) for i in range(1, 7))
    lines = trio_deck(header, cells, flex_path, flex_name, sources)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"sp lin {len(freq)} {freq[0]:.6g} {freq[-1]:.6g}", f"wrdata sp.txt {vectors}",
              f"sp lin 1 {LOW:.6g} {LOW:.6g}", f"wrdata low.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def run_ngspice(deck, folder):
    log, _, status = spice.run(deck, folder, "run")
    if status != 0 or re.search(r"^\s*error", log, re.I | re.M):
        raise ModelError(f"ngspice failed in {folder}")


# ------------------------------------------------------------------------------
# Responses
# ------------------------------------------------------------------------------

class Responses:
    """Open-circuit impedances of the trio: z_tt at the driver outputs, z_rt from them to the receive nodes."""

    def __init__(self, name, freq, z_tt, z_rt, low_tt, low_rt):
        self.name = name
        self.freq = np.asarray(freq, float)
        self.z_tt = np.asarray(z_tt, complex)
        self.z_rt = np.asarray(z_rt, complex)
        self.low_tt = np.asarray(low_tt, complex)
        self.low_rt = np.asarray(low_rt, complex)
        grid = frequencies()
        if self.freq.shape != grid.shape or not np.allclose(self.freq, grid):
            raise ModelError(f"channel {name}: frequency grid is not the model's")
        for z, count in ((self.z_tt, len(grid)), (self.z_rt, len(grid)), (self.low_tt, 1), (self.low_rt, 1)):
            if z.shape != (count, 3, 3) or not np.all(np.isfinite(z)):
                raise ModelError(f"channel {name}: impedance blocks are not {count} x 3 x 3 finite values")
        self._dc = self._dc_resistances()

    def _dc_resistances(self):
        """Series resistance of a wire from driver to receive node and of a termination leg.

        A differential current sees twice each.
        """
        z_tt, z_rt = self.low_tt[0].real, self.low_rt[0].real
        path = (z_tt[0, 0] - z_tt[0, 1] - z_tt[1, 0] + z_tt[1, 1]) / 2
        leg = (z_rt[0, 0] - z_rt[0, 1] - z_rt[1, 0] + z_rt[1, 1]) / 2
        if not (0 < leg < path):
            raise ModelError(f"channel {self.name}: DC resistances {path:.3g} and {leg:.3g} ohm make no sense")
        return path - leg, leg

    @property
    def series_ohm(self):
        return self._dc[0]

    @property
    def leg_ohm(self):
        return self._dc[1]

    def transfer(self, drive_ohm, low=False):
        """Voltage at the driver outputs (tx) and receive nodes (rx) for a unit source behind drive_ohm.

        Arrays are [frequency, node, source], on the grid or at the 1 MHz point.
        """
        z_tt, z_rt = (self.low_tt, self.low_rt) if low else (self.z_tt, self.z_rt)
        current = np.linalg.inv(z_tt + np.eye(3) * drive_ohm)
        return z_tt @ current, z_rt @ current

    def ramp_steps(self, drive_ohm, ramp_ps, span_ps, before_ps=0):
        """Responses to a unit source ramp of ramp_ps starting at t = 0, on a 1 ps grid.

        The grid runs from -before_ps to span_ps. Returns (tx, rx), each
        [source, node, time].
        """
        if not 0 <= before_ps <= LEAD / DT:
            raise ModelError(f"responses start at most {LEAD / DT:g} ps before the ramp")
        tx, rx = self.transfer(drive_ohm)
        low = [block[0].real for block in self.transfer(drive_ohm, low=True)]
        freq = self.freq
        count = int(round(PERIOD / DT))
        taper = np.ones_like(freq)
        top = freq > TAPER * TOP
        taper[top] = 0.5 * (1 + np.cos(np.pi * (freq[top] - TAPER * TOP) / ((1 - TAPER) * TOP)))
        # The ramp starts LEAD into the period, so that the band limit's
        # spread before a prompt response is not folded onto the period's end
        ramp = ramp_ps * 1e-12
        edge = np.sinc(freq * ramp) * np.exp(-1j * np.pi * freq * ramp - 2j * np.pi * freq * LEAD) * taper
        out = []
        for block, dc in zip((tx, rx), low):
            spectrum = np.zeros((3, 3, count // 2 + 1), complex)
            spectrum[:, :, 0] = dc.T
            spectrum[:, :, 1:len(freq) + 1] = (block * edge[:, None, None]).transpose(2, 1, 0)
            impulse = np.fft.irfft(spectrum, n=count, axis=-1)
            lead = int(round(LEAD / DT))
            out.append(np.cumsum(impulse, axis=-1)[:, :, lead - int(before_ps):lead + int(span_ps) + 1])
        return out[0], out[1]


def responses(header, cells, channel, folder):
    """Responses of a channel at a corner, from an S-parameter run of its netlist in ngspice.

    header holds the corner's model lines and cells the pad, rx_term and
    comparator subcircuits, as signoff hands them over in $SIGNOFF_HEADER and
    $SIGNOFF_NETLIST.
    """
    folder = Path(folder)
    name, flex_path, flex_name = flex_netlist(channel, folder)
    for cell in ("pad", "rx_term", "comparator"):
        if not re.search(rf"^\s*\.subckt\s+{cell}\s", cells, re.I | re.M):
            raise ModelError(f"the cell netlist has no {cell}")
    run_ngspice(sp_deck(header, cells, flex_path, flex_name), folder)

    z = _impedances(folder / "sp.txt", frequencies())
    low = _impedances(folder / "low.txt", np.array([LOW]))
    return Responses(name, frequencies(), z[:, :3, :3], z[:, 3:, :3], low[:, :3, :3], low[:, 3:, :3])


def _impedances(path, freq):
    """Open-circuit impedances of the six ports from an ngspice S-parameter table."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"no S-parameters in {path}: {error}") from None
    if data.shape != (len(freq), 1 + 72) or not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds {data.shape}, not {len(freq)} x 73 values")
    if not np.allclose(data[:, 0], freq, rtol=1e-6):
        raise ModelError(f"{path}: frequencies are not the model's grid")
    values = data[:, 1::2] + 1j * data[:, 2::2]
    s = values.reshape(len(data), 6, 6).transpose(0, 2, 1)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=PORT_OHM)
    return network.z


def transient_step(header, cells, channel, folder, drive_ohm, ramp_ps, span_ps=6000, start_ps=500):
    """Receive node voltages of the netlist itself for one ramp on wire A, in ngspice transient.

    Every driver output sits behind drive_ohm at its +x bias, and A's source
    ramps up by 0.1 V over ramp_ps from start_ps. Returns the change of each
    receive node from its bias on a 1 ps grid from the ramp's start.
    """
    folder = Path(folder)
    name, flex_path, flex_name = flex_netlist(channel, folder)
    bias = [f"{{{level}*vdd}}" for level in PORT_LEVELS]
    high = f"{{{PORT_LEVELS[0]}*vdd+0.1}}"
    sources = [
        f"Vsa sa 0 pwl(0 {bias[0]} {start_ps}p {bias[0]} {start_ps + ramp_ps:g}p {high})",
        f"Vsb sb 0 dc {bias[1]}", f"Vsc sc 0 dc {bias[2]}",
        f"Rsa sa ta {drive_ohm:.6g}", f"Rsb sb tb {drive_ohm:.6g}", f"Rsc sc tc {drive_ohm:.6g}",
    ]
    stop = start_ps + span_ps
    lines = trio_deck(header, cells, flex_path, flex_name, sources)
    lines += ["", f".tran 0.5p {stop}p", ".control", "set num_threads=1", "run",
              "linearize v(ra) v(rb) v(rc)", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              "wrdata tran.txt v(ra) v(rb) v(rc)", ".endc", ".end", ""]
    run_ngspice("\n".join(lines), folder)
    try:
        data = np.loadtxt(folder / "tran.txt", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"no transient output in {folder}: {error}") from None
    if data.shape[1] != 4 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise ModelError(f"{folder / 'tran.txt'} is not a table of time and three voltages")
    grid = (start_ps + np.arange(span_ps + 1)) * 1e-12
    volts = np.array([np.interp(grid, data[:, 0], data[:, k]) for k in (1, 2, 3)])
    before = np.array([np.interp(start_ps * 1e-12, data[:, 0], data[:, k]) for k in (1, 2, 3)])
    return (volts - before[:, None]) / 0.1


# ------------------------------------------------------------------------------
# Stored responses
# ------------------------------------------------------------------------------

def save(table, path, about):
    arrays = {"about": np.array(about)}
    for name, item in table.items():
        arrays[f"{name}/z_tt"] = item.z_tt.astype(np.complex64)
        arrays[f"{name}/z_rt"] = item.z_rt.astype(np.complex64)
        arrays[f"{name}/low_tt"] = item.low_tt
        arrays[f"{name}/low_rt"] = item.low_rt
    np.savez_compressed(path, **arrays)


def load(name, path=NOMINAL):
    try:
        with np.load(path) as stored:
            keys = [f"{name}/{block}" for block in ("z_tt", "z_rt", "low_tt", "low_rt")]
            if not all(key in stored for key in keys):
                raise ModelError(f"{path} holds no responses of channel {name}")
            return Responses(name, frequencies(), *(stored[key] for key in keys))
    except (OSError, ValueError) as error:
        raise ModelError(f"no stored responses: {error}") from None


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the nominal channel responses of the model.")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default=str(ROOT / "build" / "model_channels"))
    parser.add_argument("--output", default=str(NOMINAL))
    parser.add_argument("channels", nargs="*", default=list(NAMED))
    args = parser.parse_args(argv)
    header, cells = corner_files(args.corner)
    table = {}
    for channel in args.channels:
        table[channel] = responses(header, cells, channel, Path(args.folder) / channel)
        print(f"{channel}: series {table[channel].series_ohm:.2f} ohm, leg {table[channel].leg_ohm:.2f} ohm")
    about = (f"Generated by model/channel.py ({' '.join(['python', '-m', 'model.channel'] + (argv or sys.argv[1:]))}): "
             f"open-circuit impedances of pads, flex, Y termination and comparator inputs from an "
             f"ngspice S-parameter run at {args.corner}, {frequencies()[0] / 1e6:g} MHz to {TOP / 1e9:g} GHz "
             f"and at {LOW / 1e6:g} MHz.")
    save(table, args.output, about)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
