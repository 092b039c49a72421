"""benches/blocks/rrl_decay.py on synthetic quiet runs with a known decay."""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import rrl_decay  # noqa: E402
from meas.io import MeasError, write_wrdata  # noqa: E402

T_PD, DT, VDD, FCH = 0.1e-3, 0.5e-6, 1.8, 10e3
T_RST, T_FAST = 0.425e-3, 1.625e-3


def run_dir(tmp_path, tau, peak=0.3, floor=1e-3, t_peak=0.9e-3, slew=None, t_end=T_PD + 3e-3):
    """quiet.txt and quiet_wake.txt: a square wave whose amplitude rises to `peak` at t_peak, then
    falls (linearly at `slew` V/s down to 20 mV if given) and decays with `tau` onto `floor`."""
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    amp = np.where(t < t_peak, peak * np.clip((t - T_RST) / (t_peak - T_RST), 0, 1), 0.0)
    start, t0 = peak, t_peak
    if slew is not None:
        t0 = t_peak + (peak - 20e-3) / slew
        amp = np.where((t >= t_peak) & (t < t0), peak - slew * (t - t_peak), amp)
        start = 20e-3
    after = t >= t0
    amp = np.where(after, floor + (start - floor) * np.exp(-(t - t0) / tau), amp)
    vout = 0.1 + amp * np.sign(np.sin(2 * np.pi * FCH * (t - 25e-6)))
    write_wrdata(tmp_path / "quiet.txt", {"time": t, "vout": vout})
    logic = {"time": t, "rst": np.where(t < T_RST, VDD, 0.0), "fast": np.where(t < T_FAST, VDD, 0.0)}
    write_wrdata(tmp_path / "quiet_wake.txt", logic)
    return str(tmp_path)


def figures(path):
    return dict(rrl_decay.measure(path))


@pytest.mark.parametrize("tau", [80e-6, 160e-6, 320e-6])
def test_tau_known(tmp_path, tau):
    f = figures(run_dir(tmp_path, tau))
    assert f["tau_us"] == pytest.approx(1e6 * tau, rel=0.1)
    assert f["floor_mv"] == pytest.approx(1.0 * 4 / np.pi, rel=0.15)


def test_slew_left_out(tmp_path):
    # a slewing start before the decay must not lengthen tau
    f = figures(run_dir(tmp_path, 100e-6, slew=400.0))
    assert f["tau_us"] == pytest.approx(100, rel=0.1)
    assert f["start_mv"] < 30


@pytest.mark.parametrize("taus", [(300e-6, 100e-6), (100e-6, 300e-6)])
def test_two_runs_keep_their_order(tmp_path, taus):
    got = []
    for k, tau in enumerate(taus):
        (tmp_path / str(k)).mkdir()
        got.append(figures(run_dir(tmp_path / str(k), tau))["tau_us"])
    assert (got[0] > got[1]) == (taus[0] > taus[1])
    assert max(got) / min(got) == pytest.approx(3.0, rel=0.15)


def test_missing_column_fails(tmp_path):
    path = run_dir(tmp_path, 100e-6)
    t = np.arange(10) * DT
    write_wrdata(Path(path) / "quiet_wake.txt", {"time": t, "rst": t})
    with pytest.raises(MeasError):
        rrl_decay.measure(path)


def test_no_decay_gives_no_tau(tmp_path):
    f = figures(run_dir(tmp_path, 10.0, peak=0.02))
    assert np.isnan(f["tau_us"])
    assert np.isnan(f["settle_us"])              # 25 mV to the end: never settled


def test_settle_time_known(tmp_path):
    # 0.3 V at 0.9 ms decaying with 100 us: the fundamental (4/pi) 0.3 exp(-t/tau) meets 5 mV
    # 433 us later, so the first settled period starts near 1.33 ms (1.23 ms after PD's release)
    f = figures(run_dir(tmp_path, 100e-6))
    assert f["settle_us"] == pytest.approx(1233, abs=100)
    # the period before FAST falls (0.63-0.73 ms after the peak): (4/pi) (1 + 299 exp(-6.75)) mV
    assert f["at_fast_mv"] == pytest.approx(1.74, rel=0.05)
