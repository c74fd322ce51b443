# ==============================================================================
# params.py   one corner's block figures for the model
# ==============================================================================

import json
import math
from pathlib import Path

from model import ModelError

# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------
# Each leaf is (low, high) for a number, ("list", length, low, high) for a list
# of numbers, or str. Times are ps, impedances ohm, voltages mV. Every key must
# be present and no other key is taken, so a misspelt key fails the load.
#
# driver.ohm_p and ohm_n are the impedance of the whole driver (both halves in
# parallel) at each code. zq_cal.zp_ohm and zn_ohm are one replica half.
# comparator.rise_fall_ps is signed, the delay of a rising output less that of
# a falling one at 0.60 V common mode, and the delay_ps figures at 80 mV
# overdrive are the slower of the two edges, as the comparator bench prints
# them. comparator.overdrive_ps holds the delay at five overdrives at 0.60 V,
# after630_ps and od630_ps the delay at 80 and 630 mV after 630 mV of the
# other sign at each common mode, and single_ps the delay with one input
# swinging against the other held at
# mid, named by the moving input and the output edge, as on the training
# pattern. phase_detector thresholds are the skew t_bc - t_ca at which an
# arbiter's decision flips. comparator.offset_mv, the offsets of the AB, BC
# and CA comparators at the wire, comparator.trim_step_mv, the trim's mean
# step at the wire, and comparator.trim_curve_mv, the move of the offset at
# each trim from -15 to +15 steps (0 at no trim), are the keys that may be
# left out.

TIME     = (0.0, 5000.0)
EDGE     = (1.0, 1000.0)
OHM      = (5.0, 2000.0)
SIGNED   = (-200.0, 200.0)
LAUNCH   = (-800.0, 800.0)      # clock to output, within a UI either way

SCHEMA = {
    "corner":  str,
    "source":  str,
    "vdd":     (0.5, 2.0),
    "ui_ps":   (100.0, 10000.0),
    "driver": {
        "codes":      {"zq_p": (0, 7), "zq_n": (0, 7)},
        "ohm_p":      ("list", 8, *OHM),
        "ohm_n":      ("list", 8, *OHM),
        "ohm":        {"high": OHM, "mid": OHM, "low": OHM},
        "delay_ps":   {"rise": TIME, "fall": TIME},
        "edge_ps":    {"rise": EDGE, "fall": EDGE},
        "levels_mv":  {"low": (0.0, 2000.0), "mid": (0.0, 2000.0), "high": (0.0, 2000.0)},
    },
    "serializer": {
        "delay_ps":   {"rise": TIME, "fall": TIME},
    },
    "delay_line": {
        "rise_ps":    ("list", 32, *TIME),
        "fall_ps":    ("list", 32, *TIME),
    },
    "comparator": {
        "delay_ps":   {"cm036": TIME, "cm060": TIME, "cm084": TIME, "od300": TIME},
        "rise_fall_ps":     SIGNED,
        "offset_mv_3sigma": (0.0, 200.0),
        "offset_mv":        ("list", 3, *SIGNED),
        "trim_step_mv":     (0.1, 50.0),
        "trim_curve_mv":    ("list", 31, *SIGNED),
        "overdrive_ps":     {"od020": TIME, "od040": TIME, "od080": TIME, "od160": TIME, "od300": TIME},
        "after630_ps":      {"cm036": TIME, "cm060": TIME, "cm084": TIME},
        "od630_ps":         {"cm036": TIME, "cm060": TIME, "cm084": TIME},
        "single_ps":        {"inp_rise": TIME, "inp_fall": TIME, "inn_rise": TIME, "inn_fall": TIME,
                             "inp_split": SIGNED, "inn_split": SIGNED},
    },
    "cdr": {
        "delay_ps":         TIME,
        "mask_ps":          TIME,
        "setup_ps":         SIGNED,
        "hold_ps":          SIGNED,
        "clock_to_out_ps":  LAUNCH,
    },
    "phase_detector": {
        "threshold_rise_ps": SIGNED,
        "threshold_fall_ps": SIGNED,
        "half_shift_ps":     (0.0, 100.0),
    },
    "zq_cal": {
        "zq_ohm":           OHM,
        "zp_ohm":           ("list", 8, *OHM),
        "zn_ohm":           ("list", 8, *OHM),
        "round_mv":         (0.0, 200.0),
        "offset_mv_3sigma": (0.0, 200.0),
        "settle_ns":        (0.0, 100000.0),
    },
    "deserializer": {
        "clock_to_out_ps":  LAUNCH,
    },
    "settle_ns": (0.0, 100000.0),
}

INTEGER_KEYS  = {"driver.codes.zq_p", "driver.codes.zq_n"}
OPTIONAL_KEYS = {"comparator.offset_mv", "comparator.trim_step_mv", "comparator.trim_curve_mv"}

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _number(value, path, low, high):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{path} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"{path} is not finite")
    if not low <= value <= high:
        raise ModelError(f"{path} = {value} is outside {low} to {high}")
    if path in INTEGER_KEYS and value != int(value):
        raise ModelError(f"{path} = {value} is not a whole code")
    return int(value) if path in INTEGER_KEYS else float(value)


def _check(value, schema, path):
    if schema is str:
        if not isinstance(value, str) or not value.strip():
            raise ModelError(f"{path} is not a non-empty string")
        return value
    if isinstance(schema, dict):
        if not isinstance(value, dict):
            raise ModelError(f"{path or 'the file'} is not a table")
        missing = sorted(key for key in set(schema) - set(value) if _join(path, key) not in OPTIONAL_KEYS)
        unknown = sorted(set(value) - set(schema))
        if missing:
            raise ModelError(f"missing {', '.join(_join(path, key) for key in missing)}")
        if unknown:
            raise ModelError(f"unknown {', '.join(_join(path, key) for key in unknown)}")
        return {key: _check(value[key], schema[key], _join(path, key)) for key in schema if key in value}
    if schema[0] == "list":
        _, length, low, high = schema
        if not isinstance(value, list) or len(value) != length:
            raise ModelError(f"{path} is not a list of {length} numbers")
        return [_number(item, f"{path}[{index}]", low, high) for index, item in enumerate(value)]
    return _number(value, path, *schema)


def _join(path, key):
    return f"{path}.{key}" if path else key


def check(figures):
    """A checked copy of one corner's figures, or ModelError."""
    checked = _check(figures, SCHEMA, "")
    levels = checked["driver"]["levels_mv"]
    if not levels["low"] < levels["mid"] < levels["high"]:
        raise ModelError("driver.levels_mv must rise from low through mid to high")
    if levels["high"] > 1000 * checked["vdd"]:
        raise ModelError("driver.levels_mv.high is above vdd")
    curve = checked["comparator"].get("trim_curve_mv")
    if curve is not None and curve[15] != 0:
        raise ModelError("comparator.trim_curve_mv must be 0 at no trim (its 16th entry)")
    return checked


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def load(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"no parameters: {error}") from None
    try:
        figures = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    try:
        return check(figures)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def save(figures, path):
    checked = check(figures)
    Path(path).write_text(json.dumps(checked, indent=2) + "\n")
    return Path(path)
