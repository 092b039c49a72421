"""meas.loop on loops with a known phase margin, seen through a probe with a known impedance split."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.io import MeasError  # noqa: E402
from meas.loop import loop_gain, phase_margin  # noqa: E402

FREQ = np.logspace(0, 8, 161)


def two_pole(a0=1e3, p1=10.0, p2=10e3):
    s = 1j * FREQ
    return a0 / ((1 + s / p1) * (1 + s / p2))


def probe_readings(t, ratio):
    """What the probe reads of a loop t whose driver and load impedances stand in ratio
    Zd/Zl = ratio (Middlebrook): run 1's node voltages and run 2's returned current."""
    t_v = t * (1 + ratio) + ratio
    t_i = t * (1 + 1 / ratio) + 1 / ratio
    vb = 1 / (1 + t_v)
    ix = -t_i / (1 + t_i)
    return vb - 1, vb, ix, 1 / (1 + t_i)


@pytest.mark.parametrize("ratio", [1e-3, 0.3, 5.0])
def test_probe_recovers_the_loop_gain(ratio):
    t = two_pole()
    assert np.allclose(loop_gain(*probe_readings(t, ratio)), t, rtol=1e-9)


@pytest.mark.parametrize("p2,want", [(10e3, 51.9), (3e3, 30.7), (100e3, 84.4)])
def test_phase_margin_of_two_pole_loops(p2, want):
    # crossover of 1000 / ((1 + jf/10)(1 + jf/p2)): PM = 180 - atan(fc/10) - atan(fc/p2)
    pm, ugf = phase_margin(FREQ, loop_gain(*probe_readings(two_pole(p2=p2), 0.3)))
    fc = FREQ[np.argmin(np.abs(np.abs(two_pole(p2=p2)) - 1))]
    assert pm == pytest.approx(want, abs=0.5)
    assert ugf == pytest.approx(fc, rel=0.05)


def test_a_positive_loop_has_no_margin():
    # -T crosses over at +180 deg - (the loop's own lag): right on the far side of -1
    pm, _ = phase_margin(FREQ, -two_pole())
    assert pm == pytest.approx(180 - 51.9, abs=0.5)
    # a loop of three equal poles: past -180 deg at its crossover, a small margin either way
    s = 1j * FREQ
    pm, _ = phase_margin(FREQ, 1e3 / (1 + s / 1e3) ** 3)
    assert pm == pytest.approx(abs(180 - 3 * np.degrees(np.arctan(np.sqrt(1e3 ** (2 / 3) - 1)))), abs=0.5)


def test_the_smallest_of_two_crossovers_is_kept():
    # a loop that dips below 1, rises again through a resonance and falls again
    s = 1j * FREQ
    t = 30 / (1 + s / 1e3) / (1 + s / (20 * 1e5) + (s / 1e5) ** 2)
    mags = np.abs(t)
    falls = np.flatnonzero((mags[:-1] > 1) & (mags[1:] <= 1))
    assert falls.size >= 2
    pm, ugf = phase_margin(FREQ, t)
    single = [phase_margin(FREQ[: k + 2], t[: k + 2])[0] for k in falls]
    assert pm == pytest.approx(min(single), abs=1e-9)


def test_no_crossover_fails():
    with pytest.raises(MeasError, match="no crossover"):
        phase_margin(FREQ, two_pole(a0=1e12, p1=1e9, p2=1e10))
    with pytest.raises(MeasError, match="no loop gain"):
        phase_margin(FREQ, two_pole(a0=0.5))


def test_garbled_vectors_fail():
    va, vb, ix, iy = probe_readings(two_pole(), 0.3)
    vb[3] = np.nan
    with pytest.raises(MeasError, match="NaN"):
        loop_gain(va, vb, ix, iy)
    with pytest.raises(MeasError, match="equal"):
        loop_gain(va[:-1], vb, ix, iy)
