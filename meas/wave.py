"""Windows, boxcar means and Fourier components of uniformly sampled waveforms."""
import numpy as np

from .io import MeasError


def boxcar(x, n):
    """Mean over the last n samples: y[i] = mean(x[i-n+1 .. i]), for i >= n-1 only
    (the whole box inside the file); y is aligned with x[n-1:]."""
    x = np.asarray(x, float)
    c = np.concatenate(([0.0], np.cumsum(x - x[0])))
    return (c[n:] - c[:-n]) / n + x[0]


def at_or_after(t, t0):
    """Mask of samples at or after t0, a sample within 1e-3 of a step of t0 counting as at it."""
    return t >= t0 - 1e-3 * (t[-1] - t[0]) / max(t.size - 1, 1)


def whole_periods(t, t0, n, what, path):
    """Slice of the last whole periods (n samples each) that lie at or after t0, ending at the
    file's end: a DFT over it rejects every other harmonic of the period."""
    inside = int(np.count_nonzero(at_or_after(t, t0)))
    periods = inside // n
    if periods < 1:
        raise MeasError(f"{path}: window from {t0:.6g} s to the end ({t[-1]:.6g} s) holds no whole "
                        f"{what} period")
    return slice(t.size - periods * n, t.size)


def fourier(t, x, f):
    """Complex peak amplitude of the component at f: (2/N) sum x exp(-j 2 pi f t), over whole periods."""
    return 2.0 * np.mean(x * np.exp(-2j * np.pi * f * t))
