"""Figure of the zin bench: differential input impedance at the pins at 100 Hz.

    python3 -m meas.zin [DIR]     reads DIR/zin.txt (time vpin iin), DIR = $SIGNOFF_DIR by default

V and I are the complex 100 Hz Fourier components of vpin and iin over exactly one whole 100 Hz
period, the last one in the file, which must lie after t_pd + 2 ms.
  zin_mohm      = |V| / |I| in MOhm
  zin_phase_deg = arg(V / I) in degrees (diagnostic: a current that leads gives a negative phase)
"""
import sys

import numpy as np

from .chain import T_PD, T_SKIP
from .io import MeasError, emit, parser, read_wrdata, run_dir, samples_per, uniform_step
from .wave import at_or_after, fourier

F_IN = 100.0           # Hz, the bench's input frequency


def measure(t, vpin, iin, path="zin.txt", t_pd=T_PD, t_skip=T_SKIP, f_in=F_IN):
    """[(name, value)] of the zin figures from the waveforms."""
    dt = uniform_step(t, path)
    n = samples_per(1.0 / f_in, dt, f"{f_in:g} Hz", path)
    t0 = t_pd + t_skip
    if np.count_nonzero(at_or_after(t, t0)) < n:
        raise MeasError(f"{path}: window not covered: from {t0:.6g} s to the end ({t[-1]:.6g} s) "
                        f"there is less than one whole {f_in:g} Hz period")
    p = slice(t.size - n, t.size)
    v, i = fourier(t[p], vpin[p], f_in), fourier(t[p], iin[p], f_in)
    for name, x, c in (("vpin", vpin[p], v), ("iin", iin[p], i)):
        if abs(c) <= 1e-6 * np.max(np.abs(x)):
            raise MeasError(f"{path}: no {f_in:g} Hz component in {name} over the last period")
    z = v / i
    return [("zin_mohm", abs(z) / 1e6), ("zin_phase_deg", float(np.degrees(np.angle(z))))]


def main(argv=None):
    p = parser("zin", __doc__)
    p.add_argument("--t-pd", type=float, default=T_PD, help="power-down release, s")
    p.add_argument("--t-skip", type=float, default=T_SKIP, help="window start after t_pd, s")
    p.add_argument("--f-in", type=float, default=F_IN, help="input frequency, Hz")
    args = p.parse_args(argv)

    def run(a):
        path = f"{run_dir(a)}/zin.txt"
        d = read_wrdata(path, ("vpin", "iin"))
        return measure(d["time"], d["vpin"], d["iin"], path, a.t_pd, a.t_skip, a.f_in)
    return emit("zin", run, args)


if __name__ == "__main__":
    sys.exit(main())
