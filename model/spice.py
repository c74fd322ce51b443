# ==============================================================================
# spice.py   corners, netlists, decks and ngspice runs
# ==============================================================================

import math
import os
import re
import resource
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["serializer", "delay_line", "driver", "pad", "rx_term",
         "comparator", "cdr", "deserializer", "phase_detector", "zq_cal"]


class SpiceError(Exception):
    """A corner, netlist, deck or ngspice log that can't be used."""


# ------------------------------------------------------------------------------
# Corners of the locked limits
# ------------------------------------------------------------------------------

def corner_header(corner, temp=None, vdd=None):
    """Model lines of a corner of the locked limits, for runs outside signoff.

    temp and vdd move a corner to a crossing of the specification's range.
    """
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    table = {entry["name"]: entry for entry in limits["corner"]}
    if corner not in table:
        raise SpiceError(f"corner {corner} is not one of {sorted(table)}")
    entry = dict(table[corner])
    if temp is not None:
        entry["temp"] = temp
    if vdd is not None:
        if not 1.14 <= vdd <= 1.26:
            raise SpiceError(f"supply {vdd} V is outside 1.14 to 1.26 V")
        entry["vdd"] = vdd
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    process = entry["process"]
    res, cap, hbt = (entry.get(key, "typ") for key in ("res", "cap", "hbt"))
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".lib {models}/cornerHBT.lib hbt_{hbt}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        ".option seed=1 klu",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n", float(entry["vdd"])


def corner_wire_cap(corner):
    limits = tomllib.loads((ROOT / "signoff" / "lane.limits.toml").read_text())
    entry = {entry["name"]: entry for entry in limits["corner"]}[corner]
    return entry.get("params", {}).get("wire_cap")


# ------------------------------------------------------------------------------
# Cells: schematics, and the delay line as extracted from its layout
# ------------------------------------------------------------------------------

EXTRACTED = {"delay_line": ROOT / "build" / "extracted" / "delay_line.spice"}
WIRE_CAPACITOR = re.compile(r"^(Cw\S*\s+\S+\s+\S+\s+)(\S+)(.*)$")


def scaled_wires(netlist, wire_cap):
    """The netlist with every extracted wire capacitor scaled by the corner's wire_cap.

    Extracted capacitors are plain values that the kit's cap corner does not
    move, so they are scaled here as the kit scales its own wire loads.
    """
    lines = netlist.splitlines()
    wires = [index for index, line in enumerate(lines) if WIRE_CAPACITOR.match(line)]
    if not wires:
        return netlist
    if wire_cap is None:
        raise SpiceError("the netlist holds extracted wire capacitors but the corner gives no wire_cap")
    factor = float(wire_cap)
    for index in wires:
        head, value, tail = WIRE_CAPACITOR.match(lines[index]).groups()
        try:
            farads = float(value)
        except ValueError:
            raise SpiceError(f"extracted capacitor with no plain value: {lines[index][:80]}") from None
        lines[index] = f"{head}{farads * factor:.6g}{tail}"
    return "\n".join(lines) + "\n"


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)
FINGER = re.compile(r"^(X\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*)$")


def spice_value(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise SpiceError(f"no SPICE number: {text}")
    return float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)


def merged_fingers(netlist):
    """The netlist with parallel transistor fingers of the same size as one instance with m.

    An extraction gives every finger its own instance, which costs a model
    evaluation each. Fingers with the same gate, bulk, size and pair of
    source and drain nets are one device of m fingers: the junction areas and
    perimeters are averaged with each finger turned to the same orientation,
    so m times them is the sum. Only the extraction's own lines (pre_layout=0,
    with as, ad, ps and pd) are touched.
    """
    out, groups, order = [], {}, []
    for line in netlist.splitlines():
        match = FINGER.match(line)
        if not match or " m=" in f" {match[7]}":
            if line.lower().startswith(".ends"):
                out.extend(merged_lines(groups, order))
                groups, order = {}, []
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        items = rest.split()
        params = dict(item.split("=", 1) for item in items if "=" in item)
        if len(params) != len(items) or params.get("pre_layout") != "0" \
                or not {"as", "ad", "ps", "pd", "w", "l"} <= set(params):
            out.append(line)
            continue
        swap = drain > source
        key = (model, min(drain, source), gate, max(drain, source), bulk, params["w"], params["l"],
               params.get("pre_layout", ""))
        area = {"as": spice_value(params["as"]), "ad": spice_value(params["ad"]),
                "ps": spice_value(params["ps"]), "pd": spice_value(params["pd"])}
        if swap:
            area = {"as": area["ad"], "ad": area["as"], "ps": area["pd"], "pd": area["ps"]}
        if key not in groups:
            groups[key] = {"name": name, "areas": []}
            order.append(key)
        groups[key]["areas"].append(area)
    out.extend(merged_lines(groups, order))
    return "\n".join(out) + "\n"


def merged_lines(groups, order):
    lines = []
    for key in order:
        model, terminal_a, gate, terminal_b, bulk, width, length, pre_layout = key
        areas = groups[key]["areas"]
        count = len(areas)
        mean = {name: sum(area[name] for area in areas) / count for name in ("as", "ad", "ps", "pd")}
        line = (f"{groups[key]['name']} {terminal_a} {gate} {terminal_b} {bulk} {model} w={width} l={length} "
                f"as={mean['as']:.6g} ad={mean['ad']:.6g} ps={mean['ps']:.6g} pd={mean['pd']:.6g}")
        if pre_layout:
            line += f" pre_layout={pre_layout}"
        lines.append(line + (f" m={count}" if count > 1 else ""))
    return lines


def simulation_netlist(netlist, wire_cap):
    """The cells as simulated: extracted wires scaled to the corner, parallel fingers merged."""
    return merged_fingers(scaled_wires(netlist, wire_cap))


def cells_netlist(cells=CELLS):
    """Every cell for a run outside signoff: drawn cells as extracted, the rest as schematics."""
    texts = []
    for cell in cells:
        path = EXTRACTED.get(cell, ROOT / "circuits" / f"{cell}.sp")
        if not path.exists():
            hint = " (make layout extracts it)" if cell in EXTRACTED else ""
            raise SpiceError(f"no netlist for {cell}: {path.relative_to(ROOT)}{hint}")
        texts.append(path.read_text())
    return "\n".join(texts)


def spiceinit():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r"""^\s*\.inc\w*\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
LIBRARY = re.compile(r"^\s*\.lib\s", re.I)
END = re.compile(r"^\s*\.end\s*$", re.I)
PARAM = re.compile(r"^\s*\.param\s", re.I)


def deck_text(bench_text, header, netlist, title, bench_folder=ROOT / "benches", overrides=None):
    """A runnable deck: the corner's header, the cells, and the bench less its own copies of the cells.

    The header's parameters are stated again after the bench, because the last
    .param wins and a bench may hold defaults for running it by hand. ngspice
    then loses one of the parameters that are defined twice unless more
    parameters follow, so a row of spares closes the list, as signoff does.
    """
    circuits = Path(bench_folder).resolve().parent / "circuits"
    body = []
    for line in re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), bench_text).splitlines():
        match = INCLUDE.match(line)
        if match:
            target = (Path(bench_folder) / match[1]).resolve()
            if target.parent != circuits:
                body.append(f".include {target}")
            continue
        if LIBRARY.match(line):
            raise SpiceError(f"{title}: a bench loads no library of its own: {line.strip()}")
        if END.match(line):
            continue
        body.append(line)
    params = [line.strip() for line in header.splitlines() if PARAM.match(line)]
    params += [f".param {name}={value}" for name, value in (overrides or {}).items()]
    spares = ".param " + " ".join(f"deck_spare{index}=0" for index in range(100))
    return "\n".join([f"* {title}", header.rstrip(), netlist.rstrip(), *body, *params, spares, ".end"]) + "\n"


SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\s*\.ends\b", re.I)


def spice_lines(text):
    """Logical lines of a netlist: continuation lines (+) joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def instance_cell(line):
    """The subcircuit that an X line instantiates: its last word that is no parameter."""
    words = re.split(r"\s[$;]", line, maxsplit=1)[0].split()
    if not words or words[0][:1].lower() != "x":
        return None
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else None


def used_cells(netlist, bench_text):
    """The netlist with only the subcircuits that the bench instantiates, directly or inside others.

    A deck elaborates only what it instantiates, so the figures do not change;
    the deck is smaller, and it changes only when a cell that it uses changes.
    Lines outside any subcircuit are kept, less comments and blank lines,
    which signoff words for each bench, and so is every subcircuit defined
    inside a kept one.
    """
    cells, outside, current, depth = {}, [], None, 0
    for line in spice_lines(netlist):
        match = SUBCKT.match(line)
        if current is None:
            if match:
                current, depth = match[1].lower(), 1
                cells[current] = [line]
            elif line.strip() and not line.lstrip().startswith("*"):
                outside.append(line)
            continue
        # A subcircuit defined inside another belongs to it
        cells[current].append(line)
        if match:
            depth += 1
        elif ENDS.match(line):
            depth -= 1
            if depth == 0:
                current = None
    if current is not None:
        raise SpiceError(f"the netlist's subcircuit {current} has no .ends")
    wanted, todo = set(), [instance_cell(line) for line in spice_lines(bench_text)]
    while todo:
        name = todo.pop()
        if name in cells and name not in wanted:
            wanted.add(name)
            todo += [instance_cell(line) for line in cells[name][1:]]
    kept = outside + [line for name, lines in cells.items() if name in wanted for line in lines]
    return "\n".join(kept) + "\n"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

def run(deck, folder, name):
    """Log text, CPU seconds and exit status of one deck, run in folder as name.sp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"

    # Line-buffered, so that a message on stderr never splits a printed number
    with open(log, "w") as output:
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", f"{name}.sp"], cwd=folder,
                                   stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return log.read_text(errors="replace"), usage.ru_utime + usage.ru_stime, os.waitstatus_to_exitcode(status)


def cpu_line():
    """A comment line with the CPU seconds of this process and of every child it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return f"# cpu_s {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}"


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|timestep too small|simulation\(s\) aborted|"
                   r"interrupted due to error|no such (command|variable|vector)|undefined parameter|"
                   r"can't evaluate|is not available|unable to (open|find)|unknown subckt|"
                   r"could not find|is not a valid .* line|too (few|many) parameters|"
                   r"warning: (upper|lower) limit|ic on non-existent node", re.I)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def failed_measures(text):
    names = [match[1] or match[2] for match in map(FAILED_MEASURE.match, text.splitlines()) if match]
    return list(dict.fromkeys(name.lower() for name in names))


def log_errors(text):
    return [line.strip()[:160] for line in text.splitlines() if ERROR.search(line)]


def parse_figures(text):
    """{name: [every value printed]} of the 'name = value' lines; None where a value is no number."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        words = match[2].split()
        value = None
        if words and NUMBER.fullmatch(words[0]):
            value = float(words[0])
        printed.setdefault(match[1].lower(), []).append(value)
    return printed


def read_figures(text, wanted, where):
    """The wanted figures of a log, each its last value; any error, failed measure or bad figure raises."""
    problems = [f"measure {name} failed" for name in failed_measures(text)]
    problems += [f"ngspice: {line}" for line in log_errors(text) if not FAILED_MEASURE.match(line)]
    if problems:
        raise SpiceError(f"{where}: " + "; ".join(dict.fromkeys(problems[:4])))
    printed = parse_figures(text)
    figures = {}
    for name in wanted:
        values = printed.get(name.lower())
        if values is None:
            raise SpiceError(f"{where}: no figure {name}")
        if any(value is None or not math.isfinite(value) for value in values):
            raise SpiceError(f"{where}: figure {name} is no number")
        figures[name] = values[-1]
    return figures


def printed_figures(text, wanted):
    """name = value lines of a command's output; every wanted name must be there."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SpiceError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise SpiceError(f"no figure {', '.join(missing)} in the output")
    return figures
