"""A long input-noise record from the model's folded spectrum.

    python3 -m model.noise_record NOISE_RUN [--seconds 1000] [--seed 1]

NOISE_RUN is a noise bench run folder holding noise_spectra.txt (input referred, V^2/Hz, 0.5-100 Hz,
folded by model.fold). The record is Gaussian noise with that spectrum: each bin k/T of the band gets
the amplitude sqrt(S df) and a seeded random complex weight, and an inverse FFT gives the waveform.
Prints the rms of the whole record (which must equal the band's integral), the peak-to-peak, and
the spread of the rms over 10 s segments, as a long record shows it and .noise cannot.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from meas.io import MeasError

F1, F2 = 0.5, 100.0
FS = 256.0            # Hz, above twice the band's top
SEGMENT = 10.0        # s


def read_spectrum(folder):
    path = Path(folder) / "noise_spectra.txt"
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise MeasError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise MeasError(f"{path}: expected three columns (frequency, still, folded)")
    freq, folded = data[:, 0], data[:, 2]
    if freq[0] > F1 * 1.001 or freq[-1] < F2 * 0.999 or np.any(folded <= 0):
        raise MeasError(f"{path}: the folded spectrum does not cover {F1}-{F2} Hz with positive values")
    return freq, folded


def record(freq, psd, seconds, seed):
    """Time series (V) at FS with the one-sided PSD psd(freq) inside F1-F2."""
    n = int(round(seconds * FS))
    bins = np.fft.rfftfreq(n, 1.0 / FS)
    band = (bins >= F1) & (bins <= F2)
    level = np.zeros_like(bins)
    level[band] = np.exp(np.interp(np.log(bins[band]), np.log(freq), np.log(psd)))
    df = 1.0 / seconds
    rng = np.random.default_rng(seed)
    weights = (rng.normal(size=bins.size) + 1j * rng.normal(size=bins.size)) / np.sqrt(2)
    spectrum = np.sqrt(level * df / 2) * weights * n
    return np.fft.irfft(spectrum, n)


def summary(x):
    per = int(SEGMENT * FS)
    segments = x[: len(x) // per * per].reshape(-1, per)
    seg_rms = np.sqrt(np.mean(segments ** 2, axis=1))
    return {"rms_uv": 1e6 * np.sqrt(np.mean(x ** 2)), "peak_to_peak_uv": 1e6 * (x.max() - x.min()),
            "segment_rms_min_uv": 1e6 * seg_rms.min(), "segment_rms_max_uv": 1e6 * seg_rms.max()}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.noise_record", description=__doc__.splitlines()[0])
    ap.add_argument("noise_run")
    ap.add_argument("--seconds", type=float, default=1000.0)
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args(argv)
    try:
        freq, psd = read_spectrum(args.noise_run)
    except MeasError as error:
        print(f"model.noise_record: error: {error}", file=sys.stderr)
        return 2
    expected = 1e6 * np.sqrt(np.trapezoid(psd, freq))
    got = summary(record(freq, psd, args.seconds, args.seed))
    print(f"noise record (model), {args.seconds:g} s from {args.noise_run}, seed {args.seed}")
    print(f"band integral {expected:.4g} uVrms")
    for name, value in got.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
