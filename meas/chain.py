"""Figures of the chain bench: gain, tracking, ripple, supply current, gate spikes, output glitches.

    python3 -m meas.chain [DIR]     reads DIR/chain.txt (time vout vs idd, a uniform grid) and
                                    DIR/chain_raw.txt (time vg vo, the simulator's own points);
                                    DIR = $SIGNOFF_DIR by default

vout_f and vs_f are vout and vs averaged over one chopper period: a trailing 100 us boxcar, so the
value at t is the mean over (t - 100 us, t] (both delayed alike by 50 us), used only where the whole
box lies in the file. The window runs from t_pd + 2 ms to the end of the file.
It must span at least one whole tone period (5 ms: the bench runs to t_pd + 7 ms), or the run fails.
The least-squares sums are integrals over the window (trapezoid weights).
  G, c0, r      least squares of vout_f on [vs_f, 1, t - t_mid]: the gain, a constant and a ramp, so
                that neither DC nor drift moves G
  gain_db       = 20 log10 |G|;  gain_sign = sign(G);  drift_mv_per_ms = r (1 V/s = 1 mV/ms)
  track_err_pct = 100 max|vout_f - G vs_f| / (|G| A)               A = 0.5 mV, DC included
  track_ac_pct  = 100 max|vout_f - Ga vs_f - c| / (|Ga| A)         least squares on [vs_f, 1]
  out_dc_mv     = |c| in mV;  out_dc_signed_mv = c in mV
  ripple_mvpk   = |10 kHz Fourier component of vout| over the last whole chopper periods of the window
  idd_ua        = mean of idd over the same whole chopper periods
The gate and glitch figures are taken on the simulator's own points (chain_raw.txt), because a
chopper-edge spike can be narrower than the uniform grid. The window's whole chopper periods are
[t0 + k T, t0 + (k + 1) T); each period's mean is the integral of the raw points over it (trapezoid,
the ends interpolated) divided by T.
  gate_spike_mv = max |vg - its period mean| over the window's whole periods
  gate_dc_mv    = |mean of vg| over the window's whole periods: a DC left on Gm1's gates in the
                  chopped frame (a charge trapped at the reset's release would show here)
  out_glitch_mv = max |vo - its period mean| over the window's whole periods (vo = OUTP - OUTN)
The glitch area of each chopper edge (meas.glitch) is taken on vo's own points over the whole periods
that start at a rising clock edge in the window (the clock rises at t_edge + k 100 us):
  glitch_rise_mvus, glitch_fall_mvus  |area| after the rising and the falling edge, in mV us
  glitch_diff_mvus                    |rise - fall|: 2 diff / T of 10 kHz at OUT
  glitch_rise_signed_mvus, glitch_fall_signed_mvus   the signed areas
"""
import sys

import numpy as np

from . import glitch as edges
from .io import MeasError, emit, parser, read_wrdata, run_dir, samples_per, uniform_step
from .wave import at_or_after, boxcar, fourier, whole_periods

T_PD = 0.1e-3          # s, power-down release
T_SKIP = 2e-3          # s, from t_pd to the start of the window
FCH = 10e3             # Hz, chopper clock
T_EDGE = 25e-6         # s, the bench clock's first rising edge (bench_fixture.inc)
F_TONE = 200.0         # Hz, the bench's tone
TONE_AMP = 0.5e-3      # V, the tone's amplitude (1 mVpp)
MIN_TONE_PERIODS = 1   # whole tone periods the window must hold (run to t_pd + 7 ms: exactly one)


def filtered_window(t, n, t0, min_span, path):
    """Indices into the boxcar output (aligned with t[n-1:]) that lie in the window; fails if the
    window, after the boxcar's edge, spans less than min_span."""
    tf = t[n - 1:]
    idx = np.flatnonzero(at_or_after(tf, t0))
    dt = (t[-1] - t[0]) / (t.size - 1)
    span = tf[idx[-1]] - tf[idx[0]] if idx.size else -np.inf
    if span < min_span - 0.5 * dt:
        raise MeasError(f"{path}: window not covered: from {max(t0, tf[0]):.6g} s to the end "
                        f"({t[-1]:.6g} s) the data span {max(span, 0):.6g} s, need {min_span:.6g} s")
    return idx


def trapezoid_weights(m):
    """Weights that make sums over the window's m samples its integral (ends count half), so that
    a DC over whole tone periods is orthogonal to the tone."""
    w = np.ones(m)
    w[[0, -1]] = 0.5
    return w


def gain_ramp_fit(y, x, t):
    """Least-squares gain, constant and ramp (per second) of y on [x, 1, t - t_mid] over the window."""
    r = np.sqrt(trapezoid_weights(x.size))
    basis = np.column_stack([x, np.ones_like(x), t - 0.5 * (t[0] + t[-1])])
    (g, c, ramp), *_ = np.linalg.lstsq(basis * r[:, None], y * r, rcond=None)
    return float(g), float(c), float(ramp)


def period_stats(t, x, t0, period, path, what):
    """(largest |x - its period mean|, mean of x) over the whole periods [t0 + k period, ...) that
    end by the last raw point; t may be non-uniform (the simulator's own points)."""
    # a breakpoint can appear twice at one printed time (a jump); only a falling time is refused
    if t.size < 2 or np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasError(f"{path}: time of the raw points falls or does not advance")
    count = int(np.floor((t[-1] - t0) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasError(f"{path}: no whole chopper period of {what} from {t0:.6g} s to {t[-1]:.6g} s")
    worst, total = 0.0, 0.0
    for k in range(count):
        a, b = t0 + k * period, t0 + (k + 1) * period
        inside = (t > a) & (t < b)
        ts = np.concatenate(([a], t[inside], [b]))
        xs = np.concatenate(([np.interp(a, t, x)], x[inside], [np.interp(b, t, x)]))
        area = float(np.trapezoid(xs, ts))
        mean = area / period
        total += area
        worst = max(worst, float(np.max(np.abs(xs - mean))))
    return worst, total / (count * period)


def gain_offset_fit(y, x):
    """Least-squares gain and constant of y on [x, 1] over the window."""
    r = np.sqrt(trapezoid_weights(x.size))
    (g, c), *_ = np.linalg.lstsq(np.column_stack([x, np.ones_like(x)]) * r[:, None], y * r, rcond=None)
    return float(g), float(c)


def track_pct(y, x, g, c, amp):
    """Largest tracking error in per cent of the output peak |g| amp."""
    return 100.0 * float(np.max(np.abs(y - g * x - c))) / (abs(g) * amp)


def measure(t, vout, vs, idd, raw, path="chain.txt", t_pd=T_PD, t_skip=T_SKIP, fch=FCH,
            f_tone=F_TONE, amp=TONE_AMP, min_periods=MIN_TONE_PERIODS, raw_path="chain_raw.txt",
            t_edge=T_EDGE):
    """[(name, value)] of the chain figures from the waveforms; raw = {time, vg, vo} on the
    simulator's own points."""
    dt = uniform_step(t, path)
    n = samples_per(1.0 / fch, dt, "chopper", path)
    t0 = t_pd + t_skip
    w = filtered_window(t, n, t0, min_periods / f_tone, path)
    vout_f, vs_f = (boxcar(x, n)[w] for x in (vout, vs))
    t_f = t[n - 1:][w]
    if np.sqrt(np.mean(vs_f ** 2)) < 1e-3 * amp:
        raise MeasError(f"{path}: column vs holds no tone over the window (rms "
                        f"{np.sqrt(np.mean(vs_f ** 2)):.3g} V against a {amp:.3g} V tone)")
    g, _, ramp = gain_ramp_fit(vout_f, vs_f, t_f)
    if g == 0.0:
        raise MeasError(f"{path}: vout does not follow vs at all (gain 0)")
    ga, c = gain_offset_fit(vout_f, vs_f)
    p = whole_periods(t, t0, n, "chopper", path)
    spike, gate_dc = period_stats(raw["time"], raw["vg"], t0, 1.0 / fch, raw_path, "vg")
    glitch, _ = period_stats(raw["time"], raw["vo"], t0, 1.0 / fch, raw_path, "vo")
    return [
        ("gain_db", 20.0 * np.log10(abs(g))),
        ("track_err_pct", track_pct(vout_f, vs_f, g, 0.0, amp)),
        ("ripple_mvpk", 1e3 * abs(fourier(t[p], vout[p], fch))),
        ("idd_ua", 1e6 * float(np.mean(idd[p]))),
        ("gain_sign", 1.0 if g > 0 else -1.0),
        ("track_ac_pct", track_pct(vout_f, vs_f, ga, c, amp)),
        ("out_dc_mv", 1e3 * abs(c)),
        ("out_dc_signed_mv", 1e3 * c),
        ("gate_spike_mv", 1e3 * spike),
        ("gate_dc_mv", 1e3 * abs(gate_dc)),
        ("out_glitch_mv", 1e3 * glitch),
        ("drift_mv_per_ms", ramp),
    ] + edges.figures(raw["time"], raw["vo"], t0, t_edge, 1.0 / fch, path=raw_path)


def main(argv=None):
    p = parser("chain", __doc__)
    p.add_argument("--t-pd", type=float, default=T_PD, help="power-down release, s")
    p.add_argument("--t-skip", type=float, default=T_SKIP, help="window start after t_pd, s")
    p.add_argument("--fch", type=float, default=FCH, help="chopper clock, Hz")
    p.add_argument("--f-tone", type=float, default=F_TONE, help="tone frequency, Hz")
    p.add_argument("--tone-amp", type=float, default=TONE_AMP, help="tone amplitude, V")
    p.add_argument("--min-periods", type=float, default=MIN_TONE_PERIODS,
                   help="whole tone periods the window must hold")
    p.add_argument("--t-edge", type=float, default=T_EDGE, help="a rising edge of the clock, s")
    args = p.parse_args(argv)

    def run(a):
        path, raw_path = f"{run_dir(a)}/chain.txt", f"{run_dir(a)}/chain_raw.txt"
        d = read_wrdata(path, ("vout", "vs", "idd"))
        raw = read_wrdata(raw_path, ("vg", "vo"))
        return measure(d["time"], d["vout"], d["vs"], d["idd"], raw, path, a.t_pd, a.t_skip,
                       a.fch, a.f_tone, a.tone_amp, a.min_periods, raw_path, a.t_edge)
    return emit("chain", run, args)


if __name__ == "__main__":
    sys.exit(main())
