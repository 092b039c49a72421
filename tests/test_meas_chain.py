"""meas.chain on synthetic chain.txt files with known answers."""
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")   # here and in the commands run
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import chain  # noqa: E402
from meas.io import MeasError, read_wrdata, write_wrdata  # noqa: E402

T_PD, DT, A = 0.1e-3, 1e-6, 0.5e-3
T0 = T_PD + 2e-3                     # window start


def tone(t, deg=0.0):
    return A * np.sin(2 * np.pi * 200 * (t - T_PD) + np.radians(deg))


def square(t, amp, f=10e3, phase=0.3):
    """Square wave of amplitude amp whose edges fall between samples."""
    return amp * np.sign(np.sin(2 * np.pi * f * t + phase))


def wave(gain=100.0, deg=0.0, out=None, t_end=T_PD + 7e-3, idd=None, vg=None, vo=None, raw_t=None):
    """Columns of chain.txt: vout = gain * vs + out(t); under "raw", the columns of chain_raw.txt
    (vg, vo) on a time grid of uneven steps, as the simulator leaves them."""
    t = np.arange(int(round(t_end / DT)) + 1) * DT
    vs = tone(t, deg)
    if raw_t is None:
        raw_t = np.cumsum(np.tile([0.3e-6, 0.7e-6, 0.45e-6], int(t_end / 1.45e-6) + 1))
        raw_t = np.concatenate(([0.0], raw_t[raw_t < t_end], [t_end]))
    raw = {"time": raw_t, "vg": vg(raw_t) if vg else np.full_like(raw_t, 1e-4),
           "vo": vo(raw_t) if vo else np.zeros_like(raw_t)}
    return {"time": t, "vout": gain * vs + (out(t) if out else 0.0), "vs": vs,
            "idd": idd(t) if idd else np.full_like(t, 28.5e-6), "raw": raw}


def figures(cols, **kw):
    return dict(chain.measure(cols["time"], cols["vout"], cols["vs"], cols["idd"], cols["raw"], **kw))


def with_edges(base, spikes, width=50e-9):
    """A raw grid refined around each spike centre (as ngspice refines around a clock edge)."""
    extra = np.concatenate([c + np.linspace(-width, width, 9) for c in spikes])
    return np.unique(np.concatenate((base, extra)))


@pytest.mark.parametrize("deg", [0, 90])
@pytest.mark.parametrize("gain", [100, -100])
@pytest.mark.parametrize("dc", [0.05, -0.05])
def test_gain_and_sign_with_50mv_dc_at_out(gain, deg, dc):
    f = figures(wave(gain, deg, lambda t: np.full_like(t, dc)))
    assert f["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert f["gain_sign"] == np.sign(gain)
    assert f["track_err_pct"] == pytest.approx(100.0, abs=0.1)    # 50 mV against 100 * 0.5 mV
    assert f["track_ac_pct"] < 0.01
    assert f["out_dc_mv"] == pytest.approx(50.0, abs=1e-3)
    assert f["out_dc_signed_mv"] == pytest.approx(1e3 * dc, abs=1e-3)


@pytest.mark.parametrize("deg", [0, 90])
@pytest.mark.parametrize("gain", [100, -100])
@pytest.mark.parametrize("first,second", [(5e-3, -5e-3), (-5e-3, 5e-3)])
def test_dc_step_at_out_in_both_orders(gain, deg, first, second):
    # two tone periods in the window, a 10 mV step after the first: the fit's constant and ramp take
    # the step only in part, so G moves by up to about 0.4 dB; track_err counts the step as DC
    step = T0 + 5e-3
    f = figures(wave(gain, deg, lambda t: np.where(t < step, first, second), t_end=T0 + 10e-3))
    assert f["gain_db"] == pytest.approx(40.0, abs=0.5)
    assert f["gain_sign"] == np.sign(gain)
    assert 9.0 < f["track_err_pct"] < 16.0           # the 5 mV step (10 %) and the gain error
    assert f["out_dc_mv"] < 1.0


def test_gain_50_reads_34_db():
    f = figures(wave(50))
    assert f["gain_db"] == pytest.approx(20 * np.log10(50), abs=1e-3)   # 33.98, not 40
    assert f["track_err_pct"] < 0.01


@pytest.mark.parametrize("deg", [0, 90])
def test_offset_2p5mv_at_out(deg):
    f = figures(wave(100, deg, lambda t: np.full_like(t, 2.5e-3)))
    assert f["track_err_pct"] == pytest.approx(5.0, abs=0.01)
    assert f["track_ac_pct"] < 0.01
    assert f["out_dc_mv"] == pytest.approx(2.5, abs=1e-4)
    assert f["out_dc_signed_mv"] == pytest.approx(2.5, abs=1e-4)


@pytest.mark.parametrize("t_end", [T_PD + 7e-3, T_PD + 7e-3 + 37e-6])   # end on and off a clock edge
def test_ripple_of_a_10khz_square(t_end):
    amp = 1e-3
    f = figures(wave(100, 0, lambda t: square(t, amp), t_end=t_end))
    assert f["ripple_mvpk"] == pytest.approx(1e3 * 4 / np.pi * amp, rel=1e-3)
    assert f["gain_db"] == pytest.approx(40.0, abs=1e-3)     # the boxcar removes the ripple
    assert f["track_err_pct"] < 0.01


def test_ripple_ignores_20khz():
    f = figures(wave(100, 0, lambda t: 1e-3 * np.sin(2 * np.pi * 20e3 * t + 0.4)))
    assert f["ripple_mvpk"] < 1e-6


def bump(t, at, height, width=300e-6):
    return np.where(np.abs(t - at) < width / 2, height, 0.0)


@pytest.mark.parametrize("first,second", [(1e-3, -2e-3), (-2e-3, 1e-3), (2e-3, -1e-3), (-1e-3, 2e-3)])
def test_track_err_picks_the_larger_error(first, second):
    # bumps centred on zero crossings of vs_f (tone at 0 deg, boxcar delay 50 us) leave G alone
    t1, t2 = T_PD + 2.5e-3 + 50e-6, T_PD + 5e-3 + 50e-6
    f = figures(wave(100, 0, lambda t: bump(t, t1 + 50e-6, first) + bump(t, t2 + 50e-6, second)))
    # the fit's constant and ramp take a little of the bumps: 4.0-4.1 %, not 2 %
    assert f["track_err_pct"] == pytest.approx(100 * 2e-3 / (100 * A), rel=0.03)


def test_idd_is_the_window_mean():
    f = figures(wave(idd=lambda t: 28.5e-6 + square(t, 5e-6) + np.where(t < T0, 1e-3, 0.0)))
    assert f["idd_ua"] == pytest.approx(28.5, abs=1e-3)   # the wake-up before the window is left out


EDGE1, EDGE2 = T0 + 25e-6, T0 + 75e-6       # two clock edges in the window's first period


@pytest.mark.parametrize("pos,neg", [(18e-3, -30e-3), (30e-3, -18e-3)])
def test_gate_spike_of_50ns_on_the_raw_points(pos, neg):
    # triangles 50 ns wide at two edges: a 0.5 us grid would miss them; the larger one is read
    base = wave()["raw"]["time"]
    raw_t = with_edges(base, [EDGE1, EDGE2])

    def vg(t):
        return (1e-4 + pos * np.clip(1 - np.abs(t - EDGE1) / 25e-9, 0, None)
                + neg * np.clip(1 - np.abs(t - EDGE2) / 25e-9, 0, None))
    f = figures(wave(vg=vg, raw_t=raw_t))
    # each triangle moves its period's mean by its area over 100 us: 0.25 ppm of its height
    assert f["gate_spike_mv"] == pytest.approx(1e3 * max(pos, -neg), rel=1e-3)    # 30, not 18
    assert f["gate_dc_mv"] == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("dc", [1.5e-3, -1.5e-3, 3e-3])
def test_gate_dc_is_the_magnitude_of_the_mean(dc):
    def vg(t):   # a DC on the gates, 10 kHz square of +-5 mV around it, and a 2 mV step before the window
        return dc + square(t, 5e-3) + np.where(t < T0 - 10e-6, 2e-3, 0.0)
    f = figures(wave(vg=vg))
    assert f["gate_dc_mv"] == pytest.approx(1e3 * abs(dc), abs=0.01)   # 1.5 mV, not 3 or 0
    assert f["gate_spike_mv"] == pytest.approx(5.0, abs=0.05)           # the square's half swing


@pytest.mark.parametrize("up,down", [(213e-3, -68e-3), (68e-3, -213e-3)])
def test_out_glitch_is_the_largest_excursion_from_the_period_mean(up, down):
    # a known glitch at every edge: OUT jumps by up at one edge and by down at the other, each
    # decaying with 2 us, on top of the tone; both signs and both orders
    def vo(t):
        ph = np.mod(t - T0, 100e-6)
        return (100 * tone(t) + up * np.where(ph >= 25e-6, np.exp(-(ph - 25e-6) / 2e-6), 0.0) * (ph < 75e-6)
                + down * np.where(ph >= 75e-6, np.exp(-(ph - 75e-6) / 2e-6), 0.0))
    base = wave()["raw"]["time"]
    edges = T0 + np.concatenate([k * 100e-6 + np.array([25e-6, 75e-6]) for k in range(50)])
    f = figures(wave(vo=vo, raw_t=with_edges(base, edges, width=20e-9)))
    big = max(abs(up), abs(down))
    # the period mean holds (up + down) 2 us / 100 us and the tone moves 0.6 mV a period
    assert f["out_glitch_mv"] == pytest.approx(1e3 * big, rel=0.02)      # 213, not 68
    assert f["out_glitch_mv"] < 1e3 * big * 1.02


def test_ramp_under_the_tone_leaves_the_gain():
    # 0.35 mV/ms of drift moved a gain fit with no ramp term by about 0.09 dB
    f = figures(wave(100, 90, lambda t: 0.35 * (t - T0) + 0.01))
    assert f["gain_db"] == pytest.approx(40.0, abs=0.002)
    assert f["drift_mv_per_ms"] == pytest.approx(0.35, rel=1e-3)
    f = figures(wave(100, 0, lambda t: -0.2 * (t - T0)))
    assert f["drift_mv_per_ms"] == pytest.approx(-0.2, rel=1e-3)


def test_raw_points_that_do_not_reach_a_whole_period_fail():
    cols = wave()
    keep = cols["raw"]["time"] < T0 + 50e-6
    cols["raw"] = {k: v[keep] for k, v in cols["raw"].items()}
    with pytest.raises(MeasError, match="no whole chopper period"):
        figures(cols)


def test_window_shorter_than_required_fails():
    with pytest.raises(MeasError, match="window not covered"):
        figures(wave(t_end=T_PD + 6e-3))                            # 4 ms of window, one period is 5 ms
    with pytest.raises(MeasError, match="window not covered"):
        figures(wave(), min_periods=2)


def test_no_tone_in_vs_fails():
    cols = wave()
    cols["vs"] = np.zeros_like(cols["vs"])
    with pytest.raises(MeasError, match="no tone"):
        figures(cols)


def test_cli_prints_the_figures_only(tmp_path):
    cols = wave(100, 90, lambda t: 2.5e-3 + square(t, 1e-3))
    raw = cols.pop("raw")
    write_wrdata(tmp_path / "chain.txt", cols)
    write_wrdata(tmp_path / "chain_raw.txt", raw)
    assert read_wrdata(tmp_path / "chain.txt", ("vout",))["vout"] == pytest.approx(cols["vout"], abs=1e-10)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    r = subprocess.run([sys.executable, "-m", "meas.chain"], cwd=ROOT, env=env, capture_output=True,
                       text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert all(re.fullmatch(r"\w+ = \S+", ln) for ln in lines)
    got = {k: float(v) for k, v in (ln.split(" = ") for ln in lines)}
    assert list(got) == ["gain_db", "track_err_pct", "ripple_mvpk", "idd_ua", "gain_sign",
                         "track_ac_pct", "out_dc_mv", "out_dc_signed_mv", "gate_spike_mv", "gate_dc_mv",
                         "out_glitch_mv", "drift_mv_per_ms", "glitch_rise_mvus", "glitch_fall_mvus",
                         "glitch_diff_mvus", "glitch_rise_signed_mvus", "glitch_fall_signed_mvus"]
    assert got["gain_db"] == pytest.approx(40.0, abs=1e-3)
    assert got["track_err_pct"] == pytest.approx(5.0, abs=0.01)
    assert got["ripple_mvpk"] == pytest.approx(4 / np.pi, rel=1e-3)
    assert got["idd_ua"] == pytest.approx(28.5, rel=1e-6)


def test_cli_overrides_move_the_window(tmp_path):
    # the same file read with t_pd = 1 ms: the window starts 0.9 ms later and no longer covers 5 ms
    cols = wave()
    write_wrdata(tmp_path / "chain_raw.txt", cols.pop("raw"))
    write_wrdata(tmp_path / "chain.txt", cols)
    r = subprocess.run([sys.executable, "-m", "meas.chain", str(tmp_path), "--t-pd", "1e-3"],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "window not covered" in r.stderr and r.stdout == ""


def test_cli_fails_without_the_raw_file(tmp_path):
    cols = wave()
    cols.pop("raw")
    write_wrdata(tmp_path / "chain.txt", cols)
    r = subprocess.run([sys.executable, "-m", "meas.chain", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "chain_raw.txt: no such file" in r.stderr and r.stdout == ""


def test_cli_fails_on_a_garbled_raw_file(tmp_path):
    cols = wave()
    write_wrdata(tmp_path / "chain_raw.txt", cols.pop("raw"))
    write_wrdata(tmp_path / "chain.txt", cols)
    lines = (tmp_path / "chain_raw.txt").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    (tmp_path / "chain_raw.txt").write_text("\n".join(lines) + "\n")
    r = subprocess.run([sys.executable, "-m", "meas.chain", str(tmp_path)], cwd=ROOT,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode != 0 and "garbled" in r.stderr and r.stdout == ""


def test_repeated_raw_times_are_read_and_falling_times_fail():
    cols = wave()
    raw = cols["raw"]
    k = int(np.searchsorted(raw["time"], T0 + 30e-6))
    for name in raw:                        # a jump: the same time twice, 40 mV apart on vg
        raw[name] = np.insert(raw[name], k, raw[name][k])
    raw["vg"][k + 1:] += np.where(raw["time"][k + 1:] < T0 + 60e-6, 40e-3, 0.0)
    f = figures(cols)
    assert f["gate_spike_mv"] == pytest.approx(40 * (1 - 0.3), rel=0.02)     # 30 us of 100 at +40 mV
    raw["time"][k + 5] = raw["time"][k + 3]
    with pytest.raises(MeasError, match="falls"):
        figures(cols)
