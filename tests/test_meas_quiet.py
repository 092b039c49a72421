"""meas.quiet on synthetic quiet.txt files with known answers."""
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # here and in the commands run
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import quiet  # noqa: E402
from meas.io import MeasError, write_wrdata  # noqa: E402

T_PD, DT = 0.1e-3, 1e-6


def vout(dc, ripple=0.0, t_end=T_PD + 3e-3, glitch=(0.0, 0.0), hum=2e-3):
    """(time, vout, raw): vout on a uniform grid, raw = {time, vo} on uneven steps; glitch holds
    the areas (V s) of 1 us exponentials that follow the clock's rising and falling edges."""
    def v(t):
        x = dc + ripple * np.sign(np.sin(2 * np.pi * 10e3 * t + 0.3)) + hum * np.sin(2 * np.pi * 20e3 * t)
        phase = np.mod(t - 25e-6 - 20e-9, 100e-6)
        x = x + np.where(phase < 50e-6, glitch[0] / 1e-6 * np.exp(-phase / 1e-6),
                         glitch[1] / 1e-6 * np.exp(-(phase - 50e-6) / 1e-6))
        # wake-up up to 100 us before the window (the trailing boxcar's reach): left out
        return x + np.where(t < T_PD + 2e-3 - 100e-6, 0.3, 0.0)
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    starts = 25e-6 + 20e-9 + 50e-6 * np.arange(int(t_end / 50e-6))      # points at each jump
    raw_t = np.unique(np.concatenate((np.arange(0.0, t_end, 0.05e-6), starts - 1e-9, starts, [t_end])))
    return t, v(t), {"time": raw_t, "vo": v(raw_t)}


@pytest.mark.parametrize("dc", [0.8e-3, -0.8e-3])
def test_offset_and_ripple(dc):
    f = dict(quiet.measure(*vout(dc, 1e-3)))
    assert f["vos_uv"] == pytest.approx(8.0, rel=1e-4)            # |0.8 mV| / 100
    assert f["ripple_mvpk"] == pytest.approx(4 / np.pi, rel=1e-3)


def test_no_ripple_reads_zero():
    assert dict(quiet.measure(*vout(1e-3)))["ripple_mvpk"] < 1e-6


def test_short_window_fails():
    with pytest.raises(MeasError, match="window not covered"):
        quiet.measure(*vout(1e-3, t_end=T_PD + 2.5e-3))


def test_glitch_areas_in_both_orders():
    for rise, fall in ((800e-9, 300e-9), (300e-9, 800e-9)):
        f = dict(quiet.measure(*vout(1e-3, glitch=(rise, fall), hum=0.0)))
        assert f["glitch_rise_mvus"] == pytest.approx(1e9 * rise, rel=0.01)
        assert f["glitch_fall_mvus"] == pytest.approx(1e9 * fall, rel=0.01)
        assert f["glitch_diff_mvus"] == pytest.approx(500.0, rel=0.01)
        assert f["out_glitch_mv"] == pytest.approx(1e3 * max(rise, fall) / 1e-6, rel=0.02)


def test_missing_raw_file_fails(tmp_path):
    t, v, _ = vout(-0.4e-3, 2e-3)
    write_wrdata(tmp_path / "quiet.txt", {"time": t, "vout": v})
    r = subprocess.run([sys.executable, "-m", "meas.quiet", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 2
    assert "quiet_raw.txt: no such file" in r.stderr


def test_cli(tmp_path):
    t, v, raw = vout(-0.4e-3, 2e-3)
    write_wrdata(tmp_path / "quiet.txt", {"time": t, "vout": v})
    write_wrdata(tmp_path / "quiet_raw.txt", raw)
    r = subprocess.run([sys.executable, "-m", "meas.quiet", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    got = {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines())}
    assert list(got) == ["ripple_mvpk", "vos_uv", "out_glitch_mv", "glitch_rise_mvus", "glitch_fall_mvus",
                         "glitch_diff_mvus", "glitch_rise_signed_mvus", "glitch_fall_signed_mvus"]
    assert got["vos_uv"] == pytest.approx(4.0, rel=1e-4)
    assert got["ripple_mvpk"] == pytest.approx(8 / np.pi, rel=1e-3)


def test_garbled_raw_file_fails(tmp_path):
    t, v, raw = vout(-0.4e-3, 2e-3)
    write_wrdata(tmp_path / "quiet.txt", {"time": t, "vout": v})
    write_wrdata(tmp_path / "quiet_raw.txt", raw)
    lines = (tmp_path / "quiet_raw.txt").read_text().splitlines(keepends=True)
    row = lines[700].split()
    row[1] = "2.5e-03q"
    (tmp_path / "quiet_raw.txt").write_text("".join(lines[:700] + ["  ".join(row) + "\n"] + lines[701:]))
    r = subprocess.run([sys.executable, "-m", "meas.quiet", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 2 and r.stdout == ""
    assert "quiet_raw.txt: garbled" in r.stderr
