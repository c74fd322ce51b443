#!/usr/bin/env python3
# ==============================================================================
# run_deck.py   one bench deck on signoff's corner with scaled wire loads
# ==============================================================================
# signoff runs a plain deck on the extracted netlist as it is, so the wire
# capacitors of a drawn block would keep their typical value at every cap
# corner. This command bench runs the same deck on the same header and
# netlist, with those capacitors scaled by the corner's wire_cap, and prints
# what the deck printed.

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="bench deck, from the project's root")
    parser.add_argument("--corner", help="a corner of the limits, for a run outside signoff")
    args = parser.parse_args()

    source = ROOT / args.deck
    try:
        corner = blocks.corner_from_environment(args.corner)
    except blocks.BlockError as error:
        sys.exit(f"run_deck: {error}")
    folder = corner.folder / source.stem
    bench_text = source.read_text()
    try:
        deck = spice.deck_text(bench_text, corner.header, spice.used_cells(corner.netlist, bench_text),
                               f"{source.stem} at {corner.name}", source.parent)
    except spice.SpiceError as error:
        sys.exit(f"run_deck: {error}")
    text, _, status = spice.run(deck, folder, source.stem)
    sys.stdout.write(text)
    problems = [f"measure {name} failed" for name in spice.failed_measures(text)]
    problems += [f"ngspice: {line}" for line in spice.log_errors(text)]
    if status != 0:
        problems.insert(0, f"ngspice exit code {status}")
    print(spice.cpu_line())
    if problems:
        sys.exit(f"run_deck: {source.name} at {corner.name}: " + "; ".join(dict.fromkeys(problems[:4])))


if __name__ == "__main__":
    main()
