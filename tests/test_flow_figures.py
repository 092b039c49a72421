"""flow/figures.py on self-made reports (tests/cases/flow; the slack_*.rpt come from make_slack_cases.py)."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402
from figures import ReportError  # noqa: E402

CASES = ROOT / "tests/cases/flow"
FIGURES = ROOT / "flow/figures.py"
BASE = "sky130hd/commuta_seq/base"


def slacks(name):
    return figures.corner_slacks((CASES / name).read_text())


# WORST OVER THE CORNERS
@pytest.mark.parametrize("name", ["slack_slow_worse.rpt", "slack_fast_worse.rpt"])
def test_worst_in_both_orders(name):
    found = slacks(name)
    assert figures.worst(found, "setup") == pytest.approx(69990.125)
    assert figures.worst(found, "hold") == pytest.approx(0.21)


def test_corners_kept_apart():
    found = slacks("slack_fast_worse.rpt")
    assert found[("slow", "hold")] == pytest.approx(0.33)
    assert found[("fast", "hold")] == pytest.approx(0.21)


def test_worst_path_within_a_section():
    found = slacks("slack_two_groups.rpt")
    assert found[("slow", "setup")] == pytest.approx(69995.0234)   # second path is worse
    assert found[("slow", "hold")] == pytest.approx(0.582)         # first path is worse
    assert figures.worst(found, "hold") == pytest.approx(0.0943)


def test_negative_slack_stays_negative():
    found = slacks("slack_negative_hold.rpt")
    assert figures.worst(found, "hold") == pytest.approx(-0.0712)
    assert figures.worst(found, "setup") == pytest.approx(69995.0)


# BROKEN REPORTS
@pytest.mark.parametrize("name", ["slack_missing_fast_hold.rpt", "slack_garbled_number.rpt",
                                  "slack_no_paths.rpt", "slack_sign_disagrees.rpt",
                                  "slack_truncated_head.rpt"])
def test_broken_slack_report_fails(name):
    with pytest.raises(ReportError):
        slacks(name)


def test_empty_slack_report_fails():
    with pytest.raises(ReportError):
        figures.corner_slacks("")


# DRC COUNTS
def test_route_violations_add_drc_and_antennas():
    assert figures.route_violations(json.loads((CASES / "route_dirty.json").read_text())) == 3
    assert figures.route_violations(json.loads((CASES / "route_clean.json").read_text())) == 0


def test_route_metrics_without_drc_key_fail():
    with pytest.raises(ReportError):
        figures.route_violations(json.loads((CASES / "route_no_drc_key.json").read_text()))


@pytest.mark.parametrize("value", [-1, 1.5, "0", None, True])
def test_route_count_must_be_a_count(value):
    with pytest.raises(ReportError):
        figures.route_violations({"detailedroute__route__drc_errors": value,
                                  "detailedroute__antenna__violating__nets": 0})


def test_klayout_count():
    assert figures.klayout_count((CASES / "drc_count_three.rpt").read_text()) == 3
    assert figures.klayout_count((CASES / "drc_count_zero.rpt").read_text()) == 0
    with pytest.raises(ReportError):
        figures.klayout_count((CASES / "drc_count_garbled.rpt").read_text())
    with pytest.raises(ReportError):
        figures.klayout_count("")


# THE COMMAND ON A WORK FOLDER
def work_folder(tmp_path, slack="slack_negative_hold.rpt", route="route_dirty.json",
                drc="drc_count_three.rpt"):
    logs, reports = tmp_path / "logs" / BASE, tmp_path / "reports" / BASE
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name, target in ((slack, reports / "seq_corner_slack.rpt"), (route, logs / "5_2_route.json"),
                         (drc, reports / "6_drc_count.rpt")):
        if name:
            shutil.copy(CASES / name, target)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(FIGURES), str(work)], capture_output=True, text=True)


def test_command_prints_three_figures(tmp_path):
    done = run(work_folder(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["violations = 6", "setup_slack_ns = 69995.0000",
                                        "hold_slack_ns = -0.0712"]


@pytest.mark.parametrize("missing", ["slack", "route", "drc"])
def test_command_fails_on_a_missing_report(tmp_path, missing):
    done = run(work_folder(tmp_path, **{missing: None}))
    assert done.returncode != 0
    assert done.stdout == ""


def test_command_fails_on_garbled_json(tmp_path):
    work = work_folder(tmp_path)
    (work / "logs" / BASE / "5_2_route.json").write_text('{"detailedroute__route__drc_errors": 0,')
    done = run(work)
    assert done.returncode != 0
    assert done.stdout == ""
