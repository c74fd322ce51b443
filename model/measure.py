# ==============================================================================
# measure.py   edge, skew, eye and energy measures of a lane run
# ==============================================================================

import math

import numpy as np


class MeasureError(Exception):
    """A measure that can't be made from the data it was given."""


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def read_table(path, names):
    """Columns of an ngspice wrdata file written with one time column.

    The file must hold a header naming time and exactly the requested vectors,
    and every row must parse as numbers.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no simulation output: {error}") from None
    wanted = ["time"] + list(names)
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise MeasureError(f"{path}: header {header} is not {wanted}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row does not parse as numbers") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise MeasureError(f"{path}: rows do not all have {len(wanted)} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: non-finite values or time running back")
    return {name: data[:, column] for column, name in enumerate(wanted)}


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction):
    """Times at which value crosses level, rising (+1) or falling (-1)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def all_crossings(time, value, level):
    both = np.concatenate([crossings(time, value, level, 1), crossings(time, value, level, -1)])
    return np.sort(both)


def sample(time, value, at):
    return np.interp(at, time, value)


# ------------------------------------------------------------------------------
# BC-to-CA skew
# ------------------------------------------------------------------------------

def pair_skew(bc_edges, ca_edges, window):
    """Mean of t_bc - t_ca over BC edges that have one CA edge within window.

    Positive means BC comes late, which is wire B arriving late.
    """
    differences = []
    for edge in bc_edges:
        near = ca_edges[np.abs(ca_edges - edge) < window]
        if len(near) == 1:
            differences.append(edge - near[0])
    if not differences:
        raise MeasureError("no BC edge has a CA edge beside it")
    return float(np.mean(differences)), len(differences)


def skew(time, bc, ca, level, start, window):
    """Rising and falling BC-to-CA skew after start, and the worse magnitude."""
    keep = time >= start
    time, bc, ca = time[keep], bc[keep], ca[keep]
    rise, rise_count = pair_skew(crossings(time, bc, level, 1), crossings(time, ca, level, 1), window)
    fall, fall_count = pair_skew(crossings(time, bc, level, -1), crossings(time, ca, level, -1), window)
    worse = rise if abs(rise) >= abs(fall) else fall
    return {"rise": rise, "fall": fall, "worst": abs(worse), "pairs": rise_count + fall_count}


# ------------------------------------------------------------------------------
# Eye width
# ------------------------------------------------------------------------------

def eye_width(edges, unit_interval):
    """Widest span of the unit interval that no edge falls in.

    Every edge is folded onto one unit interval, and the eye is the largest
    gap between neighbouring phases on that circle.
    """
    edges = np.asarray(edges, float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges for an eye")
    phases = np.sort(np.mod(edges, unit_interval))
    gaps = np.diff(np.concatenate([phases, [phases[0] + unit_interval]]))
    return float(np.max(gaps))


# ------------------------------------------------------------------------------
# Energy
# ------------------------------------------------------------------------------

def energy(time, current, supply, start, stop):
    """Energy drawn from a supply between start and stop.

    current is the ngspice branch current of the supply's source, which is
    negative while the source delivers power.
    """
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError("energy window outside the simulated time")
    grid = np.linspace(start, stop, 20001)
    power = -supply * np.interp(grid, time, current)
    return float(np.sum(power[1:] + power[:-1]) * (grid[1] - grid[0]) / 2)


# ------------------------------------------------------------------------------
# Deserializer words
# ------------------------------------------------------------------------------

def words(time, clock, bits, level, start):
    """Deserializer words read at the falling edges of the word clock.

    bits is the list of q vectors q0 to q11. A word gives four samples of each
    stream in the order q[4*s + k], k = 0 earliest.
    """
    if len(bits) != 12:
        raise MeasureError("a word is 12 bits")
    edges = crossings(time, clock, level, -1)
    edges = edges[edges >= start]
    if len(edges) == 0:
        raise MeasureError("the word clock never falls")
    streams = [[], [], []]
    for edge in edges:
        values = [int(sample(time, bit, edge) > level) for bit in bits]
        for stream in range(3):
            streams[stream] += values[4 * stream:4 * stream + 4]
    return list(zip(*streams))


def decimal(value):
    """A figure as ngspice-free plain text, refusing anything not finite."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {value} is not a finite number")
    return f"{value:.4g}"
