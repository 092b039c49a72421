"""Wake-up time: when the output starts to track gain times input, AC only, within 1 % of its peak.

The same criterion serves the model and the transistors. Both waveforms are first reduced to means
over the chopper's half periods, between the clock's edges (for the transistors, differences of the
integral of OUT taken on the simulator's own points). vout_f and vs_f are the means over one chopper
period (two half periods), stamped at the period's end, as chain's trailing boxcar.

    track_ac(t_s) = 100 max |vout_f - G vs_f - c| / (|G| A)    over the window [t_s, t_s + T_FIT]

with G and c the least-squares gain and constant of vout_f on [vs_f, 1] in that window (the chain
bench's track_ac, on a shorter window). T_FIT is a fifth of a tone period (72 degrees): long enough
to tell the gain from the constant, short enough that a drift of OUT's DC stays inside 1 %. The DC
that FAST leaves decays with the 0.5 Hz corner, and ngspice's default gmin leaks the DSL's
integrating nodes; together OUT drifted by 0.7 mV/ms at tt, and a window of 2.5 ms read 1.13 %
at the end of the run for that alone.
The wake-up time is the first window start, from PD release, after which every window start has
track_ac <= 1 %. It is decided only when the run holds at least T_STAY of window starts after it;
otherwise (or when the last window still misses) the run fails.
"""
import numpy as np

from meas.io import MeasError

FCH = 10e3             # Hz, chopper clock
HALF = 0.5 / FCH       # s, one half period: the model's step
T_FIT = 1.0e-3         # s, window of each track_ac
T_STAY = 1.0e-3        # s, window starts that must follow the wake-up time for it to count
TOL_PCT = 1.0          # %, track_ac's bound
TONE_AMP = 0.5e-3      # V, the bench's tone


def half_means_from_integral(t, integral, edges, name="waveform"):
    """Means over [edges[k], edges[k+1]) of a waveform given by its running integral on t."""
    t, integral, edges = (np.asarray(a, float) for a in (t, integral, edges))
    if t.ndim != 1 or t.shape != integral.shape or t.size < 2:
        raise MeasError(f"{name}: time and integral must be equal 1-D arrays of 2 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(integral))):
        raise MeasError(f"{name}: NaN or inf in the integral")
    if np.any(np.diff(t) <= 0):
        raise MeasError(f"{name}: time does not rise")
    if edges.size < 2 or edges[0] < t[0] - 1e-12 or edges[-1] > t[-1] + 1e-12:
        raise MeasError(f"{name}: edges {edges[0]:.6g}-{edges[-1]:.6g} s lie outside the file "
                        f"({t[0]:.6g}-{t[-1]:.6g} s)")
    area = np.interp(edges, t, integral)
    return np.diff(area) / np.diff(edges)


def period_means(times, half):
    """(stamps, means) over one chopper period: two consecutive half-period means, stamped at the
    end of the second. times are the half periods' starts, evenly spaced."""
    times, half = np.asarray(times, float), np.asarray(half, float)
    if times.shape != half.shape or times.size < 3:
        raise MeasError("need at least 3 half periods of equal-length times and means")
    step = float(np.median(np.diff(times)))
    return times[1:] + step, 0.5 * (half[:-1] + half[1:])


def track_ac(vout_f, vs_f, amp=TONE_AMP):
    """track_ac in % over the given samples (least squares of vout_f on [vs_f, 1])."""
    vout_f, vs_f = np.asarray(vout_f, float), np.asarray(vs_f, float)
    if vout_f.size < 3 or vout_f.shape != vs_f.shape:
        raise MeasError("track_ac needs at least 3 equal-length samples")
    basis = np.column_stack([vs_f, np.ones_like(vs_f)])
    (g, c), *_ = np.linalg.lstsq(basis, vout_f, rcond=None)
    if not np.isfinite(g) or g == 0.0:
        raise MeasError("vout_f does not follow vs_f at all in a window (gain 0)")
    return 100.0 * float(np.max(np.abs(vout_f - g * vs_f - c))) / (abs(g) * amp)


def track_curve(stamps, vout_f, vs_f, t_from, amp=TONE_AMP, t_fit=T_FIT):
    """(window starts, track_ac of each) for every stamp from t_from whose window ends in the run."""
    stamps = np.asarray(stamps, float)
    last = stamps[-1] + 1e-9
    starts, values = [], []
    for i in np.flatnonzero(stamps >= t_from - 1e-9):
        if stamps[i] + t_fit > last:
            break
        inside = (stamps >= stamps[i] - 1e-9) & (stamps <= stamps[i] + t_fit + 1e-9)
        starts.append(stamps[i])
        values.append(track_ac(vout_f[inside], vs_f[inside], amp))
    return np.array(starts), np.array(values)


def wake_time(stamps, vout_f, vs_f, t_pd, amp=TONE_AMP, t_fit=T_FIT, t_stay=T_STAY, tol=TOL_PCT):
    """Time from t_pd after which track_ac stays <= tol; fails when the run does not decide it."""
    starts, values = track_curve(stamps, vout_f, vs_f, t_pd, amp, t_fit)
    if starts.size == 0:
        raise MeasError(f"no window of {t_fit * 1e3:g} ms fits between PD release and the end of the run")
    if values[-1] > tol:
        raise MeasError(f"track_ac is still {values[-1]:.3g} % in the last window "
                        f"(from {1e3 * (starts[-1] - t_pd):.4g} ms): the wake-up is not decided in the run")
    missed = np.flatnonzero(values > tol)
    first = missed[-1] + 1 if missed.size else 0
    if starts[-1] - starts[first] < t_stay - 1e-9:
        raise MeasError(f"track_ac meets {tol:g} % only from {1e3 * (starts[first] - t_pd):.4g} ms, "
                        f"less than {t_stay * 1e3:g} ms before the last window: not decided")
    return float(starts[first] - t_pd)
