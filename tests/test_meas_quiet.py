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


def vout(dc, ripple=0.0, t_end=T_PD + 3e-3):
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    v = dc + ripple * np.sign(np.sin(2 * np.pi * 10e3 * t + 0.3)) + 2e-3 * np.sin(2 * np.pi * 20e3 * t)
    # wake-up up to 100 us before the window (the trailing boxcar's reach): left out
    return t, v + np.where(t < T_PD + 2e-3 - 100e-6, 0.3, 0.0)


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


def test_cli(tmp_path):
    t, v = vout(-0.4e-3, 2e-3)
    write_wrdata(tmp_path / "quiet.txt", {"time": t, "vout": v})
    r = subprocess.run([sys.executable, "-m", "meas.quiet", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    got = {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines())}
    assert list(got) == ["ripple_mvpk", "vos_uv"]
    assert got["vos_uv"] == pytest.approx(4.0, rel=1e-4)
    assert got["ripple_mvpk"] == pytest.approx(8 / np.pi, rel=1e-3)
