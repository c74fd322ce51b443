#!/usr/bin/env python3
# ==============================================================================
# lane_crossings.py   lane PRBS at the crossings of ss and ff
# ==============================================================================

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import spice  # noqa: E402

# The locked corners pair slow with hot and fast with cold; these take each
# process to the other end of the temperature range at both supplies.
CROSSINGS = [
    ("ss", -40, 1.14),
    ("ss", -40, 1.26),
    ("ff", 105, 1.14),
    ("ff", 105, 1.26),
]

FIGURES = ["ac_code", "b_code", "zq_p", "zq_n", "skew_before_ps", "skew_ps", "symbols", "symbol_errors",
           "eye_width_ps", "eye_width_error_pct", "energy_pj"]


def run(chan, corner, temp, vdd):
    folder = ROOT / "build" / "lane" / f"{corner}_{chan}_{temp:g}C_{vdd:g}V"
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "scripts" / "lane.py"), "--corner", corner, "--chan", chan,
               "--temp", str(temp), "--vdd", str(vdd), "--folder", str(folder)]
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "lane.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        return None, f"lane failed (exit {result.returncode}), see {folder / 'lane.log'}"
    try:
        return spice.printed_figures(result.stdout, ["symbols", "symbol_errors", "skew_ps"]), None
    except spice.SpiceError as error:
        return None, str(error)


def main():
    parser = argparse.ArgumentParser(description="Lane PRBS at the crossings of ss and ff.")
    parser.add_argument("--chan", default="b_long_2cm")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, args.chan, *crossing) for crossing in CROSSINGS]
        results = [future.result() for future in futures]

    print(f"# lane on {args.chan} at the crossings, codes from the logic on the model of each crossing")
    print("| Corner | Temp (C) | Supply (V) | " + " | ".join(FIGURES) + " |")
    print("|---" * (3 + len(FIGURES)) + "|")
    failed = 0
    for (corner, temp, vdd), (figures, error) in zip(CROSSINGS, results):
        if figures is None:
            failed += 1
            print(f"| {corner} | {temp:g} | {vdd:g} | {error} |")
            continue
        cells = [f"{figures[name]:g}" if name in figures else "-" for name in FIGURES]
        if figures["symbol_errors"] > 0 or figures["symbols"] < 127:
            failed += 1
        print(f"| {corner} | {temp:g} | {vdd:g} | " + " | ".join(cells) + " |")
    print(f"crossings_failed = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
