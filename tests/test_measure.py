# ==============================================================================
# test_measure.py   edge, skew, eye and energy measures on known signals
# ==============================================================================

import numpy as np
import pytest

from model import measure

UI = 800e-12


def ramp_train(edges, rising_first, time, swing=1.2, edge=40e-12):
    """A signal that toggles at each listed time with a linear edge."""
    value = np.zeros_like(time) if rising_first else np.full_like(time, swing)
    high = not rising_first
    for at in edges:
        target = 0.0 if high else swing
        part = np.clip((time - at) / edge + 0.5, 0, 1)
        value = np.where(time >= at - edge / 2, (1 - part) * (swing - target) + part * target, value)
        high = not high
    return value


def training_pair(bc_late_rise, bc_late_fall, count=12):
    """BC and CA on the training pattern, BC shifted on its rising and falling edges."""
    time = np.arange(0, (count + 2) * UI, 1e-12)
    ca_edges = [(index + 1) * UI for index in range(count)]
    bc_edges = [at + (bc_late_rise if index % 2 == 0 else bc_late_fall) for index, at in enumerate(ca_edges)]
    return time, ramp_train(bc_edges, True, time), ramp_train(ca_edges, True, time)


def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 0.0])
    assert measure.crossings(time, value, 0.25, 1) == pytest.approx([0.25])
    assert measure.crossings(time, value, 0.25, -1) == pytest.approx([1.75])


def test_skew_sign_and_size():
    time, bc, ca = training_pair(20e-12, 20e-12)
    result = measure.skew(time, bc, ca, 0.6, 0, UI / 2)
    assert result["rise"] == pytest.approx(20e-12, abs=0.5e-12)
    assert result["fall"] == pytest.approx(20e-12, abs=0.5e-12)
    time, bc, ca = training_pair(-15e-12, -15e-12)
    result = measure.skew(time, bc, ca, 0.6, 0, UI / 2)
    assert result["rise"] == pytest.approx(-15e-12, abs=0.5e-12)
    assert result["worst"] == pytest.approx(15e-12, abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(25e-12, -5e-12), (-5e-12, 25e-12), (8e-12, -30e-12), (-30e-12, 8e-12)])
def test_skew_takes_the_worse_pair_in_either_order(rise, fall):
    time, bc, ca = training_pair(rise, fall)
    result = measure.skew(time, bc, ca, 0.6, 0, UI / 2)
    assert result["rise"] == pytest.approx(rise, abs=0.5e-12)
    assert result["fall"] == pytest.approx(fall, abs=0.5e-12)
    assert result["worst"] == pytest.approx(max(abs(rise), abs(fall)), abs=0.5e-12)


def test_skew_without_pairs_fails():
    time = np.arange(0, 4 * UI, 1e-12)
    flat = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.skew(time, flat, flat, 0.6, 0, UI / 2)


def test_eye_width_of_known_spread():
    symbols = np.arange(50) * UI
    edges = np.concatenate([symbols + 100e-12, symbols + 250e-12, symbols + 180e-12])
    assert measure.eye_width(edges, UI) == pytest.approx(UI - 150e-12)


def test_eye_width_across_the_fold():
    symbols = np.arange(50) * UI
    edges = np.concatenate([symbols + 760e-12, symbols + 830e-12])
    assert measure.eye_width(edges, UI) == pytest.approx(UI - 70e-12)


def test_eye_width_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.eye_width([1e-9], UI)


def test_energy_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -2e-3)
    assert measure.energy(time, current, 1.2, 2e-9, 7e-9) == pytest.approx(1.2 * 2e-3 * 5e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.energy(time, current, 1.2, 2e-9, 12e-9)


def test_words_unpack_in_order():
    period = 4 * UI
    time = np.arange(0, 3 * period, 5e-12)
    clock = np.where(np.mod(time, period) < period / 2, 1.2, 0.0)
    pattern = [1, 0, 0, 1,  0, 1, 1, 0,  1, 1, 0, 0]
    bits = [np.full_like(time, 1.2 * value) for value in pattern]
    samples = measure.words(time, clock, bits, 0.6, 0)
    assert samples[:4] == [(1, 0, 1), (0, 1, 1), (0, 1, 0), (1, 0, 0)]


def test_missing_output_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", ["v(a)"])


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 0.1\n 1e-12 nan\n",
    " time v(a)\n 0 0.1\n 1e-12 0.x2\n",
    " time v(b)\n 0 0.1\n 1e-12 0.2\n",
    " time v(a)\n 0 0.1\n 1e-12\n",
    " time v(a)\n 0 0.1\n",
])
def test_garbled_output_fails(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path, ["v(a)"])


def test_good_output_reads(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a) i(vtx)\n 0 0.1 -1e-3\n 1e-12 0.2 -2e-3\n")
    table = measure.read_table(path, ["v(a)", "i(vtx)"])
    assert table["i(vtx)"][1] == pytest.approx(-2e-3)
