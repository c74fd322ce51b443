# ==============================================================================
# test_spice.py   netlists, decks, ngspice runs and log readers
# ==============================================================================

import pytest

from model import spice


HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
.param wire_cap=1.0
"""

NETLIST = """.subckt comparator inp inn en out vdd vss
R1 inp inn 1k
.ends comparator
"""

BENCH = """* ==============================================================================
* comparator_tb.sp   delay of the comparator
* ==============================================================================

.include ../circuits/comparator.sp
.INC "../circuits/pad.sp"
.include stimulus.sp

Vdd   vdd  0    {vdd}
.control
run
.endc
.end
"""


# ------------------------------------------------------------------------------
# Deck writer
# ------------------------------------------------------------------------------

def test_deck_strips_the_circuit_includes(tmp_path):
    text = spice.deck_text(BENCH, HEADER, NETLIST, "comparator at tt", tmp_path)
    lines = text.splitlines()
    assert lines[0] == "* comparator at tt"
    assert not any("circuits/" in line for line in lines)
    assert f".include {(tmp_path / 'stimulus.sp').resolve()}" in lines
    assert ".subckt comparator inp inn en out vdd vss" in lines


def test_deck_orders_header_cells_bench_and_one_end(tmp_path):
    text = spice.deck_text(BENCH, HEADER, NETLIST, "comparator at tt", tmp_path)
    lines = text.splitlines()
    assert lines.index(".temp 27") < lines.index(".subckt comparator inp inn en out vdd vss") < lines.index(".control")
    assert lines[-1] == ".end"
    assert sum(line.strip().lower() == ".end" for line in lines) == 1
    assert ".endc" in lines


def test_deck_states_the_corner_parameters_after_the_bench(tmp_path):
    bench = BENCH.replace("Vdd   vdd  0    {vdd}", ".param vdd=9.9\nVdd   vdd  0    {vdd}")
    lines = spice.deck_text(bench, HEADER, NETLIST, "comparator at tt", tmp_path).splitlines()
    assert max(index for index, line in enumerate(lines) if line.startswith(".param vdd=")) > lines.index(".param vdd=9.9")
    assert lines[-2].startswith(".param deck_spare0=0")


def test_deck_overrides_follow_the_bench_defaults(tmp_path):
    bench = BENCH.replace("Vdd   vdd  0    {vdd}", ".param code_p = 3\n.param code_n = 3\nVdd   vdd  0    {vdd}")
    lines = spice.deck_text(bench, HEADER, NETLIST, "driver at tt", tmp_path,
                             {"code_p": 5, "code_n": 6}).splitlines()
    assert lines.index(".param code_p=5") > lines.index(".param code_p = 3")
    assert lines.index(".param code_n=6") > lines.index(".param code_n = 3")
    assert lines[-2].startswith(".param deck_spare0=0")


def test_deck_refuses_a_library_of_its_own(tmp_path):
    with pytest.raises(spice.SpiceError, match="library"):
        spice.deck_text(".lib /kit/cornerMOSlv.lib mos_ff\n" + BENCH, HEADER, NETLIST, "x", tmp_path)


# ------------------------------------------------------------------------------
# Log reader
# ------------------------------------------------------------------------------

LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
r060                =  1.673464e-10 targ=  1.217346e-09 trig=  1.050000e-09
delay_cm060_ps = 167.346
delay_cm036_ps = 196.519
offset_mv = -0.188955
delay_cm036_ps = 201.5
Note: Simulation executed from .control section
"""


def test_parser_reads_names_and_values():
    printed = spice.parse_figures(LOG)
    assert printed["delay_cm060_ps"] == [167.346]
    assert printed["offset_mv"] == [-0.188955]
    assert printed["r060"] == [pytest.approx(1.673464e-10)]


def test_reader_takes_the_last_value():
    figures = spice.read_figures(LOG, ["delay_cm036_ps", "offset_mv"], "bench comparator")
    assert figures == {"delay_cm036_ps": 201.5, "offset_mv": -0.188955}


def test_missing_figure_fails_with_bench_and_name():
    with pytest.raises(spice.SpiceError, match=r"bench comparator.*no figure delay_od020_ps"):
        spice.read_figures(LOG, ["delay_cm060_ps", "delay_od020_ps"], "bench comparator")


@pytest.mark.parametrize("line", ["delay_cm060_ps = ", "delay_cm060_ps = $&delay_cm060",
                                  "delay_cm060_ps = nan", "delay_cm060_ps = 1.6.7x"])
def test_garbled_figure_fails(line):
    with pytest.raises(spice.SpiceError, match="delay_cm060_ps is no number"):
        spice.read_figures(LOG + line + "\n", ["delay_cm060_ps"], "bench comparator")


def test_failed_measure_fails():
    text = LOG + " meas tran r020 trig d020 val=0 rise=1 targ v(out020) val=0.6 rise=1 failed!\n"
    with pytest.raises(spice.SpiceError, match="measure r020 failed"):
        spice.read_figures(text, ["offset_mv"], "bench comparator")


@pytest.mark.parametrize("line", ["Error: RHS \"tx * 2\" invalid", "Error: an arbiter never flipped",
                                  "doAnalyses: TRAN:  Timestep too small", "Error: &q: no such variable."])
def test_ngspice_error_fails(line):
    with pytest.raises(spice.SpiceError, match="ngspice"):
        spice.read_figures(LOG + line + "\n", ["offset_mv"], "bench comparator")


def test_figure_named_error_is_no_error():
    figures = spice.read_figures(LOG + "errors = 0\nword_errors = 0\n", ["errors"], "bench deserializer")
    assert figures["errors"] == 0


# ------------------------------------------------------------------------------
# Cells that a bench uses
# ------------------------------------------------------------------------------

CELLS = """* cells
.subckt top a b vdd vss
Xinner a n vdd vss inner   $ a comment that names spare
+ w=1u
Xleaf n b vdd vss leaf ; another comment, spare
.subckt inner x y vdd vss
R1 x y 1k
.ends inner
.ends top
.subckt leaf x y vdd vss
R1 x y 2k
.ends leaf
.subckt spare x y vdd vss
R1 x y 3k
.ends spare
"""


def test_used_cells_follows_instances_and_keeps_nested_definitions():
    kept = spice.used_cells(CELLS, "Xdut in out vdd 0 top\n")
    assert ".subckt top" in kept and ".subckt inner" in kept and ".subckt leaf" in kept
    assert "spare x y" not in kept
    assert "* cells" not in kept


def test_used_cells_are_the_same_whatever_the_comments_around_them():
    bench = "Xdut in out vdd 0 leaf\n"
    other = CELLS.replace("* cells", "* The cells of bench lane_ac\n\n* rx_term\n")
    assert spice.used_cells(other, bench) == spice.used_cells(CELLS, bench)


def test_used_cells_keeps_nothing_that_the_bench_does_not_use():
    kept = spice.used_cells(CELLS, "Xdut in out vdd 0 leaf\n")
    assert ".subckt leaf" in kept and ".subckt top" not in kept


def test_used_cells_refuses_an_unclosed_subcircuit():
    with pytest.raises(spice.SpiceError, match="no .ends"):
        spice.used_cells(".subckt open a b\nR1 a b 1k\n", "Xdut a b open\n")



# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

DIVIDER = """* divider
V1 in 0 1.2
R1 in mid 1k
R2 mid 0 1k
.control
op
print v(mid)
.endc
.end
"""


def test_run_writes_the_deck_and_returns_its_log(tmp_path):
    text, cpu, status = spice.run(DIVIDER, tmp_path / "a", "divider")
    assert status == 0 and cpu >= 0
    assert "v(mid) = 6" in text
    assert (tmp_path / "a" / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "a" / "divider.log").read_text() == text
    assert "num_threads=1" in (tmp_path / "a" / ".spiceinit").read_text()


def test_run_runs_the_same_deck_anew(tmp_path):
    spice.run(DIVIDER, tmp_path / "a", "divider")
    (tmp_path / "a" / "divider.log").write_text("v(mid) = 0\n")
    text, _, _ = spice.run(DIVIDER, tmp_path / "a", "divider")
    assert "v(mid) = 6" in text


def test_failed_run_returns_its_status(tmp_path):
    broken = "* broken\nV1 in 0 1\nR1 in 0 1k\n.control\nop\nquit 3\n.endc\n.end\n"
    assert spice.run(broken, tmp_path / "a", "broken")[2] != 0


# ------------------------------------------------------------------------------
# Extracted netlists: wire scaling and merged fingers
# ------------------------------------------------------------------------------

EXTRACTED = """* delay_line, extracted by Magic
.subckt cell a b vdd vss
X0 a g b vss sg13_lv_nmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X2 a g2 b vss sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.3u l=0.13u pre_layout=0
Cw0 a vss 1.2e-15
Cw1 a b 2.5e-16
.ends cell
"""


def test_wire_capacitors_follow_wire_cap():
    scaled = spice.scaled_wires(EXTRACTED, "1.1")
    values = {line.split()[0]: float(line.split()[3]) for line in scaled.splitlines() if line.startswith("Cw")}
    assert values == {"Cw0": pytest.approx(1.32e-15), "Cw1": pytest.approx(2.75e-16)}


def test_extracted_wires_need_a_wire_cap():
    with pytest.raises(spice.SpiceError, match="wire_cap"):
        spice.scaled_wires(EXTRACTED, None)


def test_schematic_needs_no_wire_cap():
    schematic = ".subckt cell a b\nXC1 a b cparasitic c=5f\n.ends cell\n"
    assert spice.scaled_wires(schematic, None) == schematic


def test_parallel_fingers_merge_with_the_sum_of_their_junctions():
    merged = [line for line in spice.merged_fingers(EXTRACTED).splitlines() if line.startswith("X")]
    assert len(merged) == 2
    words = dict(item.split("=") for item in merged[0].split()[6:])
    assert merged[0].split()[1:4] == ["a", "g", "b"] and words["m"] == "2"
    # Each terminal keeps the sum over the fingers of what it had in each
    assert 2 * spice.spice_value(words["ad"]) == pytest.approx(2 * 55.5e-15)
    assert 2 * spice.spice_value(words["as"]) == pytest.approx(2 * 0.1005e-12)
    assert 2 * spice.spice_value(words["pd"]) == pytest.approx(2 * 0.74e-6)
    assert 2 * spice.spice_value(words["ps"]) == pytest.approx(2 * 1.34e-6)
    assert "m=" not in merged[1] and merged[1].split()[2] == "g2"


def test_schematic_devices_are_not_merged():
    schematic = (".subckt inv a y vdd vss\n"
                 "XM1 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2u pd=2u   $ note\n"
                 "XM2 y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2u pd=2u\n"
                 ".ends inv\n")
    assert spice.merged_fingers(schematic) == schematic
