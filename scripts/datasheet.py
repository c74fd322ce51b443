#!/usr/bin/env python3
# ==============================================================================
# datasheet.py   datasheet from a sign-off run and the committed plots
# ==============================================================================

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import ModelError, spice             # noqa: E402
from model import channel as model_channel      # noqa: E402
from model import lane as model_lane            # noqa: E402
from model import params as model_params        # noqa: E402

CONFIGS = ("lane", "crossings", "skewed", "delay_line")
CORNERS = ("tt", "ss", "ff")
UI_PS = 800.0

PLOTS = [
    ("channel_loss.png", "Insertion loss of the four flex channels (channel/plot_loss.py, RLGC model)"),
    ("eye_comparators.png", "Comparator outputs folded on one UI (scripts/plot_lane.py from a make lane run at tt, "
                            "transistors, named in the plot)"),
    ("training_trace.png", "Arbiter reads of the training search (scripts/plot_lane.py, same run)"),
    ("margin_scan.png", "Margin scan of the cdr delay at each corner (this generator, model of this run)"),
    ("layout_delay_line.png", "Delay line layout, both paths and the code buffers (layout/delay_line.py)"),
    ("logic_routed.png", "Routed logic (flow/run_flow.py --image)"),
]

PINS = [
    ("tx_lane", "da1_0 .. dc2_3", "in", "serializer inputs, four slots for each half (1, 2) of each wire (a, b, c)"),
    ("tx_lane", "ck0, ck90, ck180, ck270", "in", "four 312.5 MHz phases, one slot apart"),
    ("tx_lane", "ac_code0 .. ac_code4", "in", "delay code of wires A and C"),
    ("tx_lane", "b_code0 .. b_code4", "in", "delay code of wire B"),
    ("tx_lane", "en", "in", "drivers enabled"),
    ("tx_lane", "zq_p0 .. zq_p2, zq_n0 .. zq_n2", "in", "driver trim codes, pull-up and pull-down"),
    ("tx_lane", "a, b, c", "out", "wire pads"),
    ("tx_lane", "vdd, vss", "supply", "1.2 V and ground"),
    ("rx_lane", "a, b, c", "in", "wire pads"),
    ("rx_lane", "en", "in", "comparators, clock recovery and deserializer enabled"),
    ("rx_lane", "rst", "in", "deserializer divider reset"),
    ("rx_lane", "half", "in", "half a delay step added to the phase detector's CA input"),
    ("rx_lane", "trim_ab0 .. 4, trim_bc0 .. 4, trim_ca0 .. 4", "in",
     "comparator offset trims, bits 0 to 3 the steps and bit 4 the sign (1 moves the output toward high)"),
    ("rx_lane", "ab, bc, ca", "out", "comparator outputs"),
    ("rx_lane", "rclk", "out", "recovered symbol clock"),
    ("rx_lane", "late_rise, late_fall", "out", "arbiter decisions, 1 when CA leads BC"),
    ("rx_lane", "q0 .. q11", "out", "deserializer word, bit 4 * s + k for sample k of stream s (ab, bc, ca)"),
    ("rx_lane", "clk312", "out", "deserializer word clock, rclk divided by four"),
    ("rx_lane", "vdd, vss", "supply", "1.2 V and ground"),
]

ZQ_CAL_PINS = [
    ("zq", "analog", "100 ohm, 1 %, to vss off chip, through a pad like the driver's"),
    ("zq_p0 .. zq_p2, zq_n0 .. zq_n2", "in", "replica trim codes, the drivers' zq_p and zq_n"),
    ("sel", "in", "0 pull-up replica against the zq resistor, 1 pull-down replica against a pull-up replica"),
    ("chop", "in", "comparator inputs swapped and hi inverted"),
    ("round_up, round_down", "in", "reference moved half a trim step up or down"),
    ("en", "in", "zq_cal enabled"),
    ("hi", "out", "answer, 1 when the selected replica is too strong"),
    ("vdd, vss", "supply", "1.2 V and ground"),
]


class DatasheetError(Exception):
    """A sign-off output that is missing or cannot be read."""


# ------------------------------------------------------------------------------
# Sign-off outputs
# ------------------------------------------------------------------------------

def rows_of(config):
    """Specification rows of a configuration and its included limits, by name."""
    rows, path = {}, ROOT / "signoff" / f"{config}.toml"
    data = tomllib.loads(path.read_text())
    for include in [data.get("include")] if data.get("include") else []:
        rows |= {row["name"]: row for row in tomllib.loads((ROOT / include).read_text()).get("spec", [])}
    rows |= {row["name"]: row for row in data.get("spec", [])}
    return rows


def values_of(folder, config):
    """{row: [(where, value, unit)]} of a configuration's values.csv."""
    path = folder / config / "spec" / "values.csv"
    if not path.exists():
        raise DatasheetError(f"{path} is missing: run `make signoff` (or signoff run signoff/{config}.toml) first")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {record['row']} at {record['where']} holds "
                                     f"no number ({record['value']})") from None
            values.setdefault(record["row"], []).append((record["where"], value, record["unit"]))
    return values


def report_of(folder, config):
    path = folder / config / "report.json"
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    return json.loads(path.read_text())


def pending_rows():
    rows = []
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def logic_section(number):
    """The tables of a section of doc/logic.md, with the sentence before each."""
    text = (ROOT / "doc" / "logic.md").read_text()
    match = re.search(rf"^## {number} .*?$(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise DatasheetError(f"doc/logic.md has no section {number}")
    blocks = [block.strip() for block in match[1].split("\n\n") if block.strip()]
    kept = []
    for index, block in enumerate(blocks):
        if block.startswith("|"):
            if index and not blocks[index - 1].startswith("|"):
                kept.append(blocks[index - 1])
            kept.append(block)
    return "\n\n".join(kept)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def number(value):
    if value is None or not math.isfinite(value):
        return "-"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {number(row['min'])}")
    if "max" in row:
        parts.append(f"at most {number(row['max'])}")
    return ", ".join(parts) or "none"


def margin(row, value):
    """Distance to the nearer limit, positive when met."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances) if distances else None


def source_of(row):
    match = re.search(r"\(([^()]*)\)\s*$", row.get("about", ""))
    return match[1] if match else "-"


def where_name(where):
    return where.replace("temp=", "").replace("vdd=", "").replace(" ", ", ")


def row_table(rows, values, names):
    """One line a row: limit, the value at each place it was run, and the worst margin."""
    lines = ["| Row | Limit | Unit | Source | Values | Worst margin | Met |", "|---|---|---|---|---|---|---|"]
    for name in names:
        row = rows[name]
        found = values.get(name, [])
        if not found:
            lines.append(f"| {row.get('about', name)} | {limit_text(row)} | {row.get('unit', '')} | "
                         f"{source_of(row)} | not run | - | no |")
            continue
        margins = [margin(row, value) for _, value, _ in found]
        worst = min((m for m in margins if m is not None), default=None)
        plain = [(where, value) for where, value, _ in found if "sample" not in where]
        drawn = [value for where, value, _ in found if "sample" in where]
        parts = [f"{where_name(where)}: {number(value)}" for where, value in plain]
        if drawn and row.get("statistic"):
            parts.append(f"{row['statistic']} of {row.get('samples', '?')} mismatch samples: "
                         + " and ".join(number(value) for value in drawn))
        elif drawn:
            parts.append(f"{len(drawn)} mismatch samples from {number(min(drawn))} to {number(max(drawn))}")
        shown = "; ".join(parts)
        met = "-" if worst is None else ("yes" if worst >= 0 else "no")
        if row.get("stretch"):
            met += " (stretch)"
        lines.append(f"| {row.get('about', name)} | {limit_text(row)} | {row.get('unit', '')} | {source_of(row)} | "
                     f"{shown} | {number(worst)} | {met} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Margin of the cdr delay from the model
# ------------------------------------------------------------------------------

def trained_codes(path):
    """Codes (ac, b) of the single training record of a logic report."""
    if not path.exists():
        raise DatasheetError(f"{path} is missing")
    try:
        records = [record for record in json.loads(path.read_text()).get("records", [])
                   if record.get("case") == "training"]
        if len(records) == 1:
            return int(records[0]["ac_code"]), int(records[0]["b_code"])
    except (ValueError, TypeError, AttributeError, KeyError):
        pass
    raise DatasheetError(f"{path} holds no single training record with its codes")


def corner_margins(folder, corners=CORNERS):
    """Model eye and cdr delay scan at each corner's trained codes, from the sign-off run's model bench."""
    results = {}
    for corner in corners:
        run = folder / "lane" / "spec" / "model" / corner
        params_path = run / "params.json"
        if not params_path.exists():
            raise DatasheetError(f"{params_path} is missing")
        codes = trained_codes(run / "logic" / "b_long_2cm.json")
        try:
            responses = model_channel.load("b_long_2cm", params_path.with_name("params_channels.npz"))
            lane = model_lane.LaneModel(model_params.load(params_path), channel="b_long_2cm", responses=responses)
            eye = lane.eye(*codes)
            scan = lane.margin_scan(*codes)
        except ModelError as error:
            raise DatasheetError(f"model at {corner}: {error}") from None
        results[corner] = {"codes": codes, "eye_ps": eye["eye_width_ps"], **scan}
    return results


def plot_margins(results, path, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, result in results.items():
        low, high = result["delay_ps"] - result["early_ps"], result["delay_ps"] + result["late_ps"]
        line, = axes.semilogy(result["delays_ps"], np.clip(result["ratio"], 1e-300, None),
                              label=f"{corner}: D {result['delay_ps']:.0f} ps, "
                                    f"-{result['early_ps']:.0f} / +{result['late_ps']:.0f} ps")
        axes.axvline(result["delay_ps"], color=line.get_color(), linestyle="--", linewidth=0.8)
        axes.plot([low, high], [result["target"]] * 2, color=line.get_color(), linestyle="none", marker="o",
                  markersize=4)
    target = next(iter(results.values()))["target"]
    jitter = next(iter(results.values()))["jitter_ps"]
    axes.axhline(target, color="grey", linestyle=":", linewidth=1)
    axes.set_ylim(1e-18, 2)
    axes.set_xlim(0, UI_PS)
    axes.set_xlabel("cdr delay D after the first comparator edge (ps)")
    axes.set_ylabel("symbol error ratio (model estimate)")
    axes.set_title(f"Model scan of the cdr delay, b_long_2cm at the trained codes\n{jitter:g} ps rms Gaussian "
                   "jitter on a data edge less its clocking edge, no noise", fontsize=9)
    axes.legend(fontsize=8, loc="lower center")
    figure.text(0.01, 0.01, run, fontsize=6, color="grey")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def energy_table(values):
    names = [("serializer", "serializers (6)"), ("delay_line", "delay lines (3)"), ("driver", "drivers (3)"),
             ("tx_pad", "transmit pads (3)"), ("rx_pad", "receive pads (3)"), ("comparator", "comparators (3)"),
             ("cdr", "clock recovery"), ("deserializer", "deserializer"), ("phase_detector", "phase detector"),
             ("unmetered", "not on a block's meter")]
    lines = ["| Block | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    found = False
    for key, label in names:
        cells = []
        for corner in CORNERS:
            value = values.get(f"energy_{key}_pj", {}).get(corner)
            found |= value is not None
            cells.append("-" if value is None else f"{value:.2f}")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    total = [values.get("energy_pj", {}).get(corner) for corner in CORNERS]
    lines.append("| total | " + " | ".join("-" if v is None else f"{v:.2f}" for v in total) + " |")
    return "\n".join(lines) if found else None


def lane_figures(folder):
    """Every figure that the lane bench printed at each corner, from its logs."""
    figures = {}
    for corner in CORNERS:
        log = folder / "lane" / "spec" / "lane" / corner / "command.log"
        if not log.exists():
            continue
        for name, values in spice.parse_figures(log.read_text(errors="replace")).items():
            if values[-1] is not None:
                figures.setdefault(name, {})[corner] = values[-1]
    return figures


def write(folder, out, run, plot):
    reports = {config: report_of(folder, config) for config in CONFIGS}
    lane_rows, cross_rows = rows_of("lane"), rows_of("crossings")
    lane_values, cross_values = values_of(folder, "lane"), values_of(folder, "crossings")
    line_values = values_of(folder, "delay_line")
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    locked = [row["name"] for row in limits.get("spec", [])]
    own = [name for name in lane_rows if name not in locked]
    margins = corner_margins(folder)
    if plot:
        plot_margins(margins, ROOT / "doc" / "margin_scan.png", run)
    figures = lane_figures(folder)
    pending = pending_rows()

    text = []
    add = text.append
    add("# aloft-trio datasheet\n")
    add(f"Generated by scripts/datasheet.py (`make datasheet`) from {run}. Every value below was read from "
        "that run's spec/values.csv, report.json and bench logs under build/signoff; nothing is typed in by hand.\n")

    add("## 1 Description\n")
    add("aloft-trio is a transmit-and-receive lane for a three-wire, three-level link in the style of MIPI C-PHY, "
        "at 1.25 GSym/s in IHP SG13G2 CMOS at 1.2 V. It corrects channel mismatch: on a training pattern that "
        "holds wire C at mid, an arbiter phase detector at the receiver compares the BC and CA comparator edges, "
        "and the transmitter retimes wire B against wires A and C through two coded delay lines. The delay "
        "lines are drawn and extracted. Every other block is simulated from its schematic with estimated wire "
        "loads. The logic is SystemVerilog on a 156.25 MHz word clock.\n")

    add("## 2 Sign-off verdicts\n")
    add("Each configuration in signoff/ was run whole by the sign-off command, whose last line is its verdict. "
        "Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every item that failed is on the pending "
        "list of section 9.\n")
    add("| Configuration | Verdict |\n|---|---|")
    for config, report in reports.items():
        add(f"| signoff/{config}.toml | SIGNOFF {report['verdict']} |")
    add("")

    add("## 3 Pins\n")
    add("The lane levels' ports are listed below. The logic's ports follow in section 4.\n")
    add("| Level | Pin | Direction | Function |\n|---|---|---|---|")
    for level, pin, direction, function in PINS:
        add(f"| {level} | {pin} | {direction} | {function} |")
    add("")
    add("zq_cal calibrates the drivers' impedance against one resistor on the board, which its pins below "
        "connect. The zq resistor stands for one driver half, so it is 100 ohm, twice the drivers' 50 ohm, and "
        "the drivers' calibrated impedance scales with it within a trim step.\n")
    add("| Pin | Direction | Function |\n|---|---|---|")
    for pin, direction, function in ZQ_CAL_PINS:
        add(f"| {pin} | {direction} | {function} |")
    add("")

    add("## 4 Logic ports and registers\n")
    add("The logic (rtl/, top trio_logic) is described in doc/logic.md, from which these tables are taken.\n")
    add(logic_section(2) + "\n")
    add(logic_section(9) + "\n")

    add("## 5 Operating conditions\n")
    add("The corners of the specification are listed below. The crossings configuration pairs each process "
        "corner with the other end of the temperature range, and the delay, comparator and lane rows with "
        "`at` also run at -40 and 105 C and at 1.14 and 1.26 V.\n")
    add("| Corner | Process | Supply | Temperature | Resistors, capacitors | Wire capacitance |\n|---|---|---|---|---|---|")
    for corner in limits["corner"]:
        add(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | "
            f"{corner.get('res', 'typ')}, {corner.get('cap', 'typ')} | "
            f"{corner.get('params', {}).get('wire_cap', 1.0)} |")
    add("")

    add("## 6 Specification rows\n")
    add("The rows of the specification are listed below with every value of the run, the worst margin to the "
        "limit (positive when met) and the source of the figure: the model, the schematic, the transistor "
        "lane with the extracted delay lines, or the extracted layout.\n")
    add(row_table(lane_rows, lane_values, locked) + "\n")
    add("The project's own rows of the lane configuration, from the design review's budgets, are listed below.\n")
    add(row_table(lane_rows, lane_values, own) + "\n")
    add("The crossings configuration runs the block benches with slow devices against fast passives and the "
        "reverse, at both ends of the temperature range. Its rows are listed below.\n")
    add(row_table(cross_rows, cross_values, list(cross_rows)) + "\n")
    add("The skewed configuration runs the short benches of the blocks that rest on the balance of nmos and "
        "pmos at the sf and fs process corners, at 27 C and 1.2 V. Its rows are listed below.\n")
    add(row_table(rows_of("skewed"), values_of(folder, "skewed"), list(rows_of("skewed"))) + "\n")
    add("The drawn delay line's own configuration judges its rules, its match with the schematic and its range "
        "on the extracted netlist, as listed below.\n")
    add(row_table(rows_of("delay_line"), line_values, list(rows_of("delay_line"))) + "\n")

    add("## 7 Energy\n")
    table = energy_table(figures)
    add("The energy per symbol of the lane, transmitter and receiver together, over the 127 PRBS symbols on "
        "b_long_2cm, is split below by the 0 V meters in each block's supply (transistors, extracted delay "
        "lines, pJ a symbol).\n" if table else
        "The lane bench of this run printed no energy per block, so only the total is given (transistors, "
        "pJ a symbol).\n")
    if table:
        add(table + "\n")
    else:
        total = figures.get("energy_pj", {})
        add("| Corner | Energy |\n|---|---|")
        for corner in CORNERS:
            add(f"| {corner} | {number(total.get(corner))} |")
        add("")

    add("## 8 Eye and sampling margin\n")
    scan = next(iter(margins.values()))
    add("The receiver samples its three comparator outputs a fixed delay D after the first comparator edge of "
        "each symbol, so its bathtub is a scan of D, drawn in margin_scan.png. The scan is an estimate from the "
        "model at each corner's trained codes on b_long_2cm, over the 127 PRBS symbols with the mask at the cdr "
        "bench's figure. A sample is taken as wrong when jitter carries its comparator's last edge past the "
        "flops' set-up point or the next edge past the hold point. The estimate assumes no amplitude noise and "
        f"{scan['jitter_ps']:g} ps rms of Gaussian jitter on a data edge less its clocking edge. The margins are "
        "the moves of D, earlier and later from the cdr bench's D, that keep the estimated symbol error ratio "
        f"below {scan['target']:g}. A 127-symbol transistor run proves no low error rate.\n")
    add("| Corner | Codes (ac, b) | Model eye | cdr delay D | Model margin earlier | Model margin later | "
        "Transistor eye | Symbols, errors (transistors) |")
    add("|---|---|---|---|---|---|---|---|")
    for corner, result in margins.items():
        eye = figures.get("eye_width_ps", {}).get(corner)
        symbols = figures.get("symbols", {}).get(corner)
        errors = figures.get("symbol_errors", {}).get(corner)
        add(f"| {corner} | {result['codes'][0]}, {result['codes'][1]} | {result['eye_ps']:.1f} ps | "
            f"{result['delay_ps']:.1f} ps | {result['early_ps']:.1f} ps | {result['late_ps']:.1f} ps | "
            f"{number(eye)} ps | {number(symbols)}, {number(errors)} |")
    add("")
    add("The plots committed beside this datasheet are listed below with the script that drew each.\n")
    add("| Plot | Content |\n|---|---|")
    for name, content in PLOTS:
        if (ROOT / "doc" / name).exists():
            add(f"| ![{name}]({name}) | {content} |")
    add("")

    add("## 9 Unmet and open items\n")
    add("Every item below is on signoff/pending: a limit not yet met with its best figure, or a part not yet "
        "built. Each is still run and printed by the sign-off command.\n")
    add("| Item | Figure and reason |\n|---|---|")
    for key, reason in pending:
        add(f"| {key} | {reason} |")
    add("")

    add("## 10 Run\n")
    add(f"The figures come from {run}. The sign-off command's own times were:\n")
    add("| Configuration | Check | Status | Seconds |\n|---|---|---|---|")
    for config, report in reports.items():
        for name, check in report["checks"].items():
            add(f"| {config} | {name} | {check.get('status', '-')} | {number(check.get('seconds'))} |")
    add("")
    Path(out).write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet from a sign-off run.")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"), help="sign-off output folder")
    parser.add_argument("--run", help="words naming the run, for example the commit of a clean clone")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    parser.add_argument("--no-plot", action="store_true", help="leave doc/margin_scan.png as it is")
    args = parser.parse_args()
    run = args.run
    if not run:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        run = f"`make signoff` at commit {commit.stdout.strip() or 'unknown'}"
    try:
        write(Path(args.signoff), args.out, run, not args.no_plot)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
