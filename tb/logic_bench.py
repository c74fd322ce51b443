#!/usr/bin/env python3
# ==============================================================================
# logic_bench.py   logic bench: cocotb cases and the reset test
# ==============================================================================

import argparse
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "tb"))
from run_logic import LINK_RTL   # noqa: E402


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    return int(found[-1]) if found else None


def cases(build):
    result = subprocess.run([sys.executable, str(ROOT / "tb" / "run_logic.py"), "--cases", "all",
                             "--build", str(build / "cases"), "--report", str(build / "cases.json")],
                            cwd=ROOT, capture_output=True, text=True)
    (build / "cases.log").write_text(result.stdout + result.stderr)
    failures = figure(result.stdout, "failures")
    if result.returncode != 0 or failures is None:
        raise RuntimeError(f"the cocotb cases did not run (exit {result.returncode}); see {build / 'cases.log'}")
    lines = [line for line in result.stdout.splitlines() if line.startswith(("case ", "worst_", "train_", "link_"))]
    return failures, lines


def reset_test(build):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus Verilog (iverilog, vvp) is not on the PATH")
    folder = build / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "rtl" / name) for name in LINK_RTL] + [str(ROOT / "tb" / "reset_tb.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "reset.vvp")] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"the reset test did not build:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(folder / "reset.vvp")], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    unknown = figure(run.stdout, "unknown_outputs")
    checks = figure(run.stdout, "checks")
    if run.returncode != 0 or unknown is None or not checks:
        raise RuntimeError(f"the reset test did not run; see {folder / 'reset.log'}")
    # The shared trio's words and sync wait are covered only once it is released
    if figure(run.stdout, "hold_released") != 1:
        raise RuntimeError(f"the reset test's shared trio never reached its sync point; see {folder / 'reset.log'}")
    if figure(run.stdout, "shared_calibration") != 1:
        raise RuntimeError(f"the reset test's shared trio did not take the first one's codes; see {folder / 'reset.log'}")
    if figure(run.stdout, "link_released") != 1:
        raise RuntimeError(f"the reset test's link never released its trios; see {folder / 'reset.log'}")
    return unknown


def main():
    parser = argparse.ArgumentParser(description="logic bench: cocotb cases with nominal figures, then the reset test")
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    args = parser.parse_args()
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    try:
        failures, lines = cases(build)
        unknown = reset_test(build)
    except RuntimeError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    status = main()
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    sys.exit(status)
