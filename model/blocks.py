# ==============================================================================
# blocks.py   block figures of one corner for the model
# ==============================================================================

import argparse
import json
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from model import spice

ROOT = spice.ROOT

UI_PS = 800.0
DRIVER_CODE = 3
TRIM_CODES = range(8)
TRIM_LEVELS = range(1, 32)       # comparator trim from -15 to +15 steps, level 16 untrimmed
LINE_CODES = range(32)
CHANNELS = ("matched", "b_long", "ac_long", "b_long_2cm")


class BlockError(Exception):
    """A block bench that could not be run or read."""


# ------------------------------------------------------------------------------
# Benches and the figures read from each
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    name: str
    deck: str
    figures: tuple
    cost: float = 60.0          # CPU seconds at tt, for the order of the runs
    spread: str = ""            # figure whose mismatch spread the model takes
    settings: tuple = ()        # bench parameters that leave out what the model does not read


BENCHES = [
    Bench("serializer", "serializer_tb.sp",
          tuple(f"t_slot{slot}_{edge}_ps" for slot in range(4) for edge in ("rise", "fall")), cost=10,
          settings=(("windows", 0),)),
    Bench("delay", "delay_line_tb.sp",
          tuple(f"d1{edge}_c{code:02d}_ps" for edge in "rf" for code in LINE_CODES), cost=83),
    Bench("driver", "driver_tb.sp",
          ("level_low_mv", "level_mid_mv", "level_high_mv", "z_low_ohm", "z_mid_ohm", "z_high_ohm",
           "delay_lh_ps", "delay_hl_ps", "edge_rise_ps", "edge_fall_ps", "enable_ps")
          + tuple(f"z_{level}_c{code}_ohm" for level in ("low", "high") for code in TRIM_CODES), cost=25),
    Bench("comparator", "comparator_tb.sp",
          ("delay_cm036_ps", "delay_cm060_ps", "delay_cm084_ps", "delay_od300_ps",
           "delay_cm060_rise_ps", "delay_cm060_fall_ps", "wake_ps",
           "delay_od020_ps", "delay_od040_ps", "delay_od160_ps",
           "single_inp_rise_ps", "single_inp_fall_ps", "single_inn_rise_ps", "single_inn_fall_ps",
           "single_inp_split_ps", "single_inn_split_ps")
          + tuple(f"delay_cm{cm}_{case}_ps" for case in ("after630", "od630") for cm in ("036", "060", "084")),
          cost=53),
    # The comparator's offset and its move at every trim, at the level that the
    # trim is searched at
    Bench("comparator_trim", "comparator_offset_tb.sp",
          ("offset_untrimmed_mv",) + tuple(f"offset_level{level}_mv" for level in TRIM_LEVELS), cost=5,
          spread="offset_untrimmed_mv", settings=(("curve", 1),)),
    Bench("cdr", "cdr_tb.sp", ("delay_ps", "mask_ps", "setup_ps", "hold_ps", "clock_to_out_ps"), cost=75),
    Bench("deserializer", "deserializer_tb.sp", ("q_clk_to_out_ps",), cost=60),
    Bench("pd", "phase_detector_tb.sp",
          ("threshold_rise_ps", "threshold_fall_ps", "half_shift_rise_ps", "half_shift_fall_ps"), cost=60),
    Bench("zq_cal", "zq_cal_tb.sp",
          ("zq_ohm", "round_mv", "offset_mv", "settle_ns")
          + tuple(f"z{side}_ohm_c{code}" for side in "pn" for code in TRIM_CODES), cost=66,
          spread="offset_mv"),
]

# Offset spreads need mismatch samples (--samples), which cost about an hour
# of CPU at a corner. Without them the tt figures of one such run stand in at
# every corner, rounded up, and the params file's source names them.
COMPARATOR_OFFSET_STAND_IN = (29.2, "29.2 mV, 3 sigma of 20 mismatch samples at tt and 0.60 V (--samples 20)")
ZQ_OFFSET_STAND_IN = (2.3, "2.3 mV, 3 sigma of 20 mismatch samples at tt (--samples 20)")


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    header: str
    netlist: str
    vdd: float
    folder: Path
    origin: str
    seed: str = ""


def corner_from_environment(asked):
    """The corner that signoff gives a command bench, or one built from its name."""
    if os.environ.get("SIGNOFF_HEADER"):
        for key in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
            if not os.environ.get(key):
                raise BlockError(f"SIGNOFF_HEADER is set but {key} is not")
        name = os.environ["SIGNOFF_CORNER"]
        if asked and asked != name:
            raise BlockError(f"--corner {asked} differs from SIGNOFF_CORNER {name}")
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        try:
            netlist = spice.simulation_netlist(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                              os.environ.get("SIGNOFF_WIRE_CAP"))
        except spice.SpiceError as error:
            raise BlockError(str(error)) from None
        return Corner(name, header, netlist, float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"]),
                      "signoff command bench", os.environ.get("SIGNOFF_SEED", ""))
    if not asked:
        raise BlockError("no corner: give --corner outside signoff")
    try:
        header, vdd = spice.corner_header(asked)
    except spice.SpiceError as error:
        raise BlockError(str(error)) from None
    cells = list(dict.fromkeys(list(spice.CELLS) + ["zq_cal"]))
    try:
        netlist = spice.simulation_netlist(spice.cells_netlist(cells), spice.corner_wire_cap(asked))
    except spice.SpiceError as error:
        raise BlockError(str(error)) from None
    return Corner(asked, header, netlist, vdd, ROOT / "build" / "blocks" / asked, "model/spice.py corner_header")


def mismatch_header(header, seed):
    """The corner's model lines with the kit's mismatch sections and a seed, as signoff draws a sample."""
    text, sections = re.subn(r"(?im)^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_[a-z]+)\s*$", r"\1_mismatch", header)
    text, seeds = re.subn(r"(?im)^(\.option\s+seed=)\d+", rf"\g<1>{seed}", text)
    if sections != 5 or seeds != 1:
        raise BlockError(f"the header holds {sections} of the 5 model sections that have mismatch "
                         f"and {seeds} seed options, so no sample can be drawn from it")
    return text


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_bench(bench, corner, seed=None, overrides=None):
    """Figures and CPU seconds of one bench at the corner, or of one mismatch sample of it.

    overrides sets the bench's own parameters (for example the driver's trim
    codes), after its defaults, so that they win.
    """
    source = ROOT / "benches" / bench.deck
    name = bench.name if seed is None else f"{bench.name}_sample{seed}"
    if overrides:
        name += "_" + "_".join(f"{key}{value}" for key, value in overrides.items())
    folder = corner.folder / name
    header = corner.header if seed is None else mismatch_header(corner.header, seed)
    bench_text = source.read_text()
    settings = dict(bench.settings) | (overrides or {})
    try:
        deck = spice.deck_text(bench_text, header, spice.used_cells(corner.netlist, bench_text),
                               f"{name} at {corner.name}", source.parent, settings)
    except spice.SpiceError as error:
        raise BlockError(str(error)) from None
    text, cpu, status = spice.run(deck, folder, name)
    where = f"bench {name} at {corner.name} ({folder / (name + '.log')})"
    if status != 0:
        raise BlockError(f"{where}: ngspice exit code {status}")
    wanted = (bench.spread,) if seed is not None else bench.figures or tuple(spice.parse_figures(text))
    try:
        return spice.read_figures(text, wanted, where), cpu
    except spice.SpiceError as error:
        raise BlockError(str(error)) from None


def run_channel(name, corner):
    """Responses of one channel at the corner, and the seconds that the run took."""
    try:
        from model import ModelError, channel
    except ImportError as error:
        raise BlockError(f"channel {name}: the model's channel module does not load ({error})") from None

    start = time.time()
    try:
        found = channel.responses(corner.header, corner.netlist, name, corner.folder / "channel" / name)
    except ModelError as error:
        raise BlockError(f"channel {name} at {corner.name}: {error}") from None
    return found, time.time() - start


def run_all(corner, jobs=1, channels=(), samples=0):
    """Bench figures, channel responses, mismatch spreads and seconds of each run.

    Samples are drawn with the seeds 1 to samples, as signoff numbers them.
    """
    chosen = list(BENCHES)
    missing = [bench.deck for bench in chosen if not (ROOT / "benches" / bench.deck).exists()]
    if missing:
        raise BlockError(f"no bench {', '.join(missing)}")

    # Longest runs first, so that a few jobs finish together
    chosen.sort(key=lambda bench: -bench.cost)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {("bench", bench.name, None): pool.submit(run_bench, bench, corner) for bench in chosen}
        futures |= {("channel", name, None): pool.submit(run_channel, name, corner) for name in channels}
        futures |= {("sample", bench.name, seed): pool.submit(run_bench, bench, corner, seed)
                    for bench in chosen if bench.spread for seed in range(1, samples + 1)}
    errors, figures, responses, drawn, seconds = [], {}, {}, {}, {}
    for (kind, name, seed), future in futures.items():
        try:
            result, seconds[f"{kind} {name}" + (f" {seed}" if seed else "")] = future.result()
        except BlockError as error:
            errors.append(str(error))
            continue
        if kind == "bench":
            figures[name] = result
        elif kind == "channel":
            responses[name] = result
        else:
            drawn.setdefault(name, []).extend(result.values())
    if errors:
        raise BlockError("\n".join(errors))
    spreads = {name: spread_of(values, name) for name, values in drawn.items()}
    return figures, responses, spreads, seconds


def spread_of(values, name):
    """Three standard deviations of a figure over its samples."""
    if len(values) < 2 or len(set(values)) == 1:
        raise BlockError(f"bench {name}: {len(values)} samples gave one value, so nothing shows that mismatch acts")
    average = mean(values)
    return 3 * math.sqrt(sum((value - average) ** 2 for value in values) / (len(values) - 1))


# ------------------------------------------------------------------------------
# Params
# ------------------------------------------------------------------------------

def mean(values):
    values = list(values)
    return round(sum(values) / len(values), 6)


def params_of(figures, corner, spreads=None, samples=0):
    """The params file of the model from the bench figures of one corner, and any mismatch spreads."""
    for bench in BENCHES:
        absent = [name for name in bench.figures if name not in figures.get(bench.name, {})]
        if absent:
            raise BlockError(f"bench {bench.name}: no figure {', '.join(absent)}")

    serializer = figures["serializer"]
    delay = figures["delay"]
    driver = figures["driver"]
    comparator = figures["comparator"]
    trim = figures["comparator_trim"]
    cdr = figures["cdr"]
    pd = figures["pd"]
    zq_cal = figures["zq_cal"]

    params = {
        "corner": corner.name,
        "vdd": corner.vdd,
        "ui_ps": UI_PS,
        "driver": {
            "codes": {"zq_p": DRIVER_CODE, "zq_n": DRIVER_CODE},
            "ohm_p": [driver[f"z_high_c{code}_ohm"] for code in TRIM_CODES],
            "ohm_n": [driver[f"z_low_c{code}_ohm"] for code in TRIM_CODES],
            "ohm": {level: driver[f"z_{level}_ohm"] for level in ("high", "mid", "low")},
            "delay_ps": {"rise": driver["delay_lh_ps"], "fall": driver["delay_hl_ps"]},
            "edge_ps": {"rise": driver["edge_rise_ps"], "fall": driver["edge_fall_ps"]},
            "levels_mv": {level: driver[f"level_{level}_mv"] for level in ("low", "mid", "high")},
        },
        "serializer": {"delay_ps": {edge: mean(serializer[f"t_slot{slot}_{edge}_ps"] for slot in range(4))
                                    for edge in ("rise", "fall")}},
        "delay_line": {"rise_ps": [delay[f"d1r_c{code:02d}_ps"] for code in LINE_CODES],
                       "fall_ps": [delay[f"d1f_c{code:02d}_ps"] for code in LINE_CODES]},
        "comparator": {
            "delay_ps": {"cm036": comparator["delay_cm036_ps"], "cm060": comparator["delay_cm060_ps"],
                         "cm084": comparator["delay_cm084_ps"], "od300": comparator["delay_od300_ps"]},
            "rise_fall_ps": round(comparator["delay_cm060_rise_ps"] - comparator["delay_cm060_fall_ps"], 6),
            "offset_mv_3sigma": COMPARATOR_OFFSET_STAND_IN[0],
            "offset_mv": [trim["offset_untrimmed_mv"]] * 3,
            "trim_step_mv": round((trim["offset_level1_mv"] - trim["offset_level31_mv"]) / 30, 6),
            "trim_curve_mv": [round(trim[f"offset_level{level}_mv"] - trim["offset_level16_mv"], 6)
                              for level in TRIM_LEVELS],
            "overdrive_ps": {"od020": comparator["delay_od020_ps"], "od040": comparator["delay_od040_ps"],
                             "od080": comparator["delay_cm060_ps"], "od160": comparator["delay_od160_ps"],
                             "od300": comparator["delay_od300_ps"]},
            "after630_ps": {f"cm{cm}": comparator[f"delay_cm{cm}_after630_ps"] for cm in ("036", "060", "084")},
            "od630_ps": {f"cm{cm}": comparator[f"delay_cm{cm}_od630_ps"] for cm in ("036", "060", "084")},
            "single_ps": {"inp_rise": comparator["single_inp_rise_ps"], "inp_fall": comparator["single_inp_fall_ps"],
                          "inn_rise": comparator["single_inn_rise_ps"], "inn_fall": comparator["single_inn_fall_ps"],
                          "inp_split": comparator["single_inp_split_ps"],
                          "inn_split": comparator["single_inn_split_ps"]},
        },
        "cdr": {key: cdr[key] for key in ("delay_ps", "mask_ps", "setup_ps", "hold_ps", "clock_to_out_ps")},
        "phase_detector": {"threshold_rise_ps": pd["threshold_rise_ps"],
                           "threshold_fall_ps": pd["threshold_fall_ps"],
                           "half_shift_ps": mean((pd["half_shift_rise_ps"], pd["half_shift_fall_ps"]))},
        "zq_cal": {"zq_ohm": zq_cal["zq_ohm"],
                   "zp_ohm": [zq_cal[f"zp_ohm_c{code}"] for code in TRIM_CODES],
                   "zn_ohm": [zq_cal[f"zn_ohm_c{code}"] for code in TRIM_CODES],
                   "round_mv": zq_cal["round_mv"], "offset_mv_3sigma": ZQ_OFFSET_STAND_IN[0],
                   "settle_ns": zq_cal["settle_ns"]},
        "deserializer": {"clock_to_out_ps": figures["deserializer"]["q_clk_to_out_ps"]},
    }

    # Analog settle after wake: the slower of the comparator's and the driver's enable.
    # zq_cal stays out of it, because a wake keeps the codes and does not calibrate.
    params["settle_ns"] = max(comparator["wake_ps"], driver["enable_ps"]) / 1000

    # Offset spreads
    spreads = spreads or {}
    measured, stand_ins = [], []
    if "comparator_trim" in spreads:
        params["comparator"]["offset_mv_3sigma"] = spreads["comparator_trim"]
        measured.append("comparator")
    else:
        stand_ins.append(f"comparator offset_mv_3sigma: {COMPARATOR_OFFSET_STAND_IN[1]}")
    if "zq_cal" in spreads:
        params["zq_cal"]["offset_mv_3sigma"] = spreads["zq_cal"]
        measured.append("zq_cal")
    else:
        stand_ins.append(f"zq_cal offset_mv_3sigma: {ZQ_OFFSET_STAND_IN[1]} (the bench's offset without "
                         f"mismatch is {zq_cal['offset_mv']:.3g} mV)")

    source = [f"model/blocks.py at {corner.name} ({describe(corner.header)}; {corner.origin}), "
              f"schematic netlists, benches {', '.join(figures)}"]
    if corner.seed:
        source.append(f"mismatch sample {corner.seed}")
    source.append("serializer delay is the mean of its four slots; phase_detector half_shift_ps is the mean of "
                  "both arbiters; settle_ns is the slower of comparator wake_ps and driver enable_ps; comparator "
                  "offset_mv is the offset bench's untrimmed offset without mismatch at half the supply, the same "
                  "for all three, and trim_curve_mv its offset at each trim less the untrimmed one")
    if measured:
        source.append(f"offset_mv_3sigma of {' and '.join(measured)} is 3 standard deviations of the untrimmed "
                      f"offset over {samples} mismatch samples (seeds 1 to {samples})")
    source += [f"stand-in, {line}" for line in stand_ins]
    params["source"] = "; ".join(source)
    return params


def describe(header):
    """Sections, temperature and parameters of a header, in a few words."""
    words = [line.split()[-1] for line in header.splitlines() if spice.LIBRARY.match(line)]
    words += [line.split(None, 1)[1].strip() + " C" for line in header.splitlines() if re.match(r"\s*\.temp\s", line)]
    words += [line.split(None, 1)[1].strip() for line in header.splitlines() if spice.PARAM.match(line)]
    return ", ".join(dict.fromkeys(words))


def save(params, path):
    from model import ModelError
    from model import params as schema

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        schema.save(params, path)
    except ModelError as error:
        raise BlockError(f"params of {params.get('corner')}: {error}") from None


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def channels_path(out):
    out = Path(out)
    return out.with_name(out.stem + "_channels.npz")


def build(corner_name=None, out=None, jobs=1, folder=None, channels=CHANNELS, samples=0):
    """Measure the corner and write its params file and channel responses; returns params and timing."""
    corner = corner_from_environment(corner_name)
    if folder:
        corner.folder = Path(folder)
    corner.folder.mkdir(parents=True, exist_ok=True)
    start, before = time.time(), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures, responses, spreads, seconds = run_all(corner, jobs, channels, samples)
    params = params_of(figures, corner, spreads, samples)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    (corner.folder / "figures.json").write_text(json.dumps(
        {"corner": corner.name, "figures": figures, "spreads": spreads, "seconds": seconds, "cpu_s": cpu},
        indent=1) + "\n")
    if out:
        save(params, out)
        if responses:
            from model import channel

            channel.save(responses, channels_path(out),
                         f"Generated by model/blocks.py at {corner.name}: open-circuit impedances of pads, flex, "
                         f"Y termination and comparator inputs from ngspice S-parameter runs of "
                         f"{', '.join(responses)}.")
    return params, seconds, cpu, time.time() - start


def main():
    parser = argparse.ArgumentParser(description="Measure the blocks at one corner and write the model's params.")
    parser.add_argument("--corner", default=None, help="tt, ss or ff; under signoff SIGNOFF_CORNER")
    parser.add_argument("--out", required=True, help="params file to write")
    parser.add_argument("--jobs", type=int, default=1, help="benches run at once")
    parser.add_argument("--folder", help="run folder; under signoff SIGNOFF_DIR, else build/blocks/CORNER")
    parser.add_argument("--channels", default=",".join(CHANNELS),
                        help="channels whose responses are written beside the params file, with commas; "
                             "'none' for none")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples of the comparator and zq_cal offsets; 0 takes the stand-ins")
    args = parser.parse_args()
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples takes 0, or 2 or more")
    channels = [] if args.channels == "none" else [name for name in args.channels.split(",") if name]
    try:
        params, seconds, cpu, wall = build(args.corner, args.out, args.jobs, args.folder, channels, args.samples)
    except BlockError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    for name, spent in seconds.items():
        print(f"# {name:22s} {spent:7.1f} s", file=sys.stderr)
    print(f"# {params['corner']}: {cpu:.1f} CPU s, {wall:.1f} s wall, {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
