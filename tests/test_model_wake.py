"""model.wake: the half-period update against hand-computed cases."""
import numpy as np
import pytest

from meas.io import MeasError
from model import wake

HALF = 50e-6


def params(**change):
    base = dict(gain=100.0, gain_hp=10.0, out_max=1.7, x_max=1.3, k_slow=1e-9, s_slow=1.0, k_fast=1e-9,
                s_fast=1.0, tau_f=0.0, k_boost=1e-9, v_dead=10.0, k_rrl=1e-9, s_rrl=1e9, v_max=10.0,
                gm3=1e-6, i3_max=1.0, rx=1e6, ios=0.0)
    base.update(change)
    return wake.WakeParams(**base)


def test_sequencer_timing():
    t = wake.Timing()
    assert t.edge0() == pytest.approx(0.125e-3)
    assert t.t_rst() == pytest.approx(0.425e-3)
    assert t.t_fast() == pytest.approx(1.625e-3)
    assert wake.Timing(t_pd=0.13e-3).edge0() == pytest.approx(0.225e-3)


def test_rrl_approaches_the_offset_current_exponentially():
    # linear integrator, updated once a clock period from both halves: each period multiplies the
    # ripple by 1 - T k gm3 rx = 1 - 0.1
    p = params(k_rrl=1000.0, ios=100e-9)
    starts, w = wake.simulate(p, 3e-3, voff=0.0, amp=0.0, timing=wake.Timing(n_fast=0))
    after = starts >= 0.425e-3 - 1e-12                 # RST falls on a first half
    ends = np.flatnonzero(after)[1::2]                  # second halves: the update
    m = np.arange(ends.size)
    assert w["v"][ends] == pytest.approx(0.1 * (1 - 0.9 ** (m + 1)), rel=1e-9)   # ios/gm3 = 0.1 V
    assert np.abs(w["ripple"][ends]) == pytest.approx(0.1 * 0.9 ** m, rel=1e-9)
    assert np.all(w["v"][~after] == 0)                  # held through RST


def test_rrl_clips_at_gm3s_range_and_ints_range():
    p = params(k_rrl=1000.0, ios=100e-9, i3_max=40e-9, v_max=0.2)
    _, w = wake.simulate(p, 6e-3, voff=0.0, amp=0.0, timing=wake.Timing(n_fast=0))
    assert w["v"][-1] == pytest.approx(0.2)
    assert w["i3"][-1] == pytest.approx(40e-9)
    assert abs(w["ripple"][-1]) == pytest.approx(1e6 * 60e-9)


def test_slow_dsl_cancels_the_offset_exponentially():
    # OUT = G voff + G_hp x; x -= T/2 k OUT: OUT shrinks by 1 - T/2 k G_hp = 1 - 0.05 each step
    p = params(k_slow=100.0, s_slow=1e6)
    starts, w = wake.simulate(p, 10e-3, voff=0.01, amp=0.0, timing=wake.Timing(n_fast=0))
    after = starts >= 0.425e-3 - 1e-12
    n = np.arange(after.sum())
    assert w["out"][after] == pytest.approx(1.0 * 0.95 ** n, rel=1e-6)
    assert w["x"][-1] == pytest.approx(-0.1, rel=1e-3)


def test_out_and_x_clip_at_their_limits():
    p = params(k_slow=100.0, s_slow=1e6, x_max=0.05)
    _, w = wake.simulate(p, 2e-3, voff=0.05, amp=0.0, timing=wake.Timing(n_fast=0))
    assert w["out"].max() == pytest.approx(1.7)          # G voff = 5 V at the rail
    assert w["x"][-1] == pytest.approx(-0.05)
    assert w["out"][-1] == pytest.approx(1.7)           # 5 - 0.5 V still beyond the rail


def test_frozen_tone_with_a_known_phase():
    # a deadbeat FAST loop (T/2 k_fast G_hp = 1) holds x = -G vin / G_hp of the last FAST half period
    p = params(k_fast=2000.0, s_fast=1e9)
    amp, phase, w0 = 0.5e-3, 30.0, 2 * np.pi * 200
    a, b = 1.575e-3 - 0.1e-3, 1.625e-3 - 0.1e-3
    mean = amp * (np.cos(w0 * a + np.deg2rad(phase)) - np.cos(w0 * b + np.deg2rad(phase))) / (w0 * HALF)
    got = wake.frozen_tone(p, voff=0.05, amp=amp, phase_deg=phase)
    assert got == pytest.approx(-100.0 * mean, rel=1e-6)
    assert abs(got) == pytest.approx(100 * amp * abs(np.sin(w0 * 1.5e-3 + np.deg2rad(phase))), rel=0.02)


def test_negative_or_missing_parameter_fails():
    with pytest.raises(MeasError):
        wake.simulate(params(rx=-1.0), 1e-3)
    with pytest.raises(MeasError):
        wake.simulate(params(gm3=float("nan")), 1e-3)
