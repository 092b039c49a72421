"""model.gain and model.ripple against numbers worked by hand."""
import numpy as np
import pytest

from meas.io import MeasError
from model import gain, ripple


def test_gain_from_the_capacitors_and_the_loop_gain():
    assert gain.gain(10e-12, 0.1e-12, 1000.0) == pytest.approx(100 * 1000 / 1001)
    assert gain.gain_db(10e-12, 0.1e-12, 1e12) == pytest.approx(40.0, abs=1e-9)
    assert gain.gain(10e-12, 0.2e-12, 1e12) == pytest.approx(50.0)
    # an integrator's loop gain lags by 90 degrees: |T/(1 + T)| = 100/sqrt(100^2 + 1)
    assert gain.gain(10e-12, 0.1e-12, -100j) == pytest.approx(100 * 100 / np.sqrt(10001))


def test_gain_timing_of_the_input_and_the_feedback():
    # input settles 0.5 us later than Cfb's charge: short by 4 fch 0.5 us = 2 %
    assert gain.gain(10e-12, 0.1e-12, 1e12, tau_in=1.1e-6, tau_fb=0.6e-6) == pytest.approx(98.0)
    assert gain.gain(10e-12, 0.1e-12, 1e12, tau_in=0.6e-6, tau_fb=1.1e-6) == pytest.approx(102.0)


def test_loop_gain_below_the_sweep_follows_an_integrator():
    freq = np.array([300.0, 3000.0, 30000.0])
    mag = np.array([300.0, 30.0, 3.0])
    assert gain.loop_gain_at(freq, mag, 200.0) == pytest.approx(450.0)
    assert gain.loop_gain_at(freq, mag, 3000.0) == pytest.approx(30.0)
    with pytest.raises(MeasError):
        gain.gain(10e-12, 0.0, 100.0)


def test_ripple_inside_gm3s_range():
    # 100 nA at 1 MOhm, A_rrl = 1e6 * 1e-6 * 1000 = 1000; Vos_rrl 1 mV
    want = 4 / np.pi * (0.1 / 1001 + 1e-3)
    assert ripple.ripple(100e-9, 1e6, 1e-6, 1000.0, 200e-9, 1e-3) == pytest.approx(want)
    assert ripple.ripple(-100e-9, 1e6, 1e-6, 1000.0, 200e-9, -1e-3) == pytest.approx(want)
    assert ripple.rrl_loop_gain(1e6, 1e-6, 1000.0) == pytest.approx(1000.0)


def test_ripple_beyond_gm3s_range():
    want = 4 / np.pi * (1e6 * 50e-9 + 1e-3)             # 63.7 mV + 1.27 mV
    assert ripple.ripple(100e-9, 1e6, 1e-6, 1000.0, 50e-9, 1e-3) == pytest.approx(want)
    assert ripple.ripple(100e-9, 1e6, 1e-6, 1000.0, 50e-9, 1e-3) > 0.06


def test_residual_offset_and_pair_sigma():
    assert ripple.residual_offset(0.3e-3, 100.0) == pytest.approx(3e-6)
    assert ripple.residual_offset(-0.3e-3, 100.0) == pytest.approx(3e-6)
    # 5.86 mV um over 1125 um^2 a device: 0.247 mV for the pair
    assert ripple.pair_sigma(5.86e-3, [(900, 1.25)]) == pytest.approx(0.2471e-3, rel=1e-3)
    with pytest.raises(MeasError):
        ripple.residual_offset(1e-3, 0.0)


def test_records_read_and_draw(tmp_path):
    from model import records
    path = tmp_path / "params.txt"
    path.write_text("sigma_vos1 0.25e-3 V kit\nsigma_vos_rrl 0.35e-3 V kit\nvos_rrl 2e-5 V rrl .dc\n"
                    "gm1 1e-4 S static\nrx 2.8e6 V/A static\ngm3 1.3e-6 S rrl\na_int 3000 V/V rrl\n"
                    "i3_max 1.6e-7 A rrl\n")
    p = records.read_params(path)
    first = records.ripple_draws(p, 100, 1)
    assert first == pytest.approx(records.ripple_draws(p, 100, 1))      # fixed seed
    assert first.max() < 2e-3 and first.size == 100
    p["i3_max"] = 1e-9                                                   # Gm3 with no range
    assert records.ripple_draws(p, 100, 1).max() > 20e-3
    path.write_text("rx two V/A static\n")
    with pytest.raises(MeasError):
        records.read_params(path)
