"""model.track: the wake-up criterion on synthetic waveforms with known answers."""
import numpy as np
import pytest

from meas.io import MeasError
from model import track

T_PD, HALF, G, A = 0.1e-3, 50e-6, 100.0, 0.5e-3


def run(t_switch, phase_deg=90.0, t_end=7.1e-3, before=0.2, dc=0.04):
    """Half-period means of a tone and of OUT = before G vs up to t_switch, then G vs + dc."""
    starts = 25e-6 + HALF * np.arange(int((t_end - 25e-6) / HALF))
    w = 2 * np.pi * 200
    ph = np.deg2rad(phase_deg)
    # the tone's exact half-period means, so that the switch may fall at any phase
    vs = A * (np.cos(w * (starts - T_PD) + ph) - np.cos(w * (starts + HALF - T_PD) + ph)) / (w * HALF)
    out = np.where(starts < t_switch - 1e-12, before * G * vs, G * vs + dc)
    stamps, vout_f = track.period_means(starts, out)
    _, vs_f = track.period_means(starts, vs)
    return stamps, vout_f, vs_f


def test_half_means_of_a_ramp_are_its_midpoints():
    t = np.linspace(0, 1e-3, 2001)
    integral = 0.5 * 3.0 * t ** 2                       # x = 3 t
    edges = np.arange(0, 1e-3 + 1e-12, 50e-6)
    means = track.half_means_from_integral(t, integral, edges)
    assert means == pytest.approx(3.0 * (edges[:-1] + 25e-6), rel=1e-6)


def test_track_ac_is_the_residual_against_the_peak():
    t = np.linspace(0, 5e-3, 101)[:-1]                  # one whole tone period
    vs = A * np.sin(2 * np.pi * 200 * t)
    err = 0.006 * G * A                                 # 0.6 % of the peak, orthogonal to vs and 1
    vout = G * vs + 0.03 + err * np.cos(2 * np.pi * 200 * t)
    assert track.track_ac(vout, vs) == pytest.approx(0.6, rel=1e-6)
    assert track.track_ac(-vout, vs) == pytest.approx(0.6, rel=1e-6)     # an inverted gain alike


def test_wake_time_is_the_first_clean_period():
    # the switch at 1.625 ms with the tone near its peak: the first clean period ends 100 us later
    stamps, vout_f, vs_f = run(1.625e-3)
    assert track.wake_time(stamps, vout_f, vs_f, T_PD) == pytest.approx(1.625e-3 + 100e-6 - T_PD, abs=1e-9)
    stamps, vout_f, vs_f = run(2.125e-3)                # later switch, later wake-up
    assert track.wake_time(stamps, vout_f, vs_f, T_PD) == pytest.approx(2.125e-3 + 100e-6 - T_PD, abs=1e-9)


def test_a_dc_alone_is_tracked():
    stamps, vout_f, vs_f = run(0.5e-3, before=1.0, dc=0.0)
    vout_f = vout_f + 0.08                              # a constant changes nothing
    # the first period stamped after PD release ends at 125 us
    assert track.wake_time(stamps, vout_f, vs_f, T_PD) == pytest.approx(125e-6 - T_PD, abs=1e-9)


def test_a_late_or_missing_wake_up_fails():
    stamps, vout_f, vs_f = run(6.5e-3)                  # the last windows still miss
    with pytest.raises(MeasError):
        track.wake_time(stamps, vout_f, vs_f, T_PD)
    stamps, vout_f, vs_f = run(5.5e-3)                  # passes, but too few windows after it
    with pytest.raises(MeasError):
        track.wake_time(stamps, vout_f, vs_f, T_PD)
    stamps, vout_f, vs_f = run(0.5e-3, t_end=1.0e-3)    # no window fits
    with pytest.raises(MeasError):
        track.wake_time(stamps, vout_f, vs_f, T_PD)


def test_garbled_integral_fails():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasError):
        track.half_means_from_integral(t, np.full_like(t, np.nan), [0, 5e-4])
    with pytest.raises(MeasError):
        track.half_means_from_integral(t, t, [0, 2e-3])
