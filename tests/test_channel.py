# ==============================================================================
# test_channel.py   loss, pulse and generator checks of the flex
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

ROOT    = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel"
sys.path.insert(0, str(CHANNEL))

import flex     # noqa: E402
import flexsim  # noqa: E402

F_NYQUIST = 625e6


def generate(tmp_path, *args):
    return subprocess.run([sys.executable, str(CHANNEL / "flex.py"), *args],
                          cwd=tmp_path, capture_output=True, text=True)


@pytest.fixture(scope="module")
def matched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("matched")
    result = generate(folder, "10,10,10", "-o", "flex.sp")
    assert result.returncode == 0, result.stderr
    return folder / "flex.sp"


# ------------------------------------------------------------------------------
# Insertion loss
# ------------------------------------------------------------------------------

def test_wire_to_wire_loss_at_nyquist(matched, tmp_path):
    freq, s = flexsim.sparameters(matched, "lin", 1, F_NYQUIST, F_NYQUIST, tmp_path)
    loss = flexsim.loss_db(flexsim.wire_to_wire(s))[0]
    assert freq[0] == pytest.approx(F_NYQUIST)
    assert loss == pytest.approx(3.0, abs=0.2)


def test_loss_grows_with_frequency(matched, tmp_path):
    freq, s = flexsim.sparameters(matched, "dec", 10, 10e6, 2.5e9, tmp_path)
    loss = flexsim.loss_db(flexsim.wire_to_wire(s))
    assert np.all(np.diff(loss) > 0)
    assert loss[0] < 1.0


# ------------------------------------------------------------------------------
# Pulse against the FFT of S21
# ------------------------------------------------------------------------------

# The spectrum runs to 40 GHz, past the 23 GHz cut-off of the 13.75 ps LC
# sections, and a 16 ns period leaves the tail of the pulse well inside it.
PERIOD   = 16e-9
F_TOP    = 40e9
DT       = 1e-12
START    = 1e-9
EDGE     = 50e-12
WIDTH    = 800e-12


def pulse_points():
    return [(0, 0), (START, 0), (START + EDGE, 1),
            (START + WIDTH, 1), (START + WIDTH + EDGE, 0)]


def predicted_pulse(netlist, folder):
    """Output at a_out from S41 of the six-port, extrapolated to DC."""
    df = 1 / PERIOD
    count = int(round(F_TOP / df))
    freq, s = flexsim.sparameters(netlist, "lin", count, df, F_TOP, folder)
    network = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"),
                           s=s, z0=flexsim.Z_PORT)
    network = network.extrapolate_to_dc(kind="cubic")
    s41 = network.s[:, 3, 0]

    # A 50 ohm source launches half of its open-circuit voltage
    time = np.arange(int(round(PERIOD / DT))) * DT
    source = np.interp(time, *zip(*pulse_points()))
    spectrum = np.fft.rfft(source)
    spectrum[len(s41):] = 0
    spectrum[:len(s41)] *= s41 / 2
    return time, np.fft.irfft(spectrum, n=len(time))


def rising_delay(time, wave):
    return flexsim.crossing(time, wave, wave.max() / 2) - (START + EDGE / 2)


def test_pulse_matches_fft_of_s21(matched, tmp_path):
    time, expected = predicted_pulse(matched, tmp_path / "sp")
    sim_time, volts = flexsim.transient(matched, {"a_in": pulse_points()}, 6e-9,
                                        step=DT, folder=tmp_path / "tran")
    simulated = volts["a_out"]

    peak = simulated.max()
    assert peak > 0.2
    assert peak == pytest.approx(expected.max(), rel=0.02)
    delay = rising_delay(sim_time, simulated)
    assert delay == pytest.approx(rising_delay(time, expected), abs=2e-12)
    assert delay == pytest.approx(10 * flex.DELAY, rel=0.1)

    # Whole waveform, not only the peak
    window = time < sim_time[-1]
    error = np.abs(np.interp(time[window], sim_time, simulated) - expected[window])
    assert error.max() < 0.02 * peak


# ------------------------------------------------------------------------------
# Skew of the named cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, skew_ps", [
    ("matched",     0),
    ("b_long",     33),
    ("ac_long",   -33),
    ("b_long_2cm", 110),
])
def test_skew_of_b_against_a(case, skew_ps, tmp_path):
    delays = flexsim.edge_delays(CHANNEL / f"flex_{case}.sp", folder=tmp_path)
    assert (delays["b_out"] - delays["a_out"]) * 1e12 == pytest.approx(skew_ps, abs=5)
    assert delays["c_out"] == pytest.approx(delays["a_out"], abs=1e-13)


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def body(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


@pytest.mark.parametrize("case", sorted(flex.CASES))
def test_committed_netlists_are_current(case):
    committed = (CHANNEL / f"flex_{case}.sp").read_text()
    assert committed.startswith("* ===")
    assert "generated by channel/flex.py" in committed.splitlines()[1]
    assert committed.splitlines()[3].startswith("* python3 channel/flex.py")
    fresh = flex.netlist(f"flex_{case}", flex.CASES[case], "")
    assert body(committed) == body(fresh)


def test_writes_any_lengths(tmp_path):
    result = generate(tmp_path, "10,10.6,10", "-o", "out.sp")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.sp").read_text()
    assert "* python3 channel/flex.py 10,10.6,10 -o out.sp" in text
    assert ".subckt flex_10_10p6_10 a_in b_in c_in a_out b_out c_out gnd" in text
    assert ".ends flex_10_10p6_10" in text
    assert flexsim.subckt_name(tmp_path / "out.sp") == "flex_10_10p6_10"


def test_named_case_with_output(tmp_path):
    result = generate(tmp_path, "b_long_2cm", "-o", "named.sp")
    assert result.returncode == 0, result.stderr
    assert flexsim.subckt_name(tmp_path / "named.sp") == "flex_b_long_2cm"


@pytest.mark.parametrize("argument", ["10,x,10", "10,10", "10,10,10,10", "10,,10",
                                      "10,-1,10", "10,nan,10", "long"])
def test_rejects_garbled_lengths(argument, tmp_path):
    result = generate(tmp_path, argument, "-o", "bad.sp")
    assert result.returncode != 0
    assert not (tmp_path / "bad.sp").exists()


def test_rejects_no_case(tmp_path):
    assert generate(tmp_path).returncode != 0
    assert generate(tmp_path, "--all", "matched").returncode != 0
