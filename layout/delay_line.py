# ==============================================================================
# delay_line.py   drawn layout of the two-path delay line
# ==============================================================================
# Run with KLayout in batch mode and the kit's PCells:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#   klayout -zz -r layout/delay_line.py -rd gds=build/layout/delay_line.gds -rd png=doc/layout_delay_line.png
#
# Both paths are the same four stage tiles and output tile, path 2 mirrored
# under the code buffers, so every wire of path 1 has its image in path 2.
# Each stage tile holds the restorer, the bus driver, the rppd and the
# transmission gates. The switched loads are Metal2 lines between grounded
# Metal2 shields over a grounded Metal1 plate, so each line's capacitance is
# set by its length and nothing else.

import os

import pya

gds_path = globals().get("gds", "build/layout/delay_line.gds")
png_path = globals().get("png", "")

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV = (1, 0)
POLY  = (5, 0)
CONT  = (6, 0)
M1    = (8, 0)
M1PIN = (8, 2)
M1TXT = (8, 25)
M2    = (10, 0)
M2PIN = (10, 2)
M2TXT = (10, 25)
M3    = (30, 0)
M3PIN = (30, 2)
M3TXT = (30, 25)
VIA1  = (19, 0)
VIA2  = (29, 0)
NWELL = (31, 0)

# ------------------------------------------------------------------------------
# Floorplan of a tile (um)
# ------------------------------------------------------------------------------
TILE_H    = 8.3         # stage pitch
RAIL_VSS  = (0.0, 0.6)
RAIL_VDD  = (7.0, 7.6)
NWELL_TOP = 7.75
Y_N       = 1.4         # bottom of every nmos active area
Y_P       = 5.25        # top of the inverters' pmos active areas
Y_TG_P    = 5.92        # top of the transmission gates' pmos active areas
OUT_Y     = 3.3         # inverter outputs and inputs
TRACK_Y0  = 2.1         # Metal2 tracks between the gate rows
TRACK_P   = 0.41
X_BUS     = 2.2         # Metal3 column that carries each bus to the next tile
X_START   = 2.6         # first restorer

# Tracks from the bottom: grounded shields on even numbers
TRACK = {"a": 1, "b": 3, "c": 5, "bus": 7}
N_TRACKS = 9

# Switched loads: the Metal2 lines on tracks a, b and c over each group, in um,
# centred on the group. Line a also joins the group's straps, so it is never
# shorter than they span. The straps, gate diffusions and lines together give
# the 1:2:4:8:16 ratio, read from the extracted netlist and the delay bench.
LOAD_UM = {
    4: (10.6, 10.6, 7.55),
    3: (5.5, 5.5, 2.65),
    2: (3.0, 1.95, 1.15),
    1: (1.45, 1.0, 0.0),
    0: (1.15, 0.0, 0.0),
}

# Devices: (nmos total w, fingers, pmos total w, fingers)
RESTORER_FIRST = (0.455, 1, 1.16, 1)
RESTORER       = (0.4, 1, 0.65, 1)
MID            = (0.8, 1, 2.0, 2)
BUS_DRIVER     = (5.0, 4, 12.5, 10)
CODE_INPUT     = (0.3, 1, 0.75, 1)
CODE_DRIVER    = (5.0, 4, 12.5, 10)

RES_L     = 6.8        # bus resistor length, 1u wide
TG_FINGER = 0.15
GROUP_GAP = 2.0        # between groups: cn line, grounded column, c line
TG_GROUPS = (4, 3, 2, 1, 0)    # left to right, so the unit line is the shortest run

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001


def um(value):
    return int(round(value * 1000))


def layer(spec):
    return layout.layer(*spec)


def box(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def label(cell, spec, text, x, y):
    cell.shapes(layer(spec)).insert(pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))


def pin(cell, level, text, x1, y1, x2, y2):
    metal, pin_layer, text_layer = {1: (M1, M1PIN, M1TXT), 2: (M2, M2PIN, M2TXT), 3: (M3, M3PIN, M3TXT)}[level]
    box(cell, pin_layer, x1, y1, x2, y2)
    label(cell, text_layer, text, (x1 + x2) / 2, (y1 + y2) / 2)


def place(parent, child, x, y, mirror=False, rotation=0):
    code = {0: pya.Trans.R0, 90: pya.Trans.R90}[rotation]
    if mirror:
        code = pya.Trans.M0
    parent.insert(pya.CellInstArray(child.cell_index(), pya.Trans(code, um(x), um(y))))


def via(cell, cut, lower, lower_pad, upper, upper_pad, x, y):
    """A cut with a pad (half width, half height) on the metal below and above."""
    box(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal, (dx, dy) in ((lower, lower_pad), (upper, upper_pad)):
        box(cell, metal, x - dx, y - dy, x + dx, y + dy)


def via1(cell, x, y):
    via(cell, VIA1, M1, (0.125, 0.145), M2, (0.145, 0.1), x, y)


def via2(cell, x, y):
    via(cell, VIA2, M2, (0.145, 0.1), M3, (0.15, 0.145), x, y)


def poly_contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(cell, M1, x - 0.155, y - 0.155, x + 0.155, y + 0.155)


def stack_to_m3(cell, x, y):
    """Metal1 pad at (x, y) up to a Metal3 line through the same point."""
    via(cell, VIA1, M1, (0.155, 0.155), M2, (0.155, 0.24), x, y)
    via(cell, VIA2, M2, (0.155, 0.24), M3, (0.15, 0.24), x, y)


# ------------------------------------------------------------------------------
# Transistors from the kit's PCells
# ------------------------------------------------------------------------------
_devices = {}


def mos(kind, width, fingers):
    key = (kind, round(width, 3), fingers)
    if key not in _devices:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:.3f}u", "l": "0.13u", "ng": str(fingers)})
        if cell is None:
            raise SystemExit(f"the kit's PCell {kind} did not build")
        finger = width / fingers
        pitch = 0.57 if finger < 0.3 else 0.51
        _devices[key] = {
            "cell": cell,
            "finger": finger,
            "pitch": pitch,
            "height": max(finger, 0.3),
            "contacts": [0.15 + pitch * i for i in range(fingers + 1)],
            "gates": [(0.37 + pitch * i, 0.5 + pitch * i) if finger < 0.3 else (0.34 + pitch * i, 0.47 + pitch * i)
                      for i in range(fingers)],
            "length": 0.3 + pitch * fingers,
            "poly_overhang": 0.105 if finger < 0.3 else 0.18,
        }
    return _devices[key]


# ------------------------------------------------------------------------------
# Inverter: nmos on the bottom row, pmos on the top row
# ------------------------------------------------------------------------------
def inverter(cell, x0, sizes, out_y=OUT_Y, y_n=Y_N, y_p=Y_P, rails=(RAIL_VSS, RAIL_VDD)):
    """Draws an inverter with its input contact left of x0 at out_y.
    Returns the right end of its active areas and the x of its first drain."""
    wn, fn, wp, fp = sizes
    n = mos("nmos", wn, fn)
    p = mos("pmos", wp, fp)
    p_origin = y_p - p["height"]
    place(cell, n["cell"], x0, y_n)
    place(cell, p["cell"], x0, p_origin)

    # Gate bars on the inner side, joined by a strip left of the device
    n_top = y_n + n["height"]
    p_bottom = p_origin
    last_n = x0 + n["gates"][-1][1]
    last_p = x0 + p["gates"][-1][1]
    box(cell, POLY, x0 - 0.55, n_top + 0.1, last_n, n_top + 0.4)
    box(cell, POLY, x0 - 0.55, p_bottom - 0.4, last_p, p_bottom - 0.1)
    box(cell, POLY, x0 - 0.55, n_top + 0.1, x0 - 0.25, p_bottom - 0.1)
    poly_contact(cell, x0 - 0.4, out_y)

    # Sources to the rails, drains to the output bar
    vss_top = rails[0][1]
    vdd_bottom = rails[1][0]
    for i, cx in enumerate(n["contacts"]):
        x = x0 + cx
        if i % 2 == 0:
            box(cell, M1, x - 0.08, vss_top - 0.1, x + 0.08, y_n + 0.1)
        else:
            box(cell, M1, x - 0.08, n_top - 0.1, x + 0.08, out_y + 0.15)
    for i, cx in enumerate(p["contacts"]):
        x = x0 + cx
        if i % 2 == 0:
            box(cell, M1, x - 0.08, y_p - 0.1, x + 0.08, vdd_bottom + 0.1)
        else:
            box(cell, M1, x - 0.08, out_y - 0.15, x + 0.08, p_bottom + 0.1)
    first_drain = x0 + min(n["contacts"][1], p["contacts"][1])
    last_drain = x0 + max(n["contacts"][-1 if fn % 2 else -2], p["contacts"][-1 if fp % 2 else -2])
    box(cell, M1, first_drain - 0.08, out_y - 0.15, last_drain + 0.08, out_y + 0.15)
    end = x0 + max(n["length"], p["length"])
    return end, first_drain, last_drain, p


def connect(cell, x_from, x_to, y=OUT_Y):
    """Output bar of one inverter to the input contact of the next."""
    box(cell, M1, x_from, y - 0.15, x_to, y + 0.15)


# ------------------------------------------------------------------------------
# Rails, taps and wells of a row
# ------------------------------------------------------------------------------
def rails(cell, x1, x2, wells, rail_vss=RAIL_VSS, rail_vdd=RAIL_VDD, nwell_top=NWELL_TOP, tap_y=None):
    """Rails from x1 to x2, with a vdd tie in every well (x1, x2, bottom)."""
    box(cell, M1, x1, rail_vss[0], x2, rail_vss[1])
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1 - 0.6:.3f}u", "l": "0.3u"})
    if tap_y is None:
        tap_y = (rail_vss[0] + rail_vss[1]) / 2
    place(cell, tap, x1 + 0.3, tap_y - 0.15)

    box(cell, M1, x1, rail_vdd[0], x2, rail_vdd[1])
    y_tap = (rail_vdd[0] + rail_vdd[1]) / 2
    for w1, w2, bottom in wells:
        box(cell, NWELL, w1, bottom, w2, nwell_top)
        box(cell, ACTIV, w1 + 0.3, y_tap - 0.15, w2 - 0.3, y_tap + 0.15)
        x = w1 + 0.4
        while x + 0.16 <= w2 - 0.4:
            box(cell, CONT, x, y_tap - 0.08, x + 0.16, y_tap + 0.08)
            x += 0.36


# ------------------------------------------------------------------------------
# Stage tile: restorer, mid inverter, bus driver, rppd, gates and loads
# ------------------------------------------------------------------------------
def track_y(name):
    return TRACK_Y0 + TRACK_P * TRACK[name]


def stage_tile(name, restorer, loads):
    cell = layout.create_cell(name)

    # Inverter chain
    end, _, drain, _ = inverter(cell, X_START, restorer)
    x_mid = end + 0.8
    connect(cell, drain, x_mid - 0.4)
    end, _, drain, _ = inverter(cell, x_mid, MID)
    x_drv = end + 0.8
    connect(cell, drain, x_drv - 0.4)
    end, _, drain, _ = inverter(cell, x_drv, BUS_DRIVER)
    well_inverters = (-0.3, end + 0.4, Y_P - 1.25 - 0.35)

    # Restorer input from the previous bus, on the Metal3 column
    stack_to_m3(cell, X_BUS, OUT_Y)

    # Bus resistor, laid along x between the driver and the gates, out of the wells
    res = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": f"{RES_L}u", "b": "0"})
    x_res = end + 1.2
    place(cell, res, x_res + RES_L + 0.61, OUT_Y - 0.5, rotation=90)
    connect(cell, drain, x_res + 0.48)
    x_head = x_res + RES_L + 0.89
    y_bus = track_y("bus")
    box(cell, M1, x_head - 0.08, OUT_Y, x_head + 0.08, y_bus)
    via1(cell, x_head, y_bus)
    x_gates = x_res + RES_L + 1.22 + 1.2

    # Transmission-gate groups, largest first
    y_tg_p = Y_TG_P - 0.3
    x = x_gates + 0.6
    code_x = {}
    for group in TG_GROUPS:
        fingers = 2 ** group
        n = mos("nmos", TG_FINGER * fingers, fingers)
        p = mos("pmos", TG_FINGER * fingers, fingers)
        place(cell, n["cell"], x, Y_N)
        place(cell, p["cell"], x, y_tg_p)

        # nmos gates from a bar under the row, pmos gates from a bar over it
        last = x + n["gates"][-1][1]
        box(cell, POLY, x - 0.6, Y_N - 0.62, last, Y_N - 0.28)
        box(cell, POLY, x + n["gates"][0][0], Y_TG_P + 0.28, x + n["length"] + 0.6, Y_TG_P + 0.62)
        for g1, g2 in n["gates"]:
            box(cell, POLY, x + g1, Y_N - 0.3, x + g2, Y_N - 0.1)
            box(cell, POLY, x + g1, Y_TG_P + 0.1, x + g2, Y_TG_P + 0.3)
        code_x[f"c{group}"] = x - 0.45
        code_x[f"cn{group}"] = x + n["length"] + 0.45
        poly_contact(cell, x - 0.45, Y_N - 0.45)
        stack_to_m3(cell, x - 0.45, Y_N - 0.45)
        poly_contact(cell, x + n["length"] + 0.45, Y_TG_P + 0.45)
        stack_to_m3(cell, x + n["length"] + 0.45, Y_TG_P + 0.45)

        # Straps join each nmos contact to the pmos contact above it
        unit_straps = []
        for i, cx in enumerate(n["contacts"]):
            xs = x + cx
            box(cell, M1, xs - 0.08, Y_N + 0.2, xs + 0.08, y_tg_p + 0.1)
            if i % 2:
                via1(cell, xs, y_bus)
            else:
                unit_straps.append(xs)

        # Load lines of this group, centred on its unit straps where they
        # span them, else from its first strap
        centre = (unit_straps[0] + unit_straps[-1]) / 2
        span = unit_straps[-1] - unit_straps[0] + 0.3
        for track, length in zip(("a", "b", "c"), loads[group]):
            if length <= 0:
                continue
            if track == "a" and length < span:
                raise SystemExit(f"load line a of group {group} is shorter than its straps")
            if length >= span:
                x1, x2 = centre - length / 2, centre + length / 2
            else:
                x1, x2 = unit_straps[0] - 0.15, unit_straps[0] - 0.15 + length
            y = track_y(track)
            box(cell, M2, x1, y - 0.1, x2, y + 0.1)
            joined = [xs for xs in unit_straps if x1 <= xs - 0.15 and xs + 0.15 <= x2]
            if not joined:
                raise SystemExit(f"load line {track} of group {group} reaches none of its straps")
            for xs in joined:
                via1(cell, xs, y)
        x += n["length"] + GROUP_GAP

        # Grounded Metal3 column between this group's cn line and the next
        # group's c line, tied to every Metal2 shield it crosses
        if group != TG_GROUPS[-1]:
            x_shield = x - GROUP_GAP + 1.0
            box(cell, M3, x_shield - 0.15, 0.0, x_shield + 0.15, TILE_H)
            for j in range(0, N_TRACKS, 2):
                via2(cell, x_shield, TRACK_Y0 + TRACK_P * j)
    x_end = x - GROUP_GAP + 1.0
    well_gates = (x_gates - 0.3, x_end - 0.4, y_tg_p - 0.35)

    # Bus track from the Metal3 column over every group, and the shields
    box(cell, M2, X_BUS - 0.15, y_bus - 0.1, x_end - 1.0, y_bus + 0.1)
    for j in range(0, N_TRACKS, 2):
        y = TRACK_Y0 + TRACK_P * j
        box(cell, M2, x_gates - 0.3, y - 0.1, x_end, y + 0.1)
    y_top = TRACK_Y0 + TRACK_P * (N_TRACKS - 1)
    box(cell, M2, x_end, TRACK_Y0 - 0.1, x_end + 0.4, y_top + 0.1)
    box(cell, M1, x_end, RAIL_VSS[0], x_end + 0.4, y_top + 0.145)
    for j in range(0, N_TRACKS, 2):
        via1(cell, x_end + 0.2, TRACK_Y0 + TRACK_P * j)

    # Bus to the next tile on the Metal3 column
    via2(cell, X_BUS, y_bus)

    rails(cell, 0.0, x_end + 0.4, [well_inverters, well_gates])
    return cell, code_x, x_end + 0.4


# ------------------------------------------------------------------------------
# Output tile: restorer and output inverter
# ------------------------------------------------------------------------------
def output_tile(name, width):
    cell = layout.create_cell(name)
    end, _, drain, _ = inverter(cell, X_START, RESTORER)
    x_out = end + 0.8
    connect(cell, drain, x_out - 0.4)
    end, _, last_drain, _ = inverter(cell, x_out, MID)
    stack_to_m3(cell, X_BUS, OUT_Y)
    rails(cell, 0.0, width, [(-0.3, end + 0.4, Y_P - 1.0 - 0.35)])
    return cell, (end - 0.2, last_drain)


# ------------------------------------------------------------------------------
# Code buffers: input inverter, c driver and cn driver for each bit
# ------------------------------------------------------------------------------
CODE_H      = 11.8
CODE_Y_P    = 9.6
CODE_OUT_Y  = 3.4
CODE_TRACK0 = 4.0
CODE_VDD    = (10.55, 11.15)
CODE_NWELL  = 11.3


def code_block(name, width, code_x):
    cell = layout.create_cell(name)
    x = X_START
    inputs = {}
    j = 0
    for bit in range(5):
        end, _, drain, _ = inverter(cell, x, CODE_INPUT, out_y=CODE_OUT_Y, y_p=CODE_Y_P, rails=((0, 0.6), CODE_VDD))
        inputs[bit] = x - 0.4
        x_c = end + 0.8
        connect(cell, drain, x_c - 0.4, CODE_OUT_Y)
        end_c, _, drain, p = inverter(cell, x_c, CODE_DRIVER, out_y=CODE_OUT_Y, y_p=CODE_Y_P, rails=((0, 0.6), CODE_VDD))
        x_cn = end_c + 0.8
        connect(cell, drain, x_cn - 0.4, CODE_OUT_Y)
        end_cn, _, _, _ = inverter(cell, x_cn, CODE_DRIVER, out_y=CODE_OUT_Y, y_p=CODE_Y_P, rails=((0, 0.6), CODE_VDD))

        # Each driver output climbs its own pmos drain strap to its own track
        for net, x_dev in ((f"c{bit}", x_c), (f"cn{bit}", x_cn)):
            y = CODE_TRACK0 + TRACK_P * j
            xs = x_dev + p["contacts"][1 + 2 * (j % 4)]
            via1(cell, xs, y)
            x_line = code_x[net]
            box(cell, M2, min(xs, x_line) - 0.15, y - 0.1, max(xs, x_line) + 0.15, y + 0.1)
            via2(cell, x_line, y)
            j += 1
        x = end_cn + 0.8
    # The tap sits high in the rail, clear of the mirrored tile's tap below
    rails(cell, 0.0, max(width, x), [(-0.3, x - 0.4, 8.0)], rail_vdd=CODE_VDD, nwell_top=CODE_NWELL, tap_y=0.45)
    return cell, inputs


# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
def build():
    tiles = []
    first, code_x, width = stage_tile("delay_line_tile_first", RESTORER_FIRST, LOAD_UM)
    other, _, _ = stage_tile("delay_line_tile", RESTORER, LOAD_UM)
    out_tile, (out_x1, out_x2) = output_tile("delay_line_output", width)
    code, inputs = code_block("delay_line_code", width, code_x)

    top = layout.create_cell("delay_line")
    place(top, code, 0, 0)
    stack = [first, other, other, other, out_tile]
    for k, tile in enumerate(stack):
        place(top, tile, 0, CODE_H + k * TILE_H)
        place(top, tile, 0, -k * TILE_H, mirror=True)
    y_top = CODE_H + len(stack) * TILE_H
    y_bottom = -len(stack) * TILE_H

    # Bus columns from each tile to the restorer of the next
    for k in range(4):
        y1 = k * TILE_H + track_y("bus")
        y2 = (k + 1) * TILE_H + OUT_Y
        box(top, M3, X_BUS - 0.15, CODE_H + y1 - 0.145, X_BUS + 0.15, CODE_H + y2 + 0.24)
        box(top, M3, X_BUS - 0.15, -y2 - 0.24, X_BUS + 0.15, -y1 + 0.145)

    # Code lines through every tile
    for net, x in code_x.items():
        box(top, M3, x - 0.15, y_bottom + 0.3, x + 0.15, y_top - 0.3)

    # Supply spines
    box(top, M2, -1.9, y_bottom, -1.1, y_top)
    box(top, M2, -0.8, y_bottom, 0.0, y_top)
    for k in range(len(stack)):
        for sign, base in ((1, CODE_H + k * TILE_H), (-1, -k * TILE_H)):
            for rail, x_spine in ((RAIL_VSS, -1.5), (RAIL_VDD, -0.4)):
                y = base + sign * (rail[0] + rail[1]) / 2
                box(top, M1, x_spine - 0.4, y - 0.3, 0.0, y + 0.3)
                for dx in (-0.21, 0.21):
                    via1(top, x_spine + dx, y)
    for rail, x_spine in (((0, 0.6), -1.5), (CODE_VDD, -0.4)):
        y = (rail[0] + rail[1]) / 2
        box(top, M1, x_spine - 0.4, y - 0.3, 0.0, y + 0.3)
        for dx in (-0.21, 0.21):
            via1(top, x_spine + dx, y)

    # Ports
    pin(top, 1, "in1", X_BUS - 0.155, CODE_H + OUT_Y - 0.155, X_BUS + 0.155, CODE_H + OUT_Y + 0.155)
    pin(top, 1, "in2", X_BUS - 0.155, -OUT_Y - 0.155, X_BUS + 0.155, -OUT_Y + 0.155)
    y_out = CODE_H + 4 * TILE_H + OUT_Y
    pin(top, 1, "out1", out_x2 - 0.08, y_out - 0.15, out_x2 + 0.08, y_out + 0.15)
    pin(top, 1, "out2", out_x2 - 0.08, -4 * TILE_H - OUT_Y - 0.15, out_x2 + 0.08, -4 * TILE_H - OUT_Y + 0.15)
    for bit, x in inputs.items():
        pin(top, 1, f"code{bit}", x - 0.155, CODE_OUT_Y - 0.155, x + 0.155, CODE_OUT_Y + 0.155)
    pin(top, 2, "vss", -1.9, y_bottom, -1.1, y_bottom + 1.0)
    pin(top, 2, "vdd", -0.8, y_bottom, 0.0, y_bottom + 1.0)
    return top


top = build()
if os.path.dirname(gds_path):
    os.makedirs(os.path.dirname(gds_path), exist_ok=True)
layout.write(gds_path)
print(f"wrote {gds_path}")

# Picture for the documents, in the kit's layer colours
if png_path:
    view = pya.LayoutView()
    view.load_layout(gds_path, "sg13g2")
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 700, 900)
    print(f"wrote {png_path}")
