"""Tests of the noise bench's own measurement code (benches/noise.py): raw-file reading, frames, fit."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.io import MeasError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)


def raw(tmp_path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    lines += ["Values:"]
    for k, row in enumerate(rows):
        lines += [f" {k}\t{row[0]:.6e}"] + [f"\t{x:.6e}" for x in row[1:]]
    path = tmp_path / "noise_raw.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_raw_gives_named_columns(tmp_path):
    path = raw(tmp_path, ["frequency", "inoise_spectrum", "onoise_r1"], [(1, 2e-9, 3e-7), (10, 4e-9, 5e-7)])
    v = noise.read_raw(path)
    assert v["frequency"] == pytest.approx([1, 10])
    assert v["onoise_r1"] == pytest.approx([3e-7, 5e-7])


def test_read_raw_fails_on_garbled_or_short_files(tmp_path):
    path = raw(tmp_path, ["frequency", "inoise_spectrum"], [(1, 2e-9), (10, 4e-9)])
    path.write_text(path.read_text().rsplit("\n", 2)[0])           # the last value cut off
    with pytest.raises(MeasError, match="do not fill"):
        noise.read_raw(path)
    path.write_text("no raw file here\n")
    with pytest.raises(MeasError, match="not an ASCII raw file"):
        noise.read_raw(path)


@pytest.mark.parametrize("name,frame", [
    ("onoise.m.xdut.xcore.xgm1.xmp1.msky130_fd_pr__pfet_01v8", "gm1"),
    ("onoise.m.xdut.xrrl.xmg1.msky130_fd_pr__nfet_01v8", "gm1"),
    ("onoise.m.xdut.xcore.xinb.xpa1.msky130_fd_pr__pfet_01v8", "gm1"),
    ("onoise.m.xdut.xdsl.xbop.msky130_fd_pr__pfet_01v8_lvt", "dsl"),
    ("onoise_r.xdut.xcore.xrhpp.rbody", "dsl"),
    ("onoise_rsp", "src"),
    ("onoise_rsn", "src"),
    ("onoise_r.xdut.xcore.xrfbp.rbody", "base"),
    ("onoise.m.xdut.xgm2.xm1.msky130_fd_pr__nfet_01v8", "base"),
])
def test_frames(name, frame):
    assert noise.frame_of(name) == frame


@pytest.mark.parametrize("s_w,f_c", [(1e-15, 1000.0), (4e-15, 100.0)])
def test_fit_recovers_white_level_and_corner(s_w, f_c):
    f = np.logspace(-1, 4, 101)
    got_w, got_f = noise.fit_white_flicker(f, s_w * (1 + f_c / f))
    assert got_w == pytest.approx(s_w, rel=1e-6)        # a factor of 2 in either would show
    assert got_f / got_w == pytest.approx(f_c, rel=1e-6)


def test_fit_fails_without_points_in_band():
    with pytest.raises(MeasError, match="fewer than 3"):
        noise.fit_white_flicker(np.array([0.1, 0.2]), np.array([1e-15, 1e-15]))
