"""The RRL's decay in a quiet run: OUT's 10 kHz component period by period, fitted as a decay.

    python3 benches/blocks/rrl_decay.py RUN_DIR...     each holds quiet.txt and quiet_wake.txt

For each whole chopper period from RST's fall to the end, c_k is the complex 10 kHz Fourier
component of vout. While OUT is on a rail or the integrator slews the decay is not exponential, so
the fit starts at the first period, after |c_k| has peaked, in which |c_k| is below START. The fit is
c_k = a exp(-(t_k - t_start)/tau) + c over tau on a log grid (a and c complex, by least squares for
each tau), so a floor that the loop does not remove (the integrator's offset, an edge glitch) does
not bias tau. Printed: settle_us, the start (from PD's release) of the first period from which every
later one has |c_k| <= SETTLED (nan if the last is above it); at_fast_mv, |c_k| in the period that ends at FAST's fall; then tau_us,
the fit's start and its component there, the fitted floor |c| and the fit's rms residual. When the
component falls from START to its floor within a few periods there is no decay to fit, and only the
first two figures are printed.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from meas.chain import FCH, T_PD  # noqa: E402
from meas.io import MeasError, read_wrdata, samples_per, uniform_step  # noqa: E402
from meas.wake import falling_edge  # noqa: E402

START = 30e-3          # V, the fit starts below this, past the peak after RST's fall
SETTLED = 5e-3         # V, the ripple row's limit
MIN_DECAY = 0.5e-3     # V, the least decaying part that counts as a decay
TAUS = np.geomspace(20e-6, 20e-3, 600)


def components(t, v, n, t_from):
    """Start times and complex 10 kHz components of the whole periods from t_from."""
    first = int(np.searchsorted(t, t_from - 1e-12))
    count = (t.size - first) // n
    if count < 4:
        raise MeasError("fewer than four whole chopper periods to fit")
    starts, comps = [], []
    for k in range(count):
        sl = slice(first + k * n, first + (k + 1) * n)
        starts.append(t[sl.start])
        comps.append(2.0 * np.mean(v[sl] * np.exp(-2j * np.pi * FCH * t[sl])))
    return np.array(starts), np.array(comps)


def fit_decay(tk, ck):
    """(tau, a, c, rms) of the least-squares fit ck = a exp(-(tk - tk[0])/tau) + c."""
    best = None
    for tau in TAUS:
        basis = np.column_stack([np.exp(-(tk - tk[0]) / tau), np.ones_like(tk)])
        coef, *_ = np.linalg.lstsq(basis.astype(complex), ck, rcond=None)
        rms = float(np.sqrt(np.mean(np.abs(basis @ coef - ck) ** 2)))
        if best is None or rms < best[3]:
            best = (float(tau), coef[0], coef[1], rms)
    drop = abs(best[1]) * (1.0 - np.exp(-(tk[-1] - tk[0]) / best[0]))
    if best[0] in (TAUS[0], TAUS[-1]) or drop < max(MIN_DECAY, 3 * best[3]):
        raise MeasError(f"no decay to fit (tau {1e6 * best[0]:.0f} us, fitted drop "
                        f"{1e3 * drop:.2f} mV, rms {1e3 * best[3]:.2f} mV)")
    return best


def measure(run_dir):
    wave = read_wrdata(os.path.join(run_dir, "quiet.txt"), ["vout"])
    wake = read_wrdata(os.path.join(run_dir, "quiet_wake.txt"), ["rst", "fast"])
    t, v = wave["time"], wave["vout"]
    n = samples_per(1.0 / FCH, uniform_step(t, "quiet.txt"), "chopper", "quiet.txt")
    vdd = max(wake["rst"].max(), wake["fast"].max())
    t_rst = falling_edge(wake["time"], wake["rst"], vdd, "rst", run_dir)
    t_fast = falling_edge(wake["time"], wake["fast"], vdd, "fast", run_dir)
    tk, ck = components(t, v, n, t_rst)
    above = np.flatnonzero(np.abs(ck) > SETTLED)
    if above.size == 0:
        settle = tk[0]
    elif above[-1] == ck.size - 1:
        settle = float("nan")                                  # not settled by the end of the run
    else:
        settle = tk[above[-1] + 1]
    at_fast = ck[int(np.searchsorted(tk, t_fast - 1.0 / FCH - 1e-9))]
    found = [("settle_us", 1e6 * (settle - T_PD)), ("at_fast_mv", 1e3 * abs(at_fast))]
    return found + fitted(tk, ck)


def fitted(tk, ck):
    """The fit's figures, or [("tau_us", nan)] when the component has no decay left to fit."""
    peak = int(np.argmax(np.abs(ck)))
    below = np.flatnonzero(np.abs(ck[peak:]) < START)
    k0 = peak + int(below[0]) if below.size else ck.size
    try:
        if tk.size - k0 < 4:
            raise MeasError(f"fewer than four periods after the component falls below {1e3 * START:.0f} mV")
        tau, a, c, rms = fit_decay(tk[k0:], ck[k0:])
    except MeasError as err:
        print(f"rrl_decay: no fit: {err}", file=sys.stderr)
        return [("tau_us", float("nan"))]
    return [("tau_us", 1e6 * tau), ("fit_from_us", 1e6 * (tk[k0] - T_PD)), ("start_mv", 1e3 * abs(ck[k0])),
            ("floor_mv", 1e3 * abs(c)), ("fit_rms_mv", 1e3 * rms)]


def main(argv):
    if not argv:
        raise SystemExit(__doc__)
    for run_dir in argv:
        try:
            figures = measure(run_dir)
        except MeasError as err:
            print(f"{run_dir}: {err}")
            continue
        print(run_dir + ": " + " ".join(f"{k}={x:.4g}" for k, x in figures))


if __name__ == "__main__":
    main(sys.argv[1:])
