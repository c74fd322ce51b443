#!/usr/bin/env python3
# ==============================================================================
# plot_lane.py   eye and training plots from a lane run folder
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import lane                  # noqa: E402
from model import cphy, measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def eye(folder, output, title):
    probes = ["v(ab)", "v(bc)", "v(ca)", "v(clk312)"] + [f"v(q{bit})" for bit in range(12)]
    probes += ["i(vtx)", "i(vrx)"]
    data = measure.read_table(folder / "prbs.txt", probes)
    summary = json.loads((folder / "search.json").read_text())
    time = data["time"]
    vdd = float(np.max(data["v(ab)"]))
    flight = lane.Lane.flight_time(time, data, vdd / 2, lane.TRAINING + lane.PREAMBLE)
    first = lane.FIRST_TX + (lane.TRAINING + lane.PREAMBLE + len(cphy.SYNC_WORD)) * lane.UI + flight
    stop = first + lane.PRBS * lane.UI
    keep = (time >= first) & (time < stop)

    figure, axis = plt.subplots(figsize=(6, 4), dpi=80)
    for vector, colour in (("v(ab)", "tab:blue"), ("v(bc)", "tab:orange"), ("v(ca)", "tab:green")):
        phase = np.mod(time[keep] - first, 2 * lane.UI)
        value = data[vector][keep]
        cuts = np.nonzero(np.diff(phase) < 0)[0] + 1
        for piece_time, piece_value in zip(np.split(phase, cuts), np.split(value, cuts)):
            axis.plot(piece_time * 1e12, piece_value, color=colour, linewidth=0.5, alpha=0.5)
        axis.plot([], [], color=colour, label=vector[2:-1].upper())
    width = summary["figures"].get("eye_width_ps")
    axis.set_xlabel("Time in two unit intervals (ps)")
    axis.set_ylabel("Comparator output (V)")
    axis.set_title(f"{title}\neye width {width:.0f} ps at vdd/2, {lane.PRBS} PRBS symbols", fontsize=9)
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def training(folder, output, title):
    summary = json.loads((folder / "search.json").read_text())
    reads = summary["reads"]
    if not reads:
        raise SystemExit("plot_lane: the run folder holds no search reads")
    index = np.arange(1, len(reads) + 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    upper.plot(index, [read["skew_rise_ps"] for read in reads], "o-", label="rising pair")
    upper.plot(index, [read["skew_fall_ps"] for read in reads], "s-", label="falling pair")
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("BC - CA (ps)")
    upper.legend(fontsize=8)
    upper.grid(True, alpha=0.3)
    lower.step(index, [read["ac_code"] for read in reads], where="mid", label="ac_code")
    lower.step(index, [read["b_code"] for read in reads], where="mid", label="b_code")
    for number, read in zip(index, reads):
        if read["half"]:
            lower.annotate("half", (number, read["ac_code"] + read["b_code"]), fontsize=7)
    lower.set_xlabel("Read")
    lower.set_ylabel("Code")
    lower.legend(fontsize=8)
    lower.grid(True, alpha=0.3)
    codes = summary["codes"]
    upper.set_title(f"{title}\nfinal ac_code {codes[0]}, b_code {codes[1]}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description="Plot the eye and the training search of a lane run.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--run", required=True, help="name of the run, for the titles")
    args = parser.parse_args()
    eye(args.folder, ROOT / "doc" / "eye_comparators.png", f"Comparator outputs, {args.run}")
    training(args.folder, ROOT / "doc" / "training_trace.png", f"Training search, {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
