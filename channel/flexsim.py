# ==============================================================================
# flexsim.py   ngspice runs of a flex netlist
# ==============================================================================

import subprocess
import tempfile
from pathlib import Path

import numpy as np

# Port order of the six-port S-matrix
PORTS  = ("a_in", "b_in", "c_in", "a_out", "b_out", "c_out")
Z_PORT = 50.0


class SpiceError(Exception):
    """An ngspice run that failed or left no usable output."""


# ------------------------------------------------------------------------------
# Running ngspice
# ------------------------------------------------------------------------------

def run_deck(deck, folder=None):
    """Run deck text in batch mode, single-threaded, and return the folder."""
    folder = Path(folder or tempfile.mkdtemp(prefix="flex_"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder}: {errors[:3]}")
    return folder


def read_columns(path, count):
    """Numeric table from wrdata with one scale column and a header row."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"no usable output in {path}: {error}") from None
    if data.shape[1] != count or len(data) == 0 or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds {data.shape[1]} columns, expected {count}")
    return data


def subckt_name(netlist):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) == 9 and words[0].lower() == ".subckt" and tuple(words[2:8]) == PORTS:
            return words[1]
    raise SpiceError(f"no flex subckt with ports {' '.join(PORTS)} in {netlist}")


def control(*commands):
    return [".control", "set num_threads=1", *commands, ".endc", ".end", ""]


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

def sparameters(netlist, sweep, points, start, stop, folder=None):
    """Frequencies (Hz) and the 6x6 S-matrix of a flex netlist.

    sweep is lin (points in all) or dec (points a decade), as ngspice takes it.
    """
    netlist = Path(netlist).resolve()
    name = subckt_name(netlist)
    sources = [f"Vp{i} p{i} 0 dc 0 ac 1 portnum {i} z0 {Z_PORT:g}" for i in range(1, 7)]
    vectors = [f"s_{i}_{j}" for j in range(1, 7) for i in range(1, 7)]
    deck = [f"S-parameters of {name}", f".include {netlist}", *sources,
            f"X1 p1 p2 p3 p4 p5 p6 0 {name}"]
    deck += control(f"sp {sweep} {points} {start:g} {stop:g}",
                    "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                    f"wrdata sp.txt {' '.join(vectors)}")
    folder = run_deck("\n".join(deck), folder)

    data = read_columns(folder / "sp.txt", 1 + 2 * len(vectors))
    values = data[:, 1::2] + 1j * data[:, 2::2]
    s = values.reshape(len(data), 6, 6).transpose(0, 2, 1)
    return data[:, 0], s


def wire_to_wire(s, pair=(0, 1)):
    """Mixed-mode differential S21 of a wire pair, 50 ohm per wire."""
    p, n = pair
    return 0.5 * (s[:, p + 3, p] - s[:, p + 3, n] - s[:, n + 3, p] + s[:, n + 3, n])


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


# ------------------------------------------------------------------------------
# Transient runs
# ------------------------------------------------------------------------------

def transient(netlist, sources, stop, step=1e-12, folder=None):
    """Port voltages of a flex netlist driven through 50 ohm at every input.

    sources maps an input port (a_in, b_in, c_in) to a PWL list of (s, V)
    pairs; the other inputs and every output are terminated in 50 ohm.
    Returns time and a dict of port voltages on a uniform grid.
    """
    netlist = Path(netlist).resolve()
    name = subckt_name(netlist)
    deck = [f"Transient of {name}", f".include {netlist}"]
    for port in PORTS:
        if port in sources:
            points = " ".join(f"{t:.6g} {v:.6g}" for t, v in sources[port])
            deck.append(f"V{port} s_{port} 0 pwl({points})")
            deck.append(f"R{port} s_{port} {port} {Z_PORT:g}")
        else:
            deck.append(f"R{port} {port} 0 {Z_PORT:g}")
    deck.append(f"X1 {' '.join(PORTS)} 0 {name}")
    deck.append(f".tran {step:g} {stop:g}")
    vectors = [f"v({port})" for port in PORTS]
    deck += control("run", f"linearize {' '.join(vectors)}",
                    "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                    f"wrdata tran.txt {' '.join(vectors)}")
    folder = run_deck("\n".join(deck), folder)

    data = read_columns(folder / "tran.txt", 1 + len(PORTS))
    return data[:, 0], {port: data[:, k + 1] for k, port in enumerate(PORTS)}


def crossing(time, wave, level):
    """First rising crossing of level, interpolated, or SpiceError."""
    above = np.nonzero(wave >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise SpiceError(f"no rising crossing of {level:.4g}")
    k = above[0]
    return time[k - 1] + (level - wave[k - 1]) * (time[k] - time[k - 1]) / (wave[k] - wave[k - 1])


def edge_delays(netlist, start=1e-9, edge=50e-12, stop=6e-9, folder=None):
    """Delay (s) of each output's 50 % crossing for one step on all inputs.

    Each output is measured against half of its own final value, so that the
    DC loss of a longer trace does not move its crossing.
    """
    step = [(0, 0), (start, 0), (start + edge, 1)]
    time, volts = transient(netlist, {p: step for p in PORTS[:3]}, stop, folder=folder)
    settled = time >= stop - 0.5e-9
    delays = {}
    for port in PORTS[3:]:
        final = volts[port][settled]
        if np.ptp(final) > 0.01 * abs(final.mean()):
            raise SpiceError(f"{port} has not settled by {stop:g} s")
        delays[port] = crossing(time, volts[port], final.mean() / 2) - (start + edge / 2)
    return delays
