#!/usr/bin/env python3
# ==============================================================================
# run_times.py   wall and CPU time of each bench of a sign-off run
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CPU_LINE = re.compile(r"^# cpu_s (\S+)\s*$", re.M)


class TimesError(Exception):
    """A run folder whose times can't be read."""


def run_time(folder):
    """Wall seconds from the first file written to the last, and the CPU seconds that a command printed.

    A plain deck is one ngspice process of one thread, so it prints no CPU
    time and its wall time stands for it.
    """
    files = [path for path in Path(folder).rglob("*") if path.is_file()]
    if not files:
        raise TimesError(f"{folder} holds no file")
    times = [path.stat().st_mtime for path in files]
    cpu = None
    log = Path(folder) / "command.log"
    if log.exists():
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if not found:
            raise TimesError(f"{log} prints no cpu_s line")
        try:
            cpu = float(found[-1])
        except ValueError:
            raise TimesError(f"{log}: cpu_s {found[-1]} is no number") from None
    return max(times) - min(times), cpu


def bench_times(run):
    """{(configuration, bench): [runs, wall seconds, CPU seconds or None]} of every bench under run/*/spec."""
    table = {}
    for bench in sorted(Path(run).glob("*/spec/*")):
        if not bench.is_dir():
            continue
        key = (bench.parent.parent.name, bench.name)
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            wall, cpu = run_time(folder)
            entry = table.setdefault(key, [0, 0.0, 0.0])
            entry[0] += 1
            entry[1] += wall
            entry[2] = None if cpu is None or entry[2] is None else entry[2] + cpu
    if not table:
        raise TimesError(f"{run} holds no bench folder under */spec")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff"), help="sign-off run folder")
    args = parser.parse_args()
    try:
        table = bench_times(args.run)
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        return 1
    print("| Configuration | Bench | Runs | Wall time (s) | CPU time (s) |")
    print("|---|---|---|---|---|")
    for (config, bench), (runs, wall, cpu) in table.items():
        shown = f"{cpu:,.0f}" if cpu is not None else f"{wall:,.0f} (one thread)"
        print(f"| {config} | {bench} | {runs} | {wall:,.0f} | {shown} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
