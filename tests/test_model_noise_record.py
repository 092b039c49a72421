import numpy as np
import pytest

from meas.io import MeasError
from model import noise_record as nr


def write(folder, freq, still, folded):
    np.savetxt(folder / "noise_spectra.txt", np.column_stack([freq, still, folded]))


def test_white_record_has_the_band_rms(tmp_path):
    freq = np.geomspace(0.5, 100, 50)
    s = (50e-9) ** 2                               # 50 nV/rtHz
    write(tmp_path, freq, 4 * np.full_like(freq, s), np.full_like(freq, s))
    f, psd = nr.read_spectrum(tmp_path)
    x = nr.record(f, psd, 1000.0, 1)
    expected = 1e6 * np.sqrt(s * 99.5)             # 0.4987 uVrms
    assert nr.summary(x)["rms_uv"] == pytest.approx(expected, rel=0.02)


def test_folded_column_is_used_not_still(tmp_path):
    freq = np.geomspace(0.5, 100, 50)
    write(tmp_path, freq, np.full_like(freq, 4e-16), np.full_like(freq, 1e-16))
    f, psd = nr.read_spectrum(tmp_path)
    assert np.allclose(psd, 1e-16)


def test_steeper_spectrum_puts_power_low(tmp_path):
    freq = np.geomspace(0.5, 100, 200)
    psd = 1e-14 / freq                             # 1/f
    x = nr.record(freq, psd, 1000.0, 2)
    expected = 1e6 * np.sqrt(1e-14 * np.log(200))
    assert nr.summary(x)["rms_uv"] == pytest.approx(expected, rel=0.05)


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasError):
        nr.read_spectrum(tmp_path)
    (tmp_path / "noise_spectra.txt").write_text("1 2\n3 4\n")
    with pytest.raises(MeasError):
        nr.read_spectrum(tmp_path)
    freq = np.geomspace(2, 100, 50)                # starts above 0.5 Hz
    write(tmp_path, freq, np.ones_like(freq), np.ones_like(freq))
    with pytest.raises(MeasError):
        nr.read_spectrum(tmp_path)
