# ==============================================================================
# test_datasheet.py   margin scan of the datasheet from model bench folders
# ==============================================================================

import json
import shutil
from pathlib import Path

import pytest

import datasheet

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def bench_folder(root, corner, codes=(10, 0)):
    """A model bench folder of one corner as the sign-off run leaves it, from the nominal figures."""
    run = root / "lane" / "spec" / "model" / corner
    (run / "logic").mkdir(parents=True)
    shutil.copy(CASES / "model_nominal.json", run / "params.json")
    shutil.copy(CASES / "model_channels.npz", run / "params_channels.npz")
    record = {"case": "training", "ac_code": codes[0], "b_code": codes[1]}
    (run / "logic" / "b_long_2cm.json").write_text(json.dumps({"records": [record]}))
    return run


def test_margins_at_the_trained_codes(tmp_path):
    # The untrained codes leave B's edges late, so the earlier margin shrinks
    bench_folder(tmp_path, "tt")
    bench_folder(tmp_path, "ss", codes=(0, 0))
    results = datasheet.corner_margins(tmp_path, ("tt", "ss"))
    trained, untrained = results["tt"], results["ss"]
    assert trained["codes"] == (10, 0) and untrained["codes"] == (0, 0)
    assert trained["early_ps"] > untrained["early_ps"] + 20
    assert trained["delay_ps"] == untrained["delay_ps"] > 0
    datasheet.plot_margins(results, tmp_path / "margin_scan.png", "test run")
    assert (tmp_path / "margin_scan.png").stat().st_size > 10000


@pytest.mark.parametrize("garble", ["no params", "no report", "no record", "two records", "bad codes", "bad json"])
def test_missing_or_garbled_bench_fails(tmp_path, garble):
    run = bench_folder(tmp_path, "tt")
    report = run / "logic" / "b_long_2cm.json"
    if garble == "no params":
        (run / "params.json").unlink()
    elif garble == "no report":
        report.unlink()
    elif garble == "no record":
        report.write_text(json.dumps({"records": [{"case": "reset"}]}))
    elif garble == "two records":
        record = {"case": "training", "ac_code": 10, "b_code": 0}
        report.write_text(json.dumps({"records": [record, record]}))
    elif garble == "bad json":
        report.write_text("{\"records\": [")
    else:
        report.write_text(json.dumps({"records": [{"case": "training", "ac_code": "x", "b_code": 0}]}))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.corner_margins(tmp_path, ("tt",))
