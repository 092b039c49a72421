"""meas.wake on synthetic quiet_wake.txt files with known answers."""
import os
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # here and in the commands run
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import wake  # noqa: E402
from meas.io import MeasError, write_wrdata  # noqa: E402

T_PD, DT, VDD = 0.1e-3, 0.5e-6, 1.8
T_RST, T_FAST = 0.325e-3, 1.625e-3


def step_down(t, at):
    """A logic output high until `at`, falling with a 5 ns edge between samples."""
    return np.where(t < at, VDD, 0.0)


def reference(t, final, tau, start=0.0):
    """A node at `start` in power-down, settling exponentially towards `final` from t_pd."""
    x = np.where(t < T_PD, start, final + (start - final) * np.exp(-(t - T_PD) / tau))
    return x + 1e-3 * (-1.0) ** np.arange(t.size)   # +-1 mV kicks, alternating sample by sample


def columns(taus=(10e-6, 20e-6), loop_tau=0.2e-3, ripple=20e-3, stuck=False, t_end=T_PD + 3e-3):
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    decay = np.where(t < T_PD, 1.0, np.exp(-(t - T_PD) / loop_tau))
    vout = 0.4 * decay + ripple * decay * np.sign(np.sin(2 * np.pi * 10e3 * t + 0.3))
    cols = {"time": t, "rst": step_down(t, T_RST), "fast": step_down(t, T_FAST), "vout": vout}
    for k, tau in enumerate(taus):
        cols[f"r_n{k}"] = reference(t, 0.6 + 0.1 * k, tau)
    cols["b_slow"] = reference(t, 0.9, 100e-6)      # a bias node that no margin is taken on
    if stuck:
        cols["b_dead"] = reference(t, 0.0, 10e-6)
    return cols


def expected_settle(tau, final_step):
    """Time from t_pd at which the 10 us mean (20 samples, ending at that time) of an exponential of
    step final_step comes within 2 mV of its settled level (the kicks average out over 20 samples)."""
    gain = np.mean(np.exp(np.arange(20) * DT / tau))      # the mean over the span against its end
    return tau * np.log(final_step * gain / wake.TOL_BIAS)


@pytest.mark.parametrize("taus", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_slowest_reference_in_either_order(taus):
    f = dict(wake.measure(columns(taus)))
    want = 1e6 * expected_settle(20e-6, 0.7 if taus[0] == 10e-6 else 0.6)
    assert f["reset_settle_us"] == pytest.approx(want, abs=1.0)
    assert f["rst_margin_us"] == pytest.approx(225.0 - want, abs=1.0)
    assert f["bias_stuck"] == 0


def test_stuck_reference_is_counted():
    assert dict(wake.measure(columns(stuck=True)))["bias_stuck"] == 1


def test_loops_settle_against_fast():
    f = dict(wake.measure(columns(loop_tau=0.2e-3)))
    # a period starting at s after t_pd has a mean of 0.4 V 0.787 exp(-s / 0.2 ms): 5 mV or less
    # from s = 829 us, so the settled run starts with the period at 900 us
    assert f["loops_settle_us"] == pytest.approx(900.0, abs=0.5)
    assert f["fast_margin_us"] == pytest.approx(1525.0 - 900.0, abs=0.5)
    assert f["window_margin_us"] == pytest.approx(2000.0 - 1525.0, abs=0.5)


def test_loops_not_settled_at_fast_end():
    f = dict(wake.measure(columns(loop_tau=2e-3)))
    assert f["fast_margin_us"] == pytest.approx(0.0, abs=1e-6)


def test_kick_after_rst_is_not_counted():
    cols = columns()
    cols["r_n0"][-50] += 20e-3
    assert dict(wake.measure(cols))["reset_settle_us"] < 200.0


def test_late_reference_gives_a_short_margin():
    # tau = 60 us: still 14 mV from its final value at RST's fall, within 2 mV of that level
    # only from about 217 us after t_pd
    f = dict(wake.measure(columns(taus=(60e-6,))))
    assert 0 < f["rst_margin_us"] < 15


@pytest.mark.parametrize("drop", ["rst", "fast", "vout"])
def test_missing_column_fails(drop):
    cols = columns()
    del cols[drop]
    with pytest.raises(MeasError, match=f"missing column {drop}"):
        wake.measure(cols)


def test_no_reset_level_columns_fails():
    cols = {k: v for k, v in columns().items() if not k.startswith("r_")}
    with pytest.raises(MeasError, match="no reset level"):
        wake.measure(cols)


def test_rst_that_never_falls_fails():
    cols = columns()
    cols["rst"] = np.full_like(cols["time"], VDD)
    with pytest.raises(MeasError, match="rst never falls"):
        wake.measure(cols)


def test_cli_and_garbled_file(tmp_path):
    write_wrdata(tmp_path / "quiet_wake.txt", columns())
    ok = subprocess.run([sys.executable, "-m", "meas.wake", str(tmp_path)], cwd=ROOT,
                        capture_output=True, text=True, timeout=60)
    assert ok.returncode == 0, ok.stderr
    names = [ln.split(" = ")[0] for ln in ok.stdout.splitlines()]
    assert names == ["reset_settle_us", "bias_stuck", "rst_margin_us", "loops_settle_us",
                     "fast_margin_us", "window_margin_us"]
    lines = (tmp_path / "quiet_wake.txt").read_text().splitlines(keepends=True)
    (tmp_path / "quiet_wake.txt").write_text("".join(lines[:100] + ["1.0 2.0x\n"] + lines[101:]))
    bad = subprocess.run([sys.executable, "-m", "meas.wake", str(tmp_path)], cwd=ROOT,
                         capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0 and bad.stdout == ""
    (tmp_path / "quiet_wake.txt").unlink()
    gone = subprocess.run([sys.executable, "-m", "meas.wake", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)
    assert gone.returncode != 0 and "no such file" in gone.stderr
