"""meas.zin on synthetic zin.txt files with known answers."""
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # here and in the commands run
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import zin  # noqa: E402
from meas.io import MeasError, write_wrdata  # noqa: E402

T_PD, DT, W = 0.1e-3, 1e-6, 2 * np.pi * 100


def pins(z_ohm, lead_deg, t_end=T_PD + 12e-3):
    """vpin 0.5 mV at 100 Hz; iin leading it by lead_deg with |V/I| = z_ohm, on a DC and a 10 kHz
    ripple; before the last 100 Hz period the current is twice as large (must be ignored)."""
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    v = 0.5e-3 * np.sin(W * t) + 1e-3
    i = 0.5e-3 / z_ohm * np.sin(W * t + np.radians(lead_deg)) + 2e-12 + 5e-11 * np.sign(
        np.sin(2 * np.pi * 10e3 * t + 0.3))
    i = np.where(t <= t[-1] - 10e-3, 2 * i, i)
    return t, v, i


@pytest.mark.parametrize("lead", [30.0, -20.0])
def test_magnitude_and_phase(lead):
    f = dict(zin.measure(*pins(5e6, lead)))
    assert f["zin_mohm"] == pytest.approx(5.0, rel=1e-4)         # the last period, not the first
    assert f["zin_phase_deg"] == pytest.approx(-lead, abs=0.01)  # a leading current: negative phase


def test_twice_the_current_halves_zin():
    t, v, i = pins(5e6, 30.0)
    assert dict(zin.measure(t, v, 2 * i))["zin_mohm"] == pytest.approx(2.5, rel=1e-4)


def test_swapped_current_sign_shows_in_phase():
    t, v, i = pins(5e6, 0.0)
    assert abs(dict(zin.measure(t, v, -i))["zin_phase_deg"]) == pytest.approx(180.0, abs=0.01)


def test_period_before_window_fails():
    with pytest.raises(MeasError, match="window not covered"):
        zin.measure(*pins(5e6, 30.0, t_end=T_PD + 11e-3))


def test_cli(tmp_path):
    t, v, i = pins(4.2e6, 30.0)
    write_wrdata(tmp_path / "zin.txt", {"time": t, "vpin": v, "iin": i})
    r = subprocess.run([sys.executable, "-m", "meas.zin", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    got = {k: float(v) for k, v in (ln.split(" = ") for ln in r.stdout.splitlines())}
    assert list(got) == ["zin_mohm", "zin_phase_deg"]
    assert got["zin_mohm"] == pytest.approx(4.2, rel=1e-4)
    assert got["zin_phase_deg"] == pytest.approx(-30.0, abs=0.01)
