"""Figures of the quiet bench (no tone, electrode offset only): ripple and residual input offset.

    python3 -m meas.quiet [DIR]     reads DIR/quiet.txt (time vout), DIR = $SIGNOFF_DIR by default

Window from t_pd + 2 ms to the end of the file (1 ms in the bench).
  ripple_mvpk = |10 kHz Fourier component of vout| over the last whole chopper periods of the window
  vos_uv      = |mean(vout_f)| / 100, in uV: vout_f is vout averaged over one chopper period,
                referred to the input with the nominal gain
"""
import sys

import numpy as np

from .chain import FCH, T_PD, T_SKIP, filtered_window
from .io import emit, parser, read_wrdata, run_dir, samples_per, uniform_step
from .wave import boxcar, fourier, whole_periods

GAIN_NOM = 100.0       # V/V, Cin/Cfb
MIN_WINDOW = 1e-3      # s, the window the quiet bench runs (t_pd + 3 ms)


def measure(t, vout, path="quiet.txt", t_pd=T_PD, t_skip=T_SKIP, fch=FCH, gain=GAIN_NOM,
            min_window=MIN_WINDOW):
    """[(name, value)] of the quiet figures from the waveform."""
    dt = uniform_step(t, path)
    n = samples_per(1.0 / fch, dt, "chopper", path)
    t0 = t_pd + t_skip
    vout_f = boxcar(vout, n)[filtered_window(t, n, t0, min_window, path)]
    p = whole_periods(t, t0, n, "chopper", path)
    return [
        ("ripple_mvpk", 1e3 * abs(fourier(t[p], vout[p], fch))),
        ("vos_uv", 1e6 * abs(float(np.mean(vout_f))) / gain),
    ]


def main(argv=None):
    p = parser("quiet", __doc__)
    p.add_argument("--t-pd", type=float, default=T_PD, help="power-down release, s")
    p.add_argument("--t-skip", type=float, default=T_SKIP, help="window start after t_pd, s")
    p.add_argument("--fch", type=float, default=FCH, help="chopper clock, Hz")
    p.add_argument("--gain", type=float, default=GAIN_NOM, help="nominal gain for input referral")
    p.add_argument("--min-window", type=float, default=MIN_WINDOW, help="shortest window, s")
    args = p.parse_args(argv)

    def run(a):
        path = f"{run_dir(a)}/quiet.txt"
        d = read_wrdata(path, ("vout",))
        return measure(d["time"], d["vout"], path, a.t_pd, a.t_skip, a.fch, a.gain, a.min_window)
    return emit("quiet", run, args)


if __name__ == "__main__":
    sys.exit(main())
