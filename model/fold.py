"""Chopper noise folding (architecture.md, "The model") and integrated input noise.

A source in Gm1's frame sits between the input chopper and the output chopper: it reaches the
baseband output from every odd harmonic k of the chopper clock, weighted by the square wave's
power 4/(pi^2 k^2), from both sides of each harmonic:

    S(f) = sum_{k odd <= kmax} 4/(pi^2 k^2) [S_m(k fch - f) + S_m(k fch + f)]

Baseband-frame sources (the source resistors, the DSL, R_hp, Gm2 and what follows the output
chopper) pass both choppers unmoved and add as they are. S_m is interpolated log-log between the
given frequencies, never extrapolated. With kmax left open, every odd harmonic that the given
frequencies reach is folded and the rest are summed in closed form from S_m at the highest given
frequency (its white level): sum_{k odd > K} 8/(pi^2 k^2) = 1 - (8/pi^2) sum_{k odd <= K} 1/k^2.
Vrms is the square root of the PSD integrated over 0.5-100 Hz (trapezoid on a 400-point log grid).

    python3 -m model.fold FILE     FILE: wrdata columns frequency s_gm1 s_base (V^2/Hz, input referred)
prints vn_uvrms (total), vn_gm1 (folded Gm1 frame) and vn_base (baseband frame), in uVrms.
Options: --fch, --kmax, --f1, --f2.
"""
import argparse
import sys

import numpy as np

from meas.io import MeasError, emit, read_wrdata

FCH = 10e3             # Hz, chopper clock
F1, F2 = 0.5, 100.0    # Hz, the signal band
N_GRID = 400           # points of the log grid of the integral


def loglog(freq, psd, name="PSD"):
    """S(f) interpolated linearly in log f and log S; fails outside the given frequencies."""
    freq, psd = np.asarray(freq, float), np.asarray(psd, float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise MeasError(f"{name}: need two equal 1-D arrays of at least 2 points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise MeasError(f"{name}: NaN or inf in the grid or the PSD")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasError(f"{name}: frequencies must be positive and rising")
    if np.any(psd <= 0):
        raise MeasError(f"{name}: PSD must be positive for log-log interpolation "
                        f"(found {psd.min():.3g} V^2/Hz)")
    lf, ls = np.log(freq), np.log(psd)
    lo, hi = freq[0] * (1 - 1e-9), freq[-1] * (1 + 1e-9)

    def s(f):
        f = np.asarray(f, float)
        if f.min() < lo or f.max() > hi:
            raise MeasError(f"{name}: asked at {f.min():.6g}-{f.max():.6g} Hz, given only "
                            f"{freq[0]:.6g}-{freq[-1]:.6g} Hz (no extrapolation)")
        return np.exp(np.interp(np.log(f), lf, ls))
    return s


def fold(freq, s_m, fch=FCH, kmax=None, fmax=F2):
    """Folded baseband PSD of a Gm1-frame PSD s_m on freq, as a function of f in [0, fmax].
    kmax None: every odd harmonic up to the end of freq, and the rest from s_m's last value."""
    freq = np.asarray(freq, float)
    tail = kmax is None
    if tail:
        if freq.size < 2 or freq[-1] < fch + fmax:
            raise MeasError(f"Gm1-frame grid does not reach the first harmonic (fch + {fmax:g} Hz)")
        kmax = int((freq[-1] * (1 + 1e-9) - fmax) // fch)
        kmax -= 1 - kmax % 2
    need_lo, need_hi = fch - fmax, kmax * fch + fmax
    if freq.size and (freq[0] > need_lo * (1 + 1e-9) or freq[-1] < need_hi * (1 - 1e-9)):
        raise MeasError(f"Gm1-frame grid {freq[0]:.6g}-{freq[-1]:.6g} Hz does not reach "
                        f"{need_lo:.6g}-{need_hi:.6g} Hz (fch - {fmax:g} to {kmax}*fch + {fmax:g})")
    s = loglog(freq, s_m, "Gm1-frame PSD")
    ks = np.arange(1, kmax + 1, 2)
    rest = (1.0 - 8.0 / np.pi ** 2 * float(np.sum(1.0 / ks ** 2))) * float(np.asarray(s_m)[-1]) if tail else 0.0

    def folded(f):
        f = np.asarray(f, float)
        if f.min() < 0 or f.max() > fmax:
            raise MeasError(f"folded PSD asked at {f.max():.6g} Hz, beyond its band 0-{fmax:g} Hz")
        return sum(4.0 / (np.pi * k) ** 2 * (s(k * fch - f) + s(k * fch + f)) for k in ks) + rest
    return folded


def vrms(freq, psd, f1=F1, f2=F2):
    """sqrt of the integral of psd (given on freq, log-log) over f1-f2, in V."""
    grid = np.geomspace(f1, f2, N_GRID)
    return float(np.sqrt(np.trapezoid(loglog(freq, psd)(grid), grid)))


def measure(freq, s_gm1, s_base, fch=FCH, kmax=None, f1=F1, f2=F2):
    """[(name, value)]: total, Gm1-frame (folded) and baseband-frame input noise in uVrms."""
    grid = np.geomspace(f1, f2, N_GRID)
    gm1 = fold(freq, s_gm1, fch, kmax, f2)(grid)
    base = loglog(freq, s_base, "baseband PSD")(grid)
    return [("vn_uvrms", 1e6 * vrms(grid, gm1 + base, f1, f2)),
            ("vn_gm1", 1e6 * vrms(grid, gm1, f1, f2)),
            ("vn_base", 1e6 * vrms(grid, base, f1, f2))]


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m model.fold", description=__doc__.splitlines()[0])
    p.add_argument("file", help="wrdata file: frequency s_gm1 s_base")
    p.add_argument("--fch", type=float, default=FCH, help="chopper clock, Hz")
    p.add_argument("--kmax", type=int, default=None,
                   help="highest odd harmonic folded (default: all the file reaches, the rest from its white level)")
    p.add_argument("--f1", type=float, default=F1, help="band start, Hz")
    p.add_argument("--f2", type=float, default=F2, help="band end, Hz")
    args = p.parse_args(argv)

    def run(a):
        d = read_wrdata(a.file, ("s_gm1", "s_base"), scale="frequency")
        return measure(d["frequency"], d["s_gm1"], d["s_base"], a.fch, a.kmax, a.f1, a.f2)
    return emit("fold", run, args)


if __name__ == "__main__":
    sys.exit(main())
