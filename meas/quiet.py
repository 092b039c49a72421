"""Figures of the quiet bench (no tone, electrode offset only): ripple, residual input offset and the
output's chopper-edge glitches.

    python3 -m meas.quiet [DIR]     reads DIR/quiet.txt (time vout, a uniform grid) and
                                    DIR/quiet_raw.txt (time vo, the simulator's own points);
                                    DIR = $SIGNOFF_DIR by default

Window from t_pd + 2 ms to the end of the file (1 ms in the bench).
  ripple_mvpk = |10 kHz Fourier component of vout| over the last whole chopper periods of the window
  vos_uv      = |mean(vout_f)| / 100, in uV: vout_f is vout averaged over one chopper period,
                referred to the input with the nominal gain
On vo's own points, as in meas.chain: out_glitch_mv (largest |vo - its period mean| over the
window's whole periods) and the glitch area of each edge (meas.glitch): glitch_rise_mvus,
glitch_fall_mvus, glitch_diff_mvus and the signed areas.
"""
import sys

import numpy as np

from . import glitch as edges
from .chain import FCH, T_EDGE, T_PD, T_SKIP, filtered_window, period_stats
from .io import emit, parser, read_wrdata, run_dir, samples_per, uniform_step
from .wave import boxcar, fourier, whole_periods

GAIN_NOM = 100.0       # V/V, Cin/Cfb
MIN_WINDOW = 1e-3      # s, the window the quiet bench runs (t_pd + 3 ms)


def measure(t, vout, raw, path="quiet.txt", t_pd=T_PD, t_skip=T_SKIP, fch=FCH, gain=GAIN_NOM,
            min_window=MIN_WINDOW, raw_path="quiet_raw.txt", t_edge=T_EDGE):
    """[(name, value)] of the quiet figures from the waveforms; raw = {time, vo} on the simulator's
    own points."""
    dt = uniform_step(t, path)
    n = samples_per(1.0 / fch, dt, "chopper", path)
    t0 = t_pd + t_skip
    vout_f = boxcar(vout, n)[filtered_window(t, n, t0, min_window, path)]
    p = whole_periods(t, t0, n, "chopper", path)
    glitch, _ = period_stats(raw["time"], raw["vo"], t0, 1.0 / fch, raw_path, "vo")
    return [
        ("ripple_mvpk", 1e3 * abs(fourier(t[p], vout[p], fch))),
        ("vos_uv", 1e6 * abs(float(np.mean(vout_f))) / gain),
        ("out_glitch_mv", 1e3 * glitch),
    ] + edges.figures(raw["time"], raw["vo"], t0, t_edge, 1.0 / fch, path=raw_path)


def main(argv=None):
    p = parser("quiet", __doc__)
    p.add_argument("--t-pd", type=float, default=T_PD, help="power-down release, s")
    p.add_argument("--t-skip", type=float, default=T_SKIP, help="window start after t_pd, s")
    p.add_argument("--fch", type=float, default=FCH, help="chopper clock, Hz")
    p.add_argument("--gain", type=float, default=GAIN_NOM, help="nominal gain for input referral")
    p.add_argument("--min-window", type=float, default=MIN_WINDOW, help="shortest window, s")
    p.add_argument("--t-edge", type=float, default=T_EDGE, help="a rising edge of the clock, s")
    args = p.parse_args(argv)

    def run(a):
        path, raw_path = f"{run_dir(a)}/quiet.txt", f"{run_dir(a)}/quiet_raw.txt"
        d = read_wrdata(path, ("vout",))
        raw = read_wrdata(raw_path, ("vo",))
        return measure(d["time"], d["vout"], raw, path, a.t_pd, a.t_skip, a.fch, a.gain,
                       a.min_window, raw_path, a.t_edge)
    return emit("quiet", run, args)


if __name__ == "__main__":
    sys.exit(main())
