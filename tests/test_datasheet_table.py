import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table as dt  # noqa: E402

CASE = ROOT / "tests" / "cases" / "datasheet_values.csv"
ROWS = {"pd_current": {"about": "Power-down", "unit": "uA", "max": 0.5},
        "ripple": {"about": "Ripple", "unit": "mV", "max": 5},
        "zin": {"about": "Zin", "unit": "MOhm", "min": 4}}


def line_of(text, about):
    return next(row for row in text.splitlines() if row.startswith(f"| {about} |"))


def test_extremes_and_typical():
    text = dt.table(dt.read_values(CASE), ROWS, "run X")
    pd = line_of(text, "Power-down")
    assert "| 0.015 (ff_hot) | 0.24 | 0.5 (ss_cold) |" in pd
    ripple = line_of(text, "Ripple")
    # no nominal tt value: the median of the tt samples
    assert "| 1 (tt voff=0.05 sample 2) | 2 | 9 (ss_cold voff=0.05 sample 1) |" in ripple
    assert "not measured" in line_of(text, "Zin")


def test_extremes_in_either_order(tmp_path):
    lines = CASE.read_text().splitlines()
    flipped = tmp_path / "values.csv"
    flipped.write_text("\n".join([lines[0]] + lines[1:][::-1]) + "\n")
    assert line_of(dt.table(dt.read_values(flipped), ROWS, "r"), "Power-down") == \
        line_of(dt.table(dt.read_values(CASE), ROWS, "r"), "Power-down")


def test_missing_and_garbled(tmp_path):
    with pytest.raises(dt.TableError):
        dt.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit\npd_current,tt,abc,uA\n")
    with pytest.raises(dt.TableError):
        dt.read_values(bad)
    headless = tmp_path / "headless.csv"
    headless.write_text("pd_current,tt,0.2,uA\n")
    with pytest.raises(dt.TableError):
        dt.read_values(headless)


def test_limits_from_configuration():
    rows = dt.read_rows([ROOT / "signoff" / "commuta.toml"])
    assert rows["zin"]["min"] == 4
    assert rows["pd_current"]["max"] == 0.5
    assert "gate_dc" in rows


def test_logic_and_model_rows_name_their_source(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit\nflow_hold,tt,0.1343,ns\nmodel_ripple,tt,1.4,mV\npd_current,ff_hot,0.01,uA\n")
    rows = {"flow_hold": {"about": "Hold", "figure": "flow.hold_slack_ns", "min": 0},
            "model_ripple": {"about": "Model ripple", "figure": "model_blocks.ripple_mvpk", "max": 5},
            "pd_current": {"about": "Power-down", "figure": "pd.ipd_ua", "max": 0.5}}
    text = dt.table(dt.read_values(values), rows, "extracted, run X")
    assert line_of(text, "Hold").endswith("| routed sequencer (OpenROAD) |")
    assert line_of(text, "Model ripple").endswith("| model |")
    assert line_of(text, "Power-down").endswith("| extracted, run X |")
