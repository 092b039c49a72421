"""scripts/edge_areas.py on synthetic waveforms with known glitch areas."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import edge_areas  # noqa: E402
from meas.io import MeasError, write_wrdata  # noqa: E402

T_PD, DT, TAU = 0.1e-3, 0.5e-6, 2e-6


def wave(peak_rise, peak_fall, step=0.0, t_end=T_PD + 3e-3):
    """OUT with a decaying glitch after each CLK edge (rising at 25 us + k 100 us): area peak * TAU."""
    n = np.arange(int(round(t_end / DT)) + 1)
    t = n * DT
    k = (n - 50) % 200
    rise = k < 100
    since = np.where(rise, k, k - 100) * DT
    v = np.where(rise, peak_rise, peak_fall) * np.exp(-since / TAU) + np.where(rise, step / 2, -step / 2)
    return t, v + 0.2


def test_known_areas_and_levels():
    rise, fall, step = edge_areas.fold_areas(*wave(0.4, 0.1, step=3e-3))
    assert rise == pytest.approx(0.4 * TAU, rel=0.15)
    assert fall == pytest.approx(0.1 * TAU, rel=0.15)
    assert step == pytest.approx(3e-3, rel=1e-3)


def test_edges_not_swapped():
    rise, fall, _ = edge_areas.fold_areas(*wave(0.1, 0.4))
    assert fall / rise == pytest.approx(4.0, rel=0.05)


def test_negative_area_keeps_sign():
    rise, fall, _ = edge_areas.fold_areas(*wave(-0.3, 0.3))
    assert rise < 0 < fall


def test_short_window_fails():
    with pytest.raises(MeasError, match="fewer than two"):
        edge_areas.fold_areas(*wave(0.1, 0.1, t_end=T_PD + 2.1e-3))


def test_cli(tmp_path):
    t, v = wave(0.5, 0.25)
    write_wrdata(tmp_path / "quiet.txt", {"time": t, "vout": v})
    r = subprocess.run([sys.executable, "scripts/edge_areas.py", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    fields = r.stdout.split(": ", 1)[1].split()
    got = {fields[k]: float(fields[k + 2]) for k in range(0, len(fields), 3)}
    assert got["area_rise_mvus"] == pytest.approx(1000.0, rel=0.15)       # 0.5 V * 2 us
    assert got["ripple_mvpk_edges"] == pytest.approx(2 * 0.5e-6 * 10e3 * 1e3, rel=0.2)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasError, match="neither"):
        edge_areas.main([str(tmp_path)])
