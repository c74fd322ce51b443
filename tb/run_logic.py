#!/usr/bin/env python3
# ==============================================================================
# run_logic.py   cocotb cases of the lane logic under Icarus
# ==============================================================================

import argparse
import json
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"

RTL = ["trio_pkg.sv", "sync2.sv", "reset_sync.sv", "reg_path.sv", "symbol_source.sv",
       "tx_gearbox.sv", "rx_gearbox.sv", "symbol_checker.sv", "vote_counter.sv",
       "zq_calibration.sv", "offset_trim.sv", "skew_search.sv", "registers.sv", "sequencer.sv",
       "word_prbs.sv", "word_mapper.sv", "word_demapper.sv", "word_checker.sv", "group_gearbox.sv",
       "group_framer.sv", "word_source.sv", "word_receiver.sv", "trio_logic.sv"]

CASES = ["skew_sweep", "step_sweep", "beyond_range", "zq_limits", "training_entry",
         "divider_phase", "idle_wake", "handshake", "trim_search", "trim_beyond", "word_mode", "code_error",
         "sync_hold"]
TRAINING_FIGURES = ["ac_code", "b_code", "zq_p", "zq_n", "train_clocks", "skew_fail", "cal_fail",
                    "skew_ps", "wake_clocks", "trim_ab", "trim_bc", "trim_ca", "trim_fail"]
LINK_RTL = RTL + ["deskew_fifo.sv", "link_registers.sv", "link_sequencer.sv", "link_source.sv", "link_deskew.sv",
                  "link_checker.sv", "trio_link.sv"]
LINK_CASES = ["link_channels", "link_skew", "link_fifo", "link_code_error"]

# Bench top, case module, sources and cases of each build
BENCHES = [("trio_tb", "logic_cases", RTL, CASES + ["training"]),
           ("link_tb", "link_cases", LINK_RTL, LINK_CASES)]
LINK_FIGURES = [("link_skew_range", "aligned_low_ui", "link_aligned_low_ui"),
                ("link_skew_range", "aligned_high_ui", "link_aligned_high_ui"),
                ("link_latency", "latency_clocks", "link_latency_clocks"),
                ("link_latency", "latency_max_clocks", "link_latency_max_clocks"),
                ("link_channels", "words", "link_words"),
                ("link_channels", "word_errors", "link_word_errors"),
                ("link_channels", "code_errors", "link_code_errors"),
                ("link_channels", "bring_up", "link_bring_up_clocks"),
                ("link_training", "bring_up", "link_train_clocks")]


class RunError(Exception):
    """A run that could not be made or read."""


def sources(rtl, top):
    files = [ROOT / "rtl" / name for name in rtl] + [TB / f"{top}.sv"]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise RunError(f"missing sources: {', '.join(missing)}")
    return files


def build(build_dir, top, rtl):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise RunError(f"cocotb is not installed for {sys.executable}")
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources(rtl, top), hdl_toplevel=top, build_args=["-g2012"],
                     build_dir=build_dir, always=True)
    except (SystemExit, Exception) as error:
        raise RunError(f"build failed: {error}")
    return runner


def simulate(runner, build_dir, top, module, cases, environment):
    results = build_dir / "cases.jsonl"
    if results.exists():
        results.unlink()
    xml = build_dir / "results.xml"
    environment = dict(environment, LOGIC_RESULTS=str(results), PYTHONDONTWRITEBYTECODE="1",
                       PYTHONPATH=os.pathsep.join(filter(None, [str(TB), str(ROOT),
                                                                 os.environ.get("PYTHONPATH")])))
    try:
        runner.test(hdl_toplevel=top, test_module=module, testcase=cases,
                    build_dir=build_dir, test_dir=build_dir, results_xml=str(xml), extra_env=environment)
    except SystemExit as error:
        raise RunError(f"simulation failed ({error.code})")
    if not xml.exists():
        raise RunError("the simulation left no results")
    tests = {}
    for case in ElementTree.parse(xml).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        tests[case.get("name")] = not failed
    records = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    return tests, records


def main():
    parser = argparse.ArgumentParser(description="cocotb cases of the lane logic around the model")
    parser.add_argument("--params", default=str(ROOT / "tests" / "cases" / "model_nominal.json"))
    parser.add_argument("--cases", default=None, help="comma-separated case names, or all")
    parser.add_argument("--report", help="JSON report file")
    parser.add_argument("--channel", help="training case on a named channel or three lengths in cm")
    parser.add_argument("--zq-ohm", type=float)
    parser.add_argument("--cal-offset-mv", type=float)
    parser.add_argument("--responses", help="channel responses of a corner (model/blocks.py), in place of the nominal ones")
    parser.add_argument("--comparator-offset-mv",
                        help="offsets of the AB, BC and CA comparators, with commas, in place of the "
                             "params file's comparator.offset_mv (0 where it has none)")
    parser.add_argument("--every-slot", action="store_true",
                        help="pass the slots of reset, calibration and training through the model too")
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    args = parser.parse_args()

    training_run = (args.channel is not None or args.zq_ohm is not None or args.cal_offset_mv is not None
                    or args.comparator_offset_mv is not None)
    if args.cases in (None, ""):
        cases = ["training"] if training_run else CASES + LINK_CASES
    elif args.cases == "all":
        cases = CASES + LINK_CASES
    else:
        cases = [name.strip() for name in args.cases.split(",") if name.strip()]
    unknown = [name for name in cases if name not in CASES + LINK_CASES + ["training"]]
    if unknown:
        print(f"run_logic: unknown cases {', '.join(unknown)}", file=sys.stderr)
        return 2

    params_path = Path(args.params).resolve()
    environment = {"LOGIC_PARAMS": str(params_path)}
    if args.channel is not None:
        environment["LOGIC_CHANNEL"] = args.channel
    if args.zq_ohm is not None:
        environment["LOGIC_ZQ_OHM"] = repr(args.zq_ohm)
    if args.cal_offset_mv is not None:
        environment["LOGIC_CAL_OFFSET_MV"] = repr(args.cal_offset_mv)
    if args.responses is not None:
        if not Path(args.responses).is_file():
            print(f"run_logic: no channel responses {args.responses}", file=sys.stderr)
            return 2
        environment["LOGIC_RESPONSES"] = str(Path(args.responses).resolve())
    if args.comparator_offset_mv is not None:
        try:
            offsets = [float(value) for value in args.comparator_offset_mv.split(",")]
        except ValueError:
            offsets = []
        if len(offsets) != 3:
            print("run_logic: --comparator-offset-mv takes three numbers", file=sys.stderr)
            return 2
        environment["LOGIC_COMPARATOR_OFFSET_MV"] = ",".join(repr(value) for value in offsets)
    if args.every_slot:
        environment["LOGIC_EVERY_SLOT"] = "1"

    build_dir = Path(args.build).resolve()
    try:
        sys.path.insert(0, str(ROOT))
        from model import ModelError, params
        try:
            figures = params.load(params_path)
        except ModelError as error:
            raise RunError(f"params {params_path}: {error}")
        if "LOGIC_COMPARATOR_OFFSET_MV" not in environment and "offset_mv" in figures["comparator"]:
            environment["LOGIC_COMPARATOR_OFFSET_MV"] = ",".join(repr(value) for value in
                                                                 figures["comparator"]["offset_mv"])
        if "trim_step_mv" in figures["comparator"]:
            environment["LOGIC_TRIM_STEP_MV"] = repr(figures["comparator"]["trim_step_mv"])
        tests, records = {}, []
        for top, module, rtl, names in BENCHES:
            chosen = [name for name in cases if name in names]
            if not chosen:
                continue
            folder = build_dir if top == "trio_tb" else build_dir / "link"
            runner = build(folder, top, rtl)
            found, written = simulate(runner, folder, top, module, chosen, environment)
            tests.update(found)
            records += written
    except RunError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 2

    # A case that crashed before its record counts as failed, and the run as broken
    failures, crashed = 0, []
    for name in cases:
        # A sweep's summary repeats its cases' verdicts, so it is not counted again
        own = [entry for entry in records if entry["test"] == name and not entry["case"].endswith("_summary")]
        if name not in tests:
            crashed.append(name)
            continue
        if not tests[name] and not own:
            crashed.append(name)
            continue
        failures += sum(not entry["passed"] for entry in own)
        if not tests[name] and all(entry["passed"] for entry in own):
            failures += 1
    failures += len(crashed)

    for entry in records:
        figures = " ".join(f"{key}={value}" for key, value in entry.items() if key not in ("case", "test", "passed"))
        print(f"case {entry['case']:32s} {'pass' if entry['passed'] else 'FAIL'}  {figures}")
    for name in crashed:
        print(f"case {name:32s} FAIL  crashed or did not run")

    if args.report:
        Path(args.report).write_text(json.dumps({"params": str(params_path), "cases": cases,
                                                 "records": records, "crashed": crashed,
                                                 "failures": failures}, indent=1) + "\n")

    summaries = [entry for entry in records if entry["case"].endswith("_summary")]
    if summaries:
        print(f"worst_skew_ps = {max(entry['worst_skew_ps'] for entry in summaries):.2f}")
        print(f"train_clocks_max = {max(entry['longest_train_clocks'] for entry in summaries)}")
    for case, key, name in LINK_FIGURES:
        entry = next((entry for entry in records if entry["case"] == case), None)
        if entry is not None and entry.get(key) is not None:
            print(f"{name} = {entry[key]}")
    print(f"failures = {failures}")
    trained = [entry for entry in records if entry["case"] == "training"]
    if trained:
        for key in TRAINING_FIGURES:
            if trained[0].get(key) is not None:
                print(f"{key} = {trained[0][key]}")
    return 2 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
