#!/usr/bin/env python3
# ==============================================================================
# plot_loss.py   A-B wire-to-wire insertion loss of the flex
# ==============================================================================

import argparse
import sys
import tempfile
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np               # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import flexsim  # noqa: E402

CASES      = {"matched": "A, B, C 10 cm", "b_long_2cm": "B 12 cm"}
F_START    = 10e6
F_STOP     = 2.5e9
F_MARK     = 625e6
PER_DECADE = 40


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the A-B insertion loss of the flex.")
    parser.add_argument("-o", "--output", default=str(HERE.parent / "doc" / "channel_loss.png"))
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    with tempfile.TemporaryDirectory(prefix="flex_loss_") as folder:
        for case, lengths in CASES.items():
            netlist = HERE / f"flex_{case}.sp"
            freq, s = flexsim.sparameters(netlist, "dec", PER_DECADE, F_START, F_STOP,
                                          Path(folder) / case)
            loss = flexsim.loss_db(flexsim.wire_to_wire(s))
            at_mark = np.interp(np.log10(F_MARK), np.log10(freq), loss)
            axes.semilogx(freq / 1e9, loss, label=f"{case}, {lengths}: {at_mark:.2f} dB at 625 MHz")

    # Nyquist marker
    axes.axvline(F_MARK / 1e9, color="grey", linestyle="--", linewidth=1)
    axes.text(F_MARK / 1e9 * 1.05, 0.2, "625 MHz", color="grey", va="top")

    axes.set_xlim(F_START / 1e9, F_STOP / 1e9)
    axes.set_ylim(bottom=0)
    axes.invert_yaxis()
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Insertion loss (dB)")
    axes.set_title("A-B wire-to-wire loss, ngspice .sp of channel/flex_*.sp\n"
                   "made by python3 channel/plot_loss.py", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
