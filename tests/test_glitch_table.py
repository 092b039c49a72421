import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import glitch_table as gt  # noqa: E402

CASE = ROOT / "tests" / "cases" / "glitch_runs"


def line_of(text, corner, offset):
    return next(r for r in text.splitlines() if r.startswith(f"| {corner} | {offset} |"))


def test_spans_per_corner_and_offset():
    text = gt.table(gt.read_runs(CASE), "run X")
    # sample 1 has the larger fall, sample 2 the larger glitch and rise: each column picks its own
    assert line_of(text, "ss_cold", "+50") == \
        "| ss_cold | +50 | 2 | 140 to 160 | 908 to 1051 | 932 to 990 | 119 | run X |"
    # the sign of the offset and of the areas is kept
    assert line_of(text, "ss_cold", "-50") == \
        "| ss_cold | -50 | 1 | 73 | -529 | -351.6 | 177.6 | run X |"
    assert line_of(text, "tt", "+50").startswith("| tt | +50 | 1 | 26 | 1250 | 1185 | 65 |")


def test_missing_and_garbled(tmp_path):
    with pytest.raises(gt.TableError):
        gt.read_runs(tmp_path / "none")
    with pytest.raises(gt.TableError):
        gt.read_runs(tmp_path)                       # no runs at all
    copy = tmp_path / "quiet"
    shutil.copytree(CASE, copy)
    log = copy / "tt_voff_0.05" / "post.log"
    log.write_text(log.read_text().replace("glitch_fall_signed_mvus = 1185", "glitch_fall_signed_mvus = nan?"))
    with pytest.raises(gt.TableError):
        gt.read_runs(copy)
    log.write_text("ripple_mvpk = 1.0\n")            # a figure missing
    with pytest.raises(gt.TableError):
        gt.read_runs(copy)
    log.unlink()                                     # a run without its post.log
    with pytest.raises(gt.TableError):
        gt.read_runs(copy)


def test_foreign_folder_fails(tmp_path):
    copy = tmp_path / "quiet"
    shutil.copytree(CASE, copy)
    (copy / "tt_sig_deg_0").mkdir()
    with pytest.raises(gt.TableError):
        gt.read_runs(copy)
