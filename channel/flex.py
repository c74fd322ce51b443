#!/usr/bin/env python3
# ==============================================================================
# flex.py   coupled three-trace flex as an RLGC ladder
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ------------------------------------------------------------------------------
# Line constants, per cm of trace
# ------------------------------------------------------------------------------
# L and C give the trace impedance and delay at F_REF. The skin rungs add
# internal inductance and the dielectric rungs add capacitance below it, so the
# ladder is slower at low frequency, as a real line is.
#
# R_SKIN_1G is set for 3.0 dB of A-B loss at 625 MHz over 10 cm, which is far
# above plain copper. Skin loss carries about 2.5 dB of it, the DC resistance
# and the dielectric about 0.25 dB each.
#
# LC sections of 13.75 ps put the ladder cut-off at 23 GHz, three times the
# knee of a 50 ps edge. Loss is lumped once a cell of two sections, which
# nearly halves the unknowns and moves the far-end pulse by under 1.5 % of
# its step against 0.125 cm sections.
Z0             = 50.0       # ohm, each trace
DELAY          = 55e-12     # s
F_REF          = 625e6      # Hz, Nyquist of the 800 ps UI
R_DC           = 0.25       # ohm
R_SKIN_1G      = 3.33       # ohm at 1 GHz, grows as sqrt(f)
LOSS_TANGENT   = 0.03
COUPLING_NEAR  = 0.10       # A-B and B-C, inductive and capacitive
COUPLING_FAR   = 0.03       # A-C
CELL_CM        = 0.5        # one lumped loss group
LC_STEPS       = 2          # LC sections a cell, 13.75 ps each

# Rung corners and fit band
SKIN_CORNERS       = (120e6, 700e6, 4e9)
DIELECTRIC_CORNERS = (200e6, 1.2e9, 7e9)
FIT_BAND           = (100e6, 10e9)

CASES = {
    "matched":    (10.0, 10.0, 10.0),
    "b_long":     (10.0, 10.6, 10.0),
    "ac_long":    (10.6, 10.0, 10.6),
    "b_long_2cm": (10.0, 12.0, 10.0),
}

TRACES = "abc"


# ------------------------------------------------------------------------------
# Rung fits
# ------------------------------------------------------------------------------

def fit_rungs(corners, target):
    """Weights of first-order rungs whose summed real part follows target(f).

    Each rung contributes weight * x^2 / (1 + x^2) with x = f / corner, which is
    the resistance of a parallel R-L and the conductance of a series R-C.
    """
    freq = np.logspace(math.log10(FIT_BAND[0]), math.log10(FIT_BAND[1]), 200)
    x = freq[:, None] / np.asarray(corners)[None, :]
    basis = x**2 / (1 + x**2)
    want = target(freq)
    weights, *_ = np.linalg.lstsq(basis / want[:, None], np.ones_like(want), rcond=None)
    if np.any(weights <= 0):
        raise ValueError(f"rung fit gave a non-positive weight: {weights}")
    return weights


def skin_rungs():
    """(R, L) per cm of each parallel R-L skin rung."""
    weights = fit_rungs(SKIN_CORNERS, lambda f: R_SKIN_1G * np.sqrt(f / 1e9))
    return [(r, r / (2 * math.pi * fc)) for r, fc in zip(weights, SKIN_CORNERS)]


def dielectric_rungs():
    """(R, C) of each series R-C rung for 1 F of line capacitance."""
    weights = fit_rungs(DIELECTRIC_CORNERS, lambda f: 2 * math.pi * f * LOSS_TANGENT)
    return [(1 / g, g / (2 * math.pi * fc)) for g, fc in zip(weights, DIELECTRIC_CORNERS)]


def rung_share(corners, values):
    """Sum of value / (1 + x^2) at F_REF, the reactive part the rungs carry."""
    return sum(v / (1 + (F_REF / fc) ** 2) for v, fc in zip(values, corners))


# ------------------------------------------------------------------------------
# Section values
# ------------------------------------------------------------------------------

def line_matrices():
    """Inductance and Maxwell capacitance matrices per cm at F_REF."""
    coupling = np.array([
        [1.0,           COUPLING_NEAR, COUPLING_FAR ],
        [COUPLING_NEAR, 1.0,           COUPLING_NEAR],
        [COUPLING_FAR,  COUPLING_NEAR, 1.0          ],
    ])
    inductance = Z0 * DELAY * coupling
    capacitance = DELAY**2 * np.linalg.inv(inductance)
    if np.any(capacitance[~np.eye(3, dtype=bool)] >= 0):
        raise ValueError("coupling gives a negative mutual capacitance")
    return inductance, capacitance


def section(length_cm, self_l, ground_c):
    """Series and shunt values of one trace over length_cm.

    The dielectric rungs sit on the ground capacitance only, so the mutual
    capacitors are lossless and the odd mode loses a little less to the
    dielectric than the even mode.
    """
    skin = skin_rungs()
    dielectric = dielectric_rungs()
    outer_l = self_l - rung_share(SKIN_CORNERS, [l for _, l in skin])
    outer_c = ground_c * (1 - rung_share(DIELECTRIC_CORNERS, [c for _, c in dielectric]))
    return {
        "r":          R_DC * length_cm,
        "l":          outer_l * length_cm,
        "skin":       [(r * length_cm, l * length_cm) for r, l in skin],
        "c":          outer_c * length_cm,
        "dielectric": [(r / (ground_c * length_cm), c * ground_c * length_cm)
                       for r, c in dielectric],
    }


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def element(name, node_a, node_b, value):
    return f"{name:<6}{node_a:<6}{node_b:<6}{value:.5g}"


def trace_lines(t, node_in, node_out, values):
    """Series branch and shunt elements of trace t inside a cell."""
    lines = [element(f"R{t}", node_in, f"{t}s1", values["r"])]
    rungs = values["skin"]
    for k, (r, l) in enumerate(rungs, 1):
        right = f"{t}x" if k == len(rungs) else f"{t}s{k + 1}"
        lines.append(element(f"R{t}s{k}", f"{t}s{k}", right, r))
        lines.append(element(f"L{t}s{k}", f"{t}s{k}", right, l))

    left = f"{t}x"
    for n in range(1, LC_STEPS + 1):
        right = node_out if n == LC_STEPS else f"{t}{n}"
        lines.append(element(f"L{t}{n}", left, right, values["l"] / LC_STEPS))
        lines.append(element(f"C{t}{n}", right, "gnd", values["c"] / LC_STEPS))
        left = right

    for k, (r, c) in enumerate(values["dielectric"], 1):
        lines.append(element(f"R{t}d{k}", node_out, f"{t}d{k}", r))
        lines.append(element(f"C{t}d{k}", f"{t}d{k}", "gnd", c))
    return lines


def coupled_cell(name, length_cm):
    inductance, capacitance = line_matrices()
    mutual_c = -capacitance * length_cm / LC_STEPS
    ground_c = capacitance.sum(axis=1)
    values = [section(length_cm, inductance[i, i], ground_c[i]) for i in range(3)]

    lines = [f".subckt {name} a b c ao bo co gnd"]
    for i, t in enumerate(TRACES):
        lines += trace_lines(t, t, f"{t}o", values[i])

    # Neighbour coupling
    pairs = [(TRACES[i], TRACES[j], i, j) for i, j in ((0, 1), (1, 2), (0, 2))]
    for n in range(1, LC_STEPS + 1):
        for ti, tj, i, j in pairs:
            node_i, node_j = (f"{ti}o", f"{tj}o") if n == LC_STEPS else (f"{ti}{n}", f"{tj}{n}")
            lines.append(element(f"C{ti}{tj}{n}", node_i, node_j, mutual_c[i, j]))
    for n in range(1, LC_STEPS + 1):
        for ti, tj, i, j in pairs:
            k = inductance[i, j] * length_cm / math.sqrt(values[i]["l"] * values[j]["l"])
            lines.append(f"K{ti}{tj}{n:<3} L{ti}{n:<4}L{tj}{n:<4}{k:.5g}")
    lines.append(f".ends {name}")
    return lines


def single_cell(name, length_cm):
    values = section(length_cm, Z0 * DELAY, DELAY / Z0)
    lines = [f".subckt {name} a ao gnd"]
    lines += trace_lines("a", "a", "ao", values)
    lines.append(f".ends {name}")
    return lines


def split(length_cm):
    """Cell count and cell length for a stretch of line."""
    count = max(1, math.ceil(length_cm / CELL_CM - 1e-9))
    return count, length_cm / count


def netlist(name, lengths, command):
    common = min(lengths)
    count, step = split(common)
    cells = [coupled_cell(f"{name}_coupled", step)]
    # Extra length as an uncoupled line at the receive end
    tails = {}
    for t, length in zip(TRACES, lengths):
        extra = length - common
        if extra > 1e-9:
            tail_count, tail_step = split(extra)
            tails[t] = (tail_count, f"{name}_tail_{t}")
            cells.append(single_cell(tails[t][1], tail_step))

    head = [
        "* " + "=" * 78,
        f"* {name}.sp   generated by channel/flex.py",
        "* " + "=" * 78,
        f"* {command}",
        "* A, B, C = " + ", ".join(f"{x:g}" for x in lengths)
        + f" cm; {count} coupled cells of {step:.4g} cm"
        + "".join(f"; {t.upper()} tail {tails[t][0]} x {split(lengths[i] - common)[1]:.4g} cm"
                  for i, t in enumerate(TRACES) if t in tails),
        "",
    ]

    body = [f".subckt {name} a_in b_in c_in a_out b_out c_out gnd"]
    for n in range(1, count + 1):
        ends = []
        for t in TRACES:
            if n == count:
                ends.append(f"{t}_out" if t not in tails else f"{t}{n}")
            else:
                ends.append(f"{t}{n}")
        starts = [f"{t}_in" if n == 1 else f"{t}{n - 1}" for t in TRACES]
        body.append(f"X{n:<4}" + " ".join(starts + ends) + f" gnd {name}_coupled")
    for t, (tail_count, cell) in tails.items():
        for n in range(1, tail_count + 1):
            start = f"{t}{count}" if n == 1 else f"{t}t{n - 1}"
            end = f"{t}_out" if n == tail_count else f"{t}t{n}"
            body.append(f"X{t}{n:<3} {start} {end} gnd {cell}")
    body.append(f".ends {name}")

    text = head
    for cell in cells:
        text += cell + [""]
    text += body
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parse_lengths(text):
    parts = text.split(",")
    if len(parts) != 3:
        raise ValueError(f"need three lengths in cm (A,B,C), got {text!r}")
    lengths = []
    for part in parts:
        try:
            value = float(part)
        except ValueError:
            raise ValueError(f"not a length in cm: {part!r}") from None
        if not math.isfinite(value) or not 0.5 <= value <= 100:
            raise ValueError(f"length out of range 0.5 to 100 cm: {part!r}")
        lengths.append(value)
    return tuple(lengths)


def case_name(lengths):
    return "_".join(f"{x:g}".replace(".", "p") for x in lengths)


def write(case, lengths, path, command):
    path = Path(path)
    path.write_text(netlist(f"flex_{case}", lengths, command))
    print(f"wrote {path}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="Write the flex trio as an ngspice RLGC ladder.")
    parser.add_argument("case", nargs="?", help="named case or three lengths in cm, e.g. 10,11,10")
    parser.add_argument("-o", "--output", help="output file")
    parser.add_argument("--all", action="store_true", help="rewrite every named case")
    args = parser.parse_args(argv)
    command = "python3 channel/flex.py " + " ".join(argv)

    if args.all:
        if args.case or args.output:
            parser.error("--all takes no case and no output")
        for case, lengths in CASES.items():
            write(case, lengths, HERE / f"flex_{case}.sp", command)
        return 0

    if not args.case:
        parser.error("give a case or --all")
    if args.case in CASES:
        case, lengths = args.case, CASES[args.case]
    else:
        try:
            lengths = parse_lengths(args.case)
        except ValueError as error:
            parser.error(str(error))
        case = case_name(lengths)
    write(case, lengths, args.output or HERE / f"flex_{case}.sp", command)
    return 0


if __name__ == "__main__":
    sys.exit(main())
