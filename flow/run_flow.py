#!/usr/bin/env python3
# ==============================================================================
# run_flow.py   OpenROAD flow of the lane logic with its figures
# ==============================================================================

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
ROOT     = FLOW_DIR.parent
BUILD    = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN   = "trio_logic"
THREADS  = 2

RESULTS = BUILD / "results" / PLATFORM / DESIGN / "base"
REPORTS = BUILD / "reports" / PLATFORM / DESIGN / "base"
LOGS    = BUILD / "logs" / PLATFORM / DESIGN / "base"


class FlowError(Exception):
    pass


def note(text):
    for line in str(text).splitlines():
        print(f"# {line}")
    sys.stdout.flush()


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile under FLOW_HOME={flow_home}")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the PATH")

    # The tools' home and caches go under build/flow, so a run neither reads nor
    # writes the caller's home.
    home = BUILD / "home"
    runtime = home / "runtime"
    runtime.mkdir(parents=True, exist_ok=True)
    runtime.chmod(0o700)
    env = dict(os.environ)
    env.update({
        "FLOW_HOME":        str(flow_home),
        "HOME":             str(home),
        "XDG_CONFIG_HOME":  str(home / ".config"),
        "XDG_CACHE_HOME":   str(home / ".cache"),
        "XDG_DATA_HOME":    str(home / ".local" / "share"),
        "XDG_RUNTIME_DIR":  str(runtime),
        "QT_QPA_PLATFORM":  "offscreen",
    })
    return env


def platform_libraries(env, corner):
    directory = Path(env["FLOW_HOME"]) / "platforms" / PLATFORM / "lib"
    name = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
            "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}[corner]
    library = directory / name
    if not library.is_file():
        raise FlowError(f"missing Liberty file {library}")
    return str(library)


def run(command, env, log, cwd=BUILD):
    note(f"{' '.join(str(part) for part in command)}  (log {log.relative_to(ROOT)})")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        note("\n".join(tail))
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

# The flow's own make lvs fails as installed, so the run stops at finish
# (routed, filled, extracted and streamed), and make drc is not run either.
def make_flow(env):
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={BUILD}",
               f"NUM_CORES={THREADS}",
               "finish"]
    run(command, env, BUILD / "make.log")


def route_violations():
    metrics = LOGS / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"missing {metrics}")
    data = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in data:
        raise FlowError(f"{key} not in {metrics}")
    return int(data[key])


def timing_figures(env):
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"missing {RESULTS / name}")
    env = dict(env)
    env.update({
        "RESULTS_DIR":    str(RESULTS),
        "REPORTS_DIR":    str(REPORTS),
        "FLOW_SDC":       str(FLOW_DIR / "trio_logic.sdc"),
        "SLOW_LIB_FILES": platform_libraries(env, "slow"),
        "FAST_LIB_FILES": platform_libraries(env, "fast"),
    })
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS),
               "-exit", str(FLOW_DIR / "figures.tcl")]
    text = run(command, env, BUILD / "figures.log")
    figures = {}
    for match in re.finditer(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)\s*$", text, re.M):
        figures[match.group(1)] = float(match.group(2))
    needed = ["setup_slow", "setup_fast", "hold_slow", "hold_fast", "cells",
              "cell_area_um2", "core_area_um2", "utilisation_pct",
              "max_slew_violations", "max_capacitance_violations",
              "max_fanout_violations"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"figures not read from figures.log: {', '.join(missing)}")

    # A corner with no constrained path reports an infinite slack
    for name in ("setup_slow", "setup_fast", "hold_slow", "hold_fast"):
        if not abs(figures[name]) < 100:
            raise FlowError(f"{name} = {figures[name]} is not a path's slack")
    return figures


# ------------------------------------------------------------------------------
# Image of the routed block
# ------------------------------------------------------------------------------

def routed_image(env, png):
    odb = RESULTS / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"missing {odb}: run the flow first")
    png = Path(png).resolve()
    png.parent.mkdir(parents=True, exist_ok=True)
    env = dict(env)
    env.update({"RESULTS_DIR": str(RESULTS), "IMAGE_PNG": str(png), "IMAGE_WIDTH": "480"})
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(THREADS),
               "-exit", str(FLOW_DIR / "routed_image.tcl")]
    run(command, env, BUILD / "image.log")
    if not png.is_file():
        raise FlowError(f"{png} was not written")
    note(f"{png.relative_to(ROOT)}: {png.stat().st_size / 1024:.0f} kB")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="OpenROAD flow of trio_logic on ihp-sg13g2")
    parser.add_argument("--image", metavar="PNG",
                        help="only draw the routed block of the last run into PNG")
    args = parser.parse_args()

    if not (ROOT / "rtl" / f"{DESIGN}.sv").is_file():
        note(f"error: {ROOT} holds no rtl/{DESIGN}.sv")
        return 1

    try:
        if args.image:
            routed_image(environment(), args.image)
            return 0

        start = time.monotonic()
        if BUILD.exists():
            shutil.rmtree(BUILD)
        env = environment()
        make_flow(env)
        figures = timing_figures(env)
        violations = route_violations()
        wall = time.monotonic() - start
        children = os.times()
        cpu = children.children_user + children.children_system
    except FlowError as error:
        note(f"error: {error}")
        return 1

    for corner in ("slow", "fast"):
        note(f"{corner}: setup {figures[f'setup_{corner}']:.4f} ns, "
             f"hold {figures[f'hold_{corner}']:.4f} ns")
    note(f"cells {figures['cells']:.0f}, cell area {figures['cell_area_um2']:.0f} um2, "
         f"core {figures['core_area_um2']:.0f} um2, "
         f"utilisation {figures['utilisation_pct']:.1f} %")
    note(f"max slew, capacitance and fanout violations: "
         f"{figures['max_slew_violations']:.0f}, "
         f"{figures['max_capacitance_violations']:.0f}, "
         f"{figures['max_fanout_violations']:.0f}")
    note(f"wall {wall / 60:.1f} min, cpu {cpu / 60:.1f} min")

    setup = min(figures["setup_slow"], figures["setup_fast"])
    hold  = min(figures["hold_slow"], figures["hold_fast"])
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    status = main()
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# cpu_s {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    sys.exit(status)
