# ==============================================================================
# test_blocks.py   params mapping, corner and samples of blocks.py
# ==============================================================================

import pytest

from model import blocks
from test_spice import HEADER, NETLIST

# ------------------------------------------------------------------------------
# Params mapping
# ------------------------------------------------------------------------------

def bench_figures():
    """Figures of every bench, each value unequal to its partner so that a swap shows."""
    driver = {"level_low_mv": 300.0, "level_mid_mv": 600.0, "level_high_mv": 900.0,
              "z_low_ohm": 51.0, "z_mid_ohm": 52.0, "z_high_ohm": 53.0,
              "delay_lh_ps": 220.0, "delay_hl_ps": 230.0, "edge_rise_ps": 25.0, "edge_fall_ps": 21.0,
              "enable_ps": 400.0}
    driver |= {f"z_low_c{code}_ohm": 60.0 - code for code in range(8)}
    driver |= {f"z_high_c{code}_ohm": 70.0 - code for code in range(8)}
    serializer = {f"t_slot{slot}_rise_ps": 240.0 + slot for slot in range(4)}
    serializer |= {f"t_slot{slot}_fall_ps": 250.0 + slot for slot in range(4)}
    delay = {f"d1r_c{code:02d}_ps": 1000.0 + 10 * code for code in range(32)}
    delay |= {f"d1f_c{code:02d}_ps": 1001.0 + 10 * code for code in range(32)}
    comparator = {"delay_cm036_ps": 196.0, "delay_cm060_ps": 167.0, "delay_cm084_ps": 200.0,
                  "delay_od300_ps": 95.0, "delay_cm060_rise_ps": 167.0, "delay_cm060_fall_ps": 165.5,
                  "wake_ps": 1400.0,
                  "delay_od020_ps": 328.0, "delay_od040_ps": 235.0, "delay_od160_ps": 121.0,
                  "single_inp_rise_ps": 86.0, "single_inp_fall_ps": 93.0, "single_inn_rise_ps": 116.0,
                  "single_inn_fall_ps": 107.0, "single_inp_split_ps": -7.0, "single_inn_split_ps": 9.0,
                  "delay_cm036_after630_ps": 184.0, "delay_cm060_after630_ps": 199.0,
                  "delay_cm084_after630_ps": 220.0, "delay_cm036_od630_ps": 99.0,
                  "delay_cm060_od630_ps": 92.0, "delay_cm084_od630_ps": 105.0}
    # Steps of 3 mV near no trim and 2 mV further out, so a linear step would show
    trim = {"offset_untrimmed_mv": -0.2}
    trim |= {f"offset_level{level}_mv": -0.2 - 3.0 * max(-2, min(2, level - 16))
             - 2.0 * (level - 16 - max(-2, min(2, level - 16))) for level in range(1, 32)}
    cdr = {"delay_ps": 362.0, "mask_ps": 353.0, "setup_ps": 61.0, "hold_ps": -47.0, "clock_to_out_ps": 163.0}
    pd = {"threshold_rise_ps": 0.3, "threshold_fall_ps": -0.1, "half_shift_rise_ps": 4.0, "half_shift_fall_ps": 5.0}
    zq_cal = {"zq_ohm": 100.5, "round_mv": 6.9, "offset_mv": 0.1, "settle_ns": 8.8}
    zq_cal |= {f"zp_ohm_c{code}": 116.0 - 5 * code for code in range(8)}
    zq_cal |= {f"zn_ohm_c{code}": 117.0 - 5 * code for code in range(8)}
    return {"serializer": serializer, "delay": delay, "driver": driver, "comparator": comparator,
            "comparator_trim": trim, "cdr": cdr,
            "deserializer": {"q_clk_to_out_ps": 58.0}, "pd": pd, "zq_cal": zq_cal}


def corner():
    return blocks.Corner("tt", HEADER, NETLIST, 1.2, None, "test")


def test_every_bench_figure_is_read():
    wanted = {bench.name: set(bench.figures) for bench in blocks.BENCHES}
    given = {name: set(figures) for name, figures in bench_figures().items()}
    assert wanted == given


def test_params_map_the_figures():
    params = blocks.params_of(bench_figures(), corner())
    assert params["corner"] == "tt" and params["vdd"] == 1.2 and params["ui_ps"] == 800.0
    driver = params["driver"]
    assert driver["ohm_p"] == [70.0 - code for code in range(8)]
    assert driver["ohm_n"] == [60.0 - code for code in range(8)]
    assert driver["ohm"] == {"high": 53.0, "mid": 52.0, "low": 51.0}
    assert driver["delay_ps"] == {"rise": 220.0, "fall": 230.0}
    assert driver["edge_ps"] == {"rise": 25.0, "fall": 21.0}
    assert driver["levels_mv"] == {"low": 300.0, "mid": 600.0, "high": 900.0}
    assert params["serializer"]["delay_ps"] == {"rise": 241.5, "fall": 251.5}
    assert params["delay_line"]["rise_ps"][0] == 1000.0 and params["delay_line"]["rise_ps"][31] == 1310.0
    assert params["delay_line"]["fall_ps"][1] == 1011.0
    comparator = params["comparator"]
    assert comparator["delay_ps"] == {"cm036": 196.0, "cm060": 167.0, "cm084": 200.0, "od300": 95.0}
    assert comparator["rise_fall_ps"] == 1.5
    assert comparator["overdrive_ps"]["od080"] == 167.0 and comparator["overdrive_ps"]["od020"] == 328.0
    assert comparator["single_ps"]["inp_rise"] == 86.0 and comparator["single_ps"]["inn_fall"] == 107.0
    assert comparator["after630_ps"] == {"cm036": 184.0, "cm060": 199.0, "cm084": 220.0}
    assert comparator["od630_ps"] == {"cm036": 99.0, "cm060": 92.0, "cm084": 105.0}
    assert comparator["offset_mv"] == [-0.2, -0.2, -0.2]
    assert comparator["trim_step_mv"] == pytest.approx((3 * 2 + 2 * 13) / 15)
    assert comparator["trim_curve_mv"][15] == 0 and len(comparator["trim_curve_mv"]) == 31
    assert comparator["trim_curve_mv"][14] == pytest.approx(3.0)
    assert comparator["trim_curve_mv"][17] == pytest.approx(-6.0)
    assert comparator["trim_curve_mv"][0] == pytest.approx(32.0)
    assert comparator["trim_curve_mv"][30] == pytest.approx(-32.0)
    assert params["cdr"]["hold_ps"] == -47.0 and params["cdr"]["setup_ps"] == 61.0
    assert params["phase_detector"] == {"threshold_rise_ps": 0.3, "threshold_fall_ps": -0.1, "half_shift_ps": 4.5}
    assert params["deserializer"]["clock_to_out_ps"] == 58.0
    assert params["settle_ns"] == pytest.approx(1.4)


def test_zq_cal_figures_are_mapped():
    zq_cal = blocks.params_of(bench_figures(), corner())["zq_cal"]
    assert zq_cal["zq_ohm"] == 100.5 and zq_cal["round_mv"] == 6.9 and zq_cal["settle_ns"] == 8.8
    assert zq_cal["zp_ohm"][7] == 81.0 and zq_cal["zn_ohm"][0] == 117.0


def test_stand_ins_are_named_in_the_source():
    params = blocks.params_of(bench_figures(), corner())
    assert params["comparator"]["offset_mv_3sigma"] == blocks.COMPARATOR_OFFSET_STAND_IN[0]
    assert params["zq_cal"]["offset_mv_3sigma"] == blocks.ZQ_OFFSET_STAND_IN[0]
    assert "stand-in, comparator offset_mv_3sigma" in params["source"]
    assert "stand-in, zq_cal offset_mv_3sigma" in params["source"]


def test_missing_bench_figure_fails_in_the_mapping():
    figures = bench_figures()
    del figures["cdr"]["mask_ps"]
    with pytest.raises(blocks.BlockError, match="bench cdr: no figure mask_ps"):
        blocks.params_of(figures, corner())


# ------------------------------------------------------------------------------
# Corner from signoff's environment
# ------------------------------------------------------------------------------

def test_corner_from_signoff(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text(HEADER.replace("* tt", "* ss"))
    (tmp_path / "cells.spice").write_text(NETLIST)
    for key, value in {"HEADER": tmp_path / "header.spice", "NETLIST": tmp_path / "cells.spice", "DIR": tmp_path,
                       "CORNER": "ss", "VDD": "1.14", "WIRE_CAP": "1.1", "SEED": ""}.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(value))
    found = blocks.corner_from_environment(None)
    assert (found.name, found.vdd, found.folder) == ("ss", 1.14, tmp_path)
    assert found.netlist == NETLIST and "wire_cap=1.0" in found.header
    with pytest.raises(blocks.BlockError, match="differs"):
        blocks.corner_from_environment("tt")


def test_corner_needs_the_whole_signoff_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(blocks.BlockError, match="SIGNOFF_NETLIST"):
        blocks.corner_from_environment(None)


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(blocks.BlockError, match="corner xx"):
        blocks.corner_from_environment("xx")


def test_params_pass_the_model_schema():
    from model import params

    figures = bench_figures()
    checked = params.check(blocks.params_of(figures, corner()))
    assert checked["comparator"]["single_ps"]["inn_rise"] == 116.0


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

KIT_HEADER = """* ss
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.option seed=1
.temp 105
.param vdd=1.14
"""


def test_mismatch_header_draws_a_sample():
    lines = blocks.mismatch_header(KIT_HEADER, 7).splitlines()
    assert ".lib /kit/cornerMOSlv.lib mos_ss_mismatch" in lines
    assert ".lib /kit/cornerRES.lib res_wcs_mismatch" in lines
    assert ".lib /kit/cornerHBT.lib hbt_wcs_mismatch" in lines
    assert ".lib /kit/cornerDIO.lib dio_ss" in lines
    assert ".option seed=7" in lines


def test_mismatch_header_needs_the_kit_sections():
    with pytest.raises(blocks.BlockError, match="no sample"):
        blocks.mismatch_header(HEADER, 2)


def test_spread_is_three_standard_deviations():
    assert blocks.spread_of([1.0, -1.0, 1.0, -1.0], "comparator") == pytest.approx(3 * (4 / 3) ** 0.5)
    with pytest.raises(blocks.BlockError, match="mismatch acts"):
        blocks.spread_of([0.5, 0.5, 0.5], "comparator")


def test_spreads_replace_the_offset_stand_ins():
    figures = bench_figures()
    params = blocks.params_of(figures, corner(), {"comparator_trim": 12.5, "zq_cal": 1.5}, 20)
    assert params["comparator"]["offset_mv_3sigma"] == 12.5
    assert params["zq_cal"]["offset_mv_3sigma"] == 1.5
    assert "stand-in" not in params["source"]
    assert "comparator and zq_cal is 3 standard deviations of the untrimmed offset over 20 mismatch samples" in params["source"]


def test_save_writes_through_the_model_schema(tmp_path):
    from model import params

    figures = blocks.params_of(bench_figures(), corner())
    blocks.save(figures, tmp_path / "params_tt.json")
    assert params.load(tmp_path / "params_tt.json")["cdr"]["mask_ps"] == 353.0
    figures["driver"]["ohm_p"] = figures["driver"]["ohm_p"][:7]
    with pytest.raises(blocks.BlockError, match="driver.ohm_p"):
        blocks.save(figures, tmp_path / "bad.json")


def test_missing_bench_deck_fails_before_any_run(monkeypatch):
    monkeypatch.setattr(blocks, "BENCHES", [blocks.Bench("absent", "absent_tb.sp", ("x_ps",))])
    with pytest.raises(blocks.BlockError, match="no bench absent_tb.sp"):
        blocks.run_all(corner())
