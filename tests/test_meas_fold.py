"""meas.fold: chopper folding and integrated noise against closed-form sums."""
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # here and in the commands run
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import fold  # noqa: E402
from meas.io import MeasError, write_wrdata  # noqa: E402

FCH, S0 = 10e3, (30e-9) ** 2
K = np.arange(1, 50, 2)
WHITE = float(np.sum(8 / (np.pi ** 2 * K ** 2)))      # 0.9919: the square wave's power up to k = 49
ONE_F = float(np.sum(8 / (np.pi ** 2 * K ** 3)))      # 0.8525: the 1/f residue, times fc/fch
FREQ = np.geomspace(0.1, 1e6, 2001)                   # 200 points a decade, as a .noise sweep


def test_white_folds_to_the_square_waves_power():
    s = fold.fold(FREQ, np.full_like(FREQ, S0))(np.array([0.5, 10.0, 100.0]))
    assert s == pytest.approx(S0 * WHITE, rel=1e-9)
    assert WHITE == pytest.approx(0.9919, abs=1e-4)


def test_one_over_f_folds_to_its_residue():
    fc = 1e3
    s = fold.fold(FREQ, S0 * (1 + fc / FREQ))(np.array([0.5]))
    want = S0 * (WHITE + fc / FCH * ONE_F)           # f << fch: sum 4/(pi^2 k^2) * 2 fc/(k fch)
    assert s[0] == pytest.approx(want, rel=2e-4)
    assert ONE_F == pytest.approx(0.85, abs=0.005)   # architecture.md: residue 0.85 fc/fch


def test_vrms_of_white_and_one_over_f():
    grid = np.geomspace(0.5, 100, 50)
    assert fold.vrms(grid, np.full_like(grid, S0)) == pytest.approx(np.sqrt(S0 * 99.5), rel=1e-9)
    fc = 10.0     # 1/f: integral of S0 fc/f is S0 fc ln(200)
    vr = fold.vrms(FREQ, S0 * fc / FREQ)
    assert vr == pytest.approx(np.sqrt(S0 * fc * np.log(200)), rel=1e-4)


def test_cli_adds_baseband_unfolded(tmp_path):
    s_base = 4 * S0 * (1 + 2.0 / FREQ)
    write_wrdata(tmp_path / "n.txt", {"frequency": FREQ, "s_gm1": np.full_like(FREQ, S0), "s_base": s_base})
    r = subprocess.run([sys.executable, "-m", "meas.fold", str(tmp_path / "n.txt")], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    got = {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines())}
    gm1 = np.sqrt(S0 * WHITE * 99.5)
    base = np.sqrt(4 * S0 * (99.5 + 2.0 * np.log(200)))
    assert got["vn_gm1"] == pytest.approx(1e6 * gm1, rel=1e-4)
    assert got["vn_base"] == pytest.approx(1e6 * base, rel=1e-4)   # not folded: no factor 0.99
    assert got["vn_uvrms"] == pytest.approx(1e6 * np.hypot(gm1, base), rel=1e-4)


@pytest.mark.parametrize("lo,hi", [(0.1, 48 * FCH), (0.1, 49 * FCH + 50), (2e4, 1e6)])
def test_grid_too_short_fails(lo, hi):
    freq = np.geomspace(lo, hi, 500)
    with pytest.raises(MeasError, match="does not reach"):
        fold.fold(freq, np.full_like(freq, S0))


def test_out_of_band_and_bad_psd_fail():
    with pytest.raises(MeasError, match="beyond its band"):
        fold.fold(FREQ, np.full_like(FREQ, S0))(np.array([150.0]))
    with pytest.raises(MeasError, match="no extrapolation"):
        fold.vrms(np.geomspace(1, 100, 10), np.full(10, S0))
    with pytest.raises(MeasError, match="positive"):
        fold.fold(FREQ, np.where(FREQ > 1e5, 0.0, S0))


def test_cli_grid_too_short_fails(tmp_path):
    f = np.geomspace(0.1, 1e5, 300)
    write_wrdata(tmp_path / "n.txt", {"frequency": f, "s_gm1": np.full_like(f, S0), "s_base": np.full_like(f, S0)})
    r = subprocess.run([sys.executable, "-m", "meas.fold", str(tmp_path / "n.txt")], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "does not reach" in r.stderr and r.stdout == ""
