"""model.fold: chopper folding and integrated noise against closed-form sums and a textbook case."""
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # here and in the commands run
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model import fold  # noqa: E402
from meas.io import MeasError, write_wrdata  # noqa: E402

FCH, S0 = 10e3, (30e-9) ** 2
K = np.arange(1, 50, 2)
WHITE = float(np.sum(8 / (np.pi ** 2 * K ** 2)))      # 0.9919: the square wave's power up to k = 49
ONE_F = float(np.sum(8 / (np.pi ** 2 * K ** 3)))      # 0.8525: the 1/f residue, times fc/fch
FREQ = np.geomspace(0.1, 1e6, 2001)                   # 200 points a decade, as a .noise sweep

# "Chopper Stabilisation and Offset Cancellation", section 9.1, worked example: a 1000 um^2 pair,
# each device 18.5 nV/rtHz white with a 460 Hz corner, chopped at 4 kHz
BOOK_FCH = 4e3
BOOK_CHOPPED = 0.273    # uVrms over 0.5-100 Hz
BOOK_FLOOR = 0.26       # uVrms, the pair's white noise alone


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "model.fold", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    return {k: float(v) for k, v in (ln.split(" = ") for ln in stdout.splitlines())}


def test_white_folds_to_the_square_waves_power():
    s = fold.fold(FREQ, np.full_like(FREQ, S0), kmax=49)(np.array([0.5, 10.0, 100.0]))
    assert s / S0 == pytest.approx(WHITE, rel=1e-9)   # PSDs compared as ratios: approx's abs floor is 1e-12
    assert WHITE == pytest.approx(0.9919, abs=1e-4)


def test_tail_completes_the_square_waves_power():
    f = np.geomspace(0.1, 5e5, 300)
    s = fold.fold(f, np.full_like(f, S0))(np.array([0.5, 100.0]))
    assert s / S0 == pytest.approx(1.0, rel=1e-9)      # every harmonic: 8/pi^2 sum 1/k^2 = 1


def test_tail_is_taken_from_the_top_of_the_spectrum():
    f = np.append(np.geomspace(0.1, 4.95e5, 300), 5e5)
    psd = np.full_like(f, S0)
    psd[-1] = 4 * S0                                   # only the last point: the tail's level
    ks = np.arange(1, 50, 2)                           # 500 kHz - 100 Hz reaches k = 49
    rest = 1 - 8 / np.pi ** 2 * np.sum(1.0 / ks ** 2)
    low = fold.fold(f, psd)(np.array([0.5]))[0]        # k = 49 stays below the last interval
    assert low / S0 == pytest.approx(WHITE + 4 * rest, rel=1e-9)
    assert low / S0 > WHITE + 3.9 * rest               # the tail reads 4 S0, not S0


def test_one_over_f_folds_to_its_residue():
    fc = 1e3
    s = fold.fold(FREQ, S0 * (1 + fc / FREQ), kmax=49)(np.array([0.5]))
    want = WHITE + fc / FCH * ONE_F                  # f << fch: sum 4/(pi^2 k^2) * 2 fc/(k fch)
    assert s[0] / S0 == pytest.approx(want, rel=2e-4)
    assert ONE_F == pytest.approx(0.85, abs=0.005)   # the 1/f residue 0.85 fc/fch


def test_vrms_of_white_and_one_over_f():
    grid = np.geomspace(0.5, 100, 50)
    assert fold.vrms(grid, np.full_like(grid, S0)) / np.sqrt(S0) == pytest.approx(np.sqrt(99.5), rel=1e-9)
    fc = 10.0     # 1/f: integral of S0 fc/f is S0 fc ln(200)
    vr = fold.vrms(FREQ, S0 * fc / FREQ)
    assert vr / np.sqrt(S0) == pytest.approx(np.sqrt(fc * np.log(200)), rel=1e-4)


def test_textbook_chopped_pair():
    r = run_cli(CASES / "fold_textbook_pair.txt", "--fch", BOOK_FCH)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    assert got["vn_gm1"] == pytest.approx(BOOK_CHOPPED, rel=0.005)
    assert got["vn_gm1"] > 1.04 * BOOK_FLOOR          # the flicker residue, about 5 % above the floor


def test_textbook_floor_and_unchopped():
    from meas.io import read_wrdata
    d = read_wrdata(CASES / "fold_textbook_pair.txt", ("s_gm1",), scale="frequency")
    white = 2 * 18.5e-9 ** 2
    assert 1e6 * fold.vrms(d["frequency"], np.full_like(d["frequency"], white)) == pytest.approx(BOOK_FLOOR, rel=0.01)
    assert 1e6 * fold.vrms(d["frequency"], d["s_gm1"]) > 4 * BOOK_CHOPPED   # unchopped: flicker rules


def test_cli_adds_baseband_unfolded(tmp_path):
    s_base = 4 * S0 * (1 + 2.0 / FREQ)
    write_wrdata(tmp_path / "n.txt", {"frequency": FREQ, "s_gm1": np.full_like(FREQ, S0), "s_base": s_base})
    r = run_cli(tmp_path / "n.txt", "--kmax", 49)
    assert r.returncode == 0, r.stderr
    got = figures(r.stdout)
    gm1 = np.sqrt(S0 * WHITE * 99.5)
    base = np.sqrt(4 * S0 * (99.5 + 2.0 * np.log(200)))
    assert got["vn_gm1"] == pytest.approx(1e6 * gm1, rel=1e-4)
    assert got["vn_base"] == pytest.approx(1e6 * base, rel=1e-4)   # not folded: no factor 0.99
    assert got["vn_uvrms"] == pytest.approx(1e6 * np.hypot(gm1, base), rel=1e-4)


@pytest.mark.parametrize("lo,hi", [(0.1, 48 * FCH), (0.1, 49 * FCH + 50), (2e4, 1e6)])
def test_grid_too_short_fails(lo, hi):
    freq = np.geomspace(lo, hi, 500)
    with pytest.raises(MeasError, match="does not reach"):
        fold.fold(freq, np.full_like(freq, S0), kmax=49)


def test_grid_below_the_first_harmonic_fails():
    freq = np.geomspace(0.1, FCH, 100)
    with pytest.raises(MeasError, match="first harmonic"):
        fold.fold(freq, np.full_like(freq, S0))


def test_out_of_band_and_bad_psd_fail():
    with pytest.raises(MeasError, match="beyond its band"):
        fold.fold(FREQ, np.full_like(FREQ, S0))(np.array([150.0]))
    with pytest.raises(MeasError, match="no extrapolation"):
        fold.vrms(np.geomspace(1, 100, 10), np.full(10, S0))
    with pytest.raises(MeasError, match="positive"):
        fold.fold(FREQ, np.where(FREQ > 1e5, 0.0, S0))


def test_cli_grid_too_short_fails(tmp_path):
    f = np.geomspace(0.1, 5e3, 300)
    write_wrdata(tmp_path / "n.txt", {"frequency": f, "s_gm1": np.full_like(f, S0), "s_base": np.full_like(f, S0)})
    r = run_cli(tmp_path / "n.txt")
    assert r.returncode != 0 and "first harmonic" in r.stderr and r.stdout == ""


def test_cli_garbled_case_fails(tmp_path):
    text = (CASES / "fold_textbook_pair.txt").read_text().splitlines()
    (tmp_path / "n.txt").write_text("\n".join(text[:40] + ["1e3 nan"] + text[41:]) + "\n")
    r = run_cli(tmp_path / "n.txt", "--fch", BOOK_FCH)
    assert r.returncode != 0 and r.stdout == ""
