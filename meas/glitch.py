"""Glitch area of each chopper edge at OUT, on the simulator's own points.

Every chopper period from a rising clock edge is cut into its two half periods, the first after the
rising edge and the second after the falling one. In each half the glitch area is the integral of
v less the level that the half settles to (v's mean over its last `settle` seconds):

    area = integral over [a, a + T/2] of (v - level) dt,   level = mean of v over [a + T/2 - settle, a + T/2]

so a square wave (the ripple that Gm1's offset leaves) or a slow tone adds nothing, and a pulse of
area A after an edge reads A. The two areas are averaged over the window's whole periods. A 10 kHz
component at OUT of 2 |A_rise - A_fall| / T follows from their difference alone, which the RRL cannot
remove; each area alone is a DC that a chopped servo can see.
"""
import numpy as np

from .io import MeasError

SETTLE = 10e-6         # s, the end of each half period taken as its settled level
MVUS = 1e9             # V s to mV us


def _cumulative(t, v):
    c = np.zeros_like(v)
    c[1:] = np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))
    return c


def _integral_to(t, v, c, x):
    """Integral of the piecewise-linear v from t[0] to each x (an array inside [t[0], t[-1]])."""
    i = np.clip(np.searchsorted(t, x, side="right") - 1, 0, t.size - 2)
    vx = np.interp(x, t, v)
    return c[i] + 0.5 * (v[i] + vx) * (x - t[i])


def edge_areas(t, v, t0, t_edge, period, settle=SETTLE, path="raw", what="vo"):
    """(rise, fall): the mean glitch areas (V s, signed) after the rising and the falling edge, over
    the whole periods that start at a rising edge at or after t0 and end by the last point.
    Rising edges lie at t_edge + k period."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasError(f"{path}: time of the raw points falls or does not advance")
    if not 0 < settle < period / 2:
        raise MeasError(f"settle time {settle:.3g} s must lie inside a half period ({period / 2:.3g} s)")
    first = t_edge + np.ceil((t0 - t_edge) / period - 1e-9) * period
    first = max(first, t_edge + np.ceil((t[0] - t_edge) / period - 1e-9) * period)
    count = int(np.floor((t[-1] - first) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasError(f"{path}: no whole chopper period of {what} from a rising edge at or after "
                        f"{t0:.6g} s to {t[-1]:.6g} s")
    c = _cumulative(t, v)
    half = period / 2
    starts = first + period * np.arange(count)
    areas = []
    for a in (starts, starts + half):
        b = np.minimum(a + half, t[-1])
        whole = _integral_to(t, v, c, b) - _integral_to(t, v, c, a)
        tail = _integral_to(t, v, c, b) - _integral_to(t, v, c, b - settle)
        areas.append(float(np.mean(whole - tail / settle * half)))
    return areas[0], areas[1]


def figures(t, v, t0, t_edge, period, settle=SETTLE, path="raw", what="vo"):
    """[(name, value)] of the edge figures in mV us: each edge's area as a magnitude, their
    difference, and the signed areas."""
    rise, fall = edge_areas(t, v, t0, t_edge, period, settle, path, what)
    return [
        ("glitch_rise_mvus", MVUS * abs(rise)),
        ("glitch_fall_mvus", MVUS * abs(fall)),
        ("glitch_diff_mvus", MVUS * abs(rise - fall)),
        ("glitch_rise_signed_mvus", MVUS * rise),
        ("glitch_fall_signed_mvus", MVUS * fall),
    ]
