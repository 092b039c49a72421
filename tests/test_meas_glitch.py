"""meas.glitch on synthetic OUT waveforms with glitches of known area at the chopper edges."""
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from meas import glitch  # noqa: E402
from meas.io import MeasError  # noqa: E402
from meas.wave import fourier  # noqa: E402

T, T_EDGE, T0, TAU = 100e-6, 25e-6, 2.1e-3, 1e-6


def raw_grid(t_end, t_start=0.0):
    """Uneven steps of 0.1-0.3 us, refined after each edge as the simulator refines."""
    base = t_start + np.cumsum(np.tile([0.1e-6, 0.3e-6, 0.2e-6], int((t_end - t_start) / 0.6e-6) + 2))
    edges = T_EDGE + 20e-9 + (T / 2) * np.arange(int(t_end / (T / 2)) + 1)
    extra = np.concatenate([e + np.concatenate(([-1e-9, 0.0], np.geomspace(1e-9, 2e-6, 12))) for e in edges])
    t = np.unique(np.concatenate(([t_start], base, extra, [t_end])))
    return t[(t >= t_start) & (t <= t_end)]


def wave(t, rise, fall, level=0.0, square=0.0, tone=0.0):
    """Glitches of area rise (after each rising edge) and fall (after each falling edge), V s, as
    exponentials of TAU that start 20 ns after the clock's edge (the clock generator's delay), on a DC
    level, a square wave at the chopper's rate and a 200 Hz tone."""
    phase = np.mod(t - T_EDGE - 20e-9, T)
    after_rise = np.where(phase < T / 2, rise / TAU * np.exp(-phase / TAU), 0.0)
    after_fall = np.where(phase >= T / 2, fall / TAU * np.exp(-(phase - T / 2) / TAU), 0.0)
    sq = square * np.where(phase < T / 2, 1.0, -1.0)
    return level + after_rise + after_fall + sq + tone * np.sin(2 * np.pi * 200 * t)


@pytest.mark.parametrize("rise,fall", [(900e-9, 500e-9), (500e-9, 900e-9), (-300e-9, 200e-9)])
def test_areas_of_each_edge_in_both_orders(rise, fall):
    t = raw_grid(3.1e-3)
    f = dict(glitch.figures(t, wave(t, rise, fall, level=0.02, square=3e-3), T0, T_EDGE, T))
    assert f["glitch_rise_signed_mvus"] == pytest.approx(rise * 1e9, rel=5e-3)
    assert f["glitch_fall_signed_mvus"] == pytest.approx(fall * 1e9, rel=5e-3)
    assert f["glitch_rise_mvus"] == pytest.approx(abs(rise) * 1e9, rel=5e-3)
    assert f["glitch_fall_mvus"] == pytest.approx(abs(fall) * 1e9, rel=5e-3)
    assert f["glitch_diff_mvus"] == pytest.approx(abs(rise - fall) * 1e9, rel=5e-3)


def test_square_wave_and_tone_read_no_glitch():
    # a 5 mV square wave (Gm1's offset) and the chain bench's 50 mV tone at OUT: the 49 whole chopper
    # periods of its window hold 0.98 of a tone period, and the tone's slope inside each half leaves
    # about 1.3 mV us, against a glitch budget of 25
    t = raw_grid(7.1e-3)
    f = dict(glitch.figures(t, wave(t, 0.0, 0.0, level=-0.01, square=5e-3, tone=50e-3), T0, T_EDGE, T))
    assert f["glitch_rise_mvus"] < 2.0
    assert f["glitch_fall_mvus"] < 2.0
    # the square wave alone: its step comes 20 ns after the clock's edge, 10 mV x 20 ns = 0.2 mV us
    f = dict(glitch.figures(t, wave(t, 0.0, 0.0, level=-0.01, square=5e-3), T0, T_EDGE, T))
    assert f["glitch_rise_mvus"] == pytest.approx(0.2, abs=0.02)
    assert f["glitch_fall_mvus"] == pytest.approx(0.2, abs=0.02)


def test_difference_sets_the_10khz_component():
    # 2 |rise - fall| / T at 10 kHz: 2 x 400 mV us / 100 us = 8 mV
    rise, fall = 1100e-9, 700e-9
    t = np.arange(0, 3.1e-3, 0.02e-6)
    v = wave(t, rise, fall)
    f = dict(glitch.figures(t, v, T0, T_EDGE, T))
    window = t >= 3.1e-3 - 10 * T
    assert 1e3 * abs(fourier(t[window], v[window], 1 / T)) == pytest.approx(
        2 * f["glitch_diff_mvus"] / 100.0, rel=0.02)


def test_edge_phase_matters():
    # the clock's edges named half a period late swap the two areas
    t = raw_grid(3.1e-3)
    f = dict(glitch.figures(t, wave(t, 900e-9, 300e-9), T0, T_EDGE + T / 2, T))
    assert f["glitch_rise_signed_mvus"] == pytest.approx(300.0, rel=5e-3)
    assert f["glitch_fall_signed_mvus"] == pytest.approx(900.0, rel=5e-3)


def test_no_whole_period_fails():
    t = raw_grid(2.2e-3)
    with pytest.raises(MeasError, match="no whole chopper period"):
        glitch.figures(t, wave(t, 1e-7, 1e-7), T0, T_EDGE, T)


def test_time_that_falls_fails():
    t = raw_grid(3.1e-3)
    t[100] = t[99] - 1e-9
    with pytest.raises(MeasError, match="falls"):
        glitch.figures(t, wave(t, 1e-7, 1e-7), T0, T_EDGE, T)


def test_settle_outside_the_half_period_fails():
    t = raw_grid(3.1e-3)
    with pytest.raises(MeasError, match="settle"):
        glitch.figures(t, wave(t, 1e-7, 1e-7), T0, T_EDGE, T, settle=60e-6)
