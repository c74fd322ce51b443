#!/usr/bin/env python3
# ==============================================================================
# model_bench.py   model of one corner with the logic in the loop
# ==============================================================================

import argparse
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ModelError, blocks, measure, spice     # noqa: E402
from model import channel as model_channel      # noqa: E402
from model import lane as model_lane            # noqa: E402
from model import params as model_params        # noqa: E402

CHANNELS       = ("matched", "b_long", "ac_long", "b_long_2cm")
OFFSET_SAMPLES = 20
OFFSET_SEED    = 7


class BenchError(Exception):
    """A step of the model bench that could not run."""


# ------------------------------------------------------------------------------
# Logic on the model
# ------------------------------------------------------------------------------

class Logic:
    """The logic's cocotb cases, run against this corner's params and channel responses."""

    def __init__(self, parameters, responses, folder):
        self.parameters, self.responses, self.folder = parameters, responses, folder
        self.runs = 0

    def run(self, name, options, wanted):
        self.runs += 1
        build = self.folder / "logic" / name
        report = self.folder / "logic" / f"{name}.json"
        build.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, str(ROOT / "tb" / "run_logic.py"), "--params", str(self.parameters),
                   "--responses", str(self.responses), "--build", str(build), "--report", str(report)]
        result = subprocess.run(command + list(options), cwd=ROOT, capture_output=True, text=True)
        log = self.folder / "logic" / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"logic run {name} failed (exit {result.returncode}), see {log}")
        try:
            return spice.printed_figures(result.stdout, wanted)
        except spice.SpiceError as error:
            raise BenchError(f"logic run {name}: {error}, see {log}") from None


# ------------------------------------------------------------------------------
# Driver at the calibrated codes
# ------------------------------------------------------------------------------

DRIVER = blocks.Bench("driver_codes", "driver_tb.sp", ("z_low_ohm", "z_mid_ohm", "z_high_ohm"))

# Comparator offset before the trim, one mismatch sample a run
OFFSET = blocks.Bench("comparator_offset", "comparator_offset_tb.sp", ("offset_untrimmed_mv",),
                      spread="offset_untrimmed_mv")


def driver_at(corner, zq_p, zq_n):
    """High, mid and low impedance from the driver bench rerun at the codes picked."""
    figures, _ = blocks.run_bench(DRIVER, corner, overrides={"code_p": zq_p, "code_n": zq_n})
    return {level: figures[f"z_{level}_ohm"] for level in ("high", "mid", "low")}


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def print_figure(name, value):
    print(f"{name} = {measure.decimal(float(value))}")


def main():
    parser = argparse.ArgumentParser(description="Block figures, model and logic at one corner.")
    parser.add_argument("--corner", default=None, help="tt, ss or ff; under signoff SIGNOFF_CORNER")
    parser.add_argument("--folder", help="run folder; under signoff SIGNOFF_DIR")
    parser.add_argument("--jobs", type=int, default=2, help="block benches and logic runs at once")
    parser.add_argument("--params", help="an earlier run's params file, in place of measuring the blocks "
                                         "(its channel responses beside it)")
    args = parser.parse_args()

    try:
        corner = blocks.corner_from_environment(args.corner)
    except blocks.BlockError as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    folder = Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner.name)
    folder.mkdir(parents=True, exist_ok=True)
    corner.folder = folder / "blocks"
    parameters = Path(args.params) if args.params else folder / "params.json"
    responses = blocks.channels_path(parameters)

    try:
        # Block figures and channel responses of this corner
        if args.params:
            print(f"# block figures from {parameters}, not measured in this run")
        else:
            blocks.build(corner.name if not os.environ.get("SIGNOFF_HEADER") else None, parameters, args.jobs,
                         corner.folder, CHANNELS)
        figures = model_params.load(parameters)
        logic = Logic(parameters, responses, folder)

        # Training on b_long_2cm, then idle and wake with the codes kept
        trained = logic.run("b_long_2cm", ["--channel", "b_long_2cm"],
                            ["ac_code", "b_code", "zq_p", "zq_n", "train_clocks", "skew_fail", "cal_fail",
                             "wake_clocks", "failures"])
        print_figure("wake_clocks", trained["wake_clocks"])

        # Training on b_long, for its codes
        trained_b_long = logic.run("b_long", ["--channel", "b_long"], ["ac_code", "b_code", "skew_fail", "failures"])

        # Calibration with the comparator's offset in each sign, then the driver at the codes picked
        offset = figures["zq_cal"]["offset_mv_3sigma"]
        calibrated = []
        for sign in (1, -1):
            result = logic.run(f"calibration_{'plus' if sign > 0 else 'minus'}",
                               ["--channel", "matched", f"--cal-offset-mv={sign * offset:g}"],
                               ["zq_p", "zq_n", "cal_fail"])
            impedance = driver_at(corner, int(result["zq_p"]), int(result["zq_n"]))
            calibrated.append({"offset_mv": sign * offset, "zq_p": int(result["zq_p"]),
                               "zq_n": int(result["zq_n"]), "cal_fail": int(result["cal_fail"]), **impedance})
        for entry in calibrated:
            print(f"# calibration with {entry['offset_mv']:+g} mV: zq_p {entry['zq_p']} zq_n {entry['zq_n']} "
                  f"cal_fail {entry['cal_fail']}: high {entry['high']:.1f} mid {entry['mid']:.1f} "
                  f"low {entry['low']:.1f} ohm")
        for entry in calibrated:
            for level in ("high", "mid", "low"):
                print_figure("driver_ohm", entry[level])
        print_figure("cal_fail", max(entry["cal_fail"] for entry in calibrated))

        # Training over -140 to +140 ps of B skew on the matched channel
        sweep = logic.run("skew_sweep", ["--cases", "skew_sweep"], ["train_clocks_max", "worst_skew_ps",
                                                                     "failures"])
        print_figure("train_clocks", sweep["train_clocks_max"])
        print_figure("sweep_skew_ps", sweep["worst_skew_ps"])
        print_figure("sweep_failures", sweep["failures"])

        # Edge spread on b_long_2cm before and after correction
        def lane_on(channel):
            return model_lane.LaneModel(figures, channel=channel, responses=model_channel.load(channel, responses))

        model = lane_on("b_long_2cm")
        codes = (int(trained["ac_code"]), int(trained["b_code"]))
        before, after = model.eye(0, 0), model.eye(*codes)
        print(f"# b_long_2cm trained to ac_code {codes[0]}, b_code {codes[1]}; model eye "
              f"{before['eye_width_ps']:.1f} ps before and {after['eye_width_ps']:.1f} ps after; "
              "no noise and no random jitter")
        print_figure("jitter_before_ps", before["jitter_pp_ps"])
        print_figure("jitter_after_ps", after["jitter_pp_ps"])
        print_figure("train_skew_ps", model.skew(*codes)["worst"])

        # Skew-induced part: the spread less the matched trio's at codes 0, 0
        matched = lane_on("matched").eye(0, 0)["jitter_pp_ps"]
        long_model = lane_on("b_long")
        long_codes = (int(trained_b_long["ac_code"]), int(trained_b_long["b_code"]))
        long_before, long_after = long_model.eye(0, 0), long_model.eye(*long_codes)
        print(f"# matched trio spread {matched:.1f} ps at codes 0, 0; b_long trained to ac_code {long_codes[0]}, "
              f"b_code {long_codes[1]} (skew_fail {int(trained_b_long['skew_fail'])}); no noise and no random jitter")
        print_figure("skew_jitter_before_ps", before["jitter_pp_ps"] - matched)
        print_figure("skew_jitter_after_ps", after["jitter_pp_ps"] - matched)
        print_figure("skew_jitter_b_long_before_ps", long_before["jitter_pp_ps"] - matched)
        print_figure("skew_jitter_b_long_after_ps", long_after["jitter_pp_ps"] - matched)

        # Margin of the cdr delay on b_long_2cm at the trained codes
        scan = model.margin_scan(*codes)
        print(f"# margin scan of the cdr delay on b_long_2cm at ac_code {codes[0]}, b_code {codes[1]}: estimate "
              f"with no noise and {scan['jitter_ps']:g} ps rms Gaussian jitter on a data edge less its clocking "
              f"edge, symbol error ratio below {scan['target']:g}")
        print_figure("margin_delay_ps", scan["delay_ps"])
        print_figure("margin_early_ps", scan["early_ps"])
        print_figure("margin_late_ps", scan["late_ps"])

        # Skew after the trim and training, with comparator offsets drawn at
        # the mean and spread of this corner's own mismatch samples
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            samples = list(pool.map(lambda seed: blocks.run_bench(OFFSET, corner, seed)[0]["offset_untrimmed_mv"],
                                    range(1, OFFSET_SAMPLES + 1)))
        offset_mean = float(np.mean(samples))
        spread = float(np.std(samples, ddof=1))
        print(f"# untrimmed comparator offset at 0.60 V over {OFFSET_SAMPLES} mismatch samples (seeds 1 to "
              f"{OFFSET_SAMPLES}, comparator offset bench)")
        print_figure("offset_mean_mv", offset_mean)
        print_figure("offset_3sigma_mv", 3 * spread)
        draws = np.random.default_rng(OFFSET_SEED).normal(offset_mean, spread, (OFFSET_SAMPLES, 3))

        def offset_run(index, offsets):
            return logic.run(f"offsets_{index:02d}",
                             ["--channel", "b_long_2cm",
                              "--comparator-offset-mv=" + ",".join(f"{value:.3f}" for value in offsets)],
                             ["ac_code", "b_code", "skew_ps"])

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(offset_run, range(len(draws)), draws))
        worst = max(abs(result["skew_ps"]) for result in results)
        print(f"# {OFFSET_SAMPLES} draws of three comparator offsets, seed {OFFSET_SEED}, {offset_mean:.2f} mV "
              f"mean and {spread:.2f} mV rms, each trimmed by the logic on the model")
        print_figure("offset_skew_ps", worst)
    except (BenchError, blocks.BlockError, ModelError, measure.MeasureError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    (folder / "calibration.json").write_text(json.dumps(calibrated, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    status = main()
    print(spice.cpu_line())
    sys.exit(status)
