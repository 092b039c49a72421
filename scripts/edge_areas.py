"""Glitch area of each chopper edge at OUT, from a quiet or chain run's uniform waveform.

    python3 scripts/edge_areas.py RUN_DIR [RUN_DIR ...]   reads RUN_DIR/quiet.txt or RUN_DIR/chain.txt

OUTP-OUTN (column vout) is folded over the chopper period over the window from t_pd + 2 ms to the
last whole period. Each half period starts at a CLK edge (rising at 25 us + k 100 us); its area is
the integral of the folded wave less the level that the half settles to (the mean of its last
fifth). area_rise_mvus follows CLK's rising edge (P2 to P1), area_fall_mvus its falling edge, and
ripple_mvpk_edges = 2 |area_rise - area_fall| / T is the 10 kHz component that their difference
makes. step_mv is the difference of the two halves' levels (first less second), whose square wave
gives (2/pi) |step| of 10 kHz component.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.io import MeasError, read_wrdata, samples_per, uniform_step  # noqa: E402

T_PD = 0.1e-3
T_SKIP = 2e-3
FCH = 10e3
T_RISE = 25e-6         # first rising CLK edge of the bench fixture


def fold_areas(t, vout, path="wave", t_pd=T_PD, t_skip=T_SKIP, fch=FCH, t_rise=T_RISE):
    """(area after the rising edge, area after the falling edge) in V*s, and the level of the first
    half less that of the second in V."""
    dt = uniform_step(t, path)
    n = samples_per(1.0 / fch, dt, "chopper", path)
    if n % 2:
        raise MeasError(f"{path}: {n} samples a period, not an even number")
    t0 = t_pd + t_skip
    k0 = int(np.ceil((t0 - t_rise) * fch - 1e-9))
    first = int(np.argmin(np.abs(t - (t_rise + k0 / fch))))
    periods = (len(t) - first) // n
    if periods < 2:
        raise MeasError(f"{path}: fewer than two whole chopper periods after {t0 * 1e3:g} ms")
    folded = vout[first:first + periods * n].reshape(periods, n).mean(axis=0)
    half = n // 2
    areas, levels = [], []
    for part in (folded[:half], folded[half:]):
        level = part[-max(1, half // 5):].mean()
        areas.append(float(np.sum(part - level) * dt))
        levels.append(float(level))
    return areas[0], areas[1], levels[0] - levels[1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print(__doc__)
        return 2
    for run in argv:
        name = next((f for f in ("quiet.txt", "chain.txt") if (Path(run) / f).is_file()), None)
        if name is None:
            raise MeasError(f"{run}: neither quiet.txt nor chain.txt")
        d = read_wrdata(Path(run) / name, ("vout",))
        rise, fall, step = fold_areas(d["time"], d["vout"], f"{run}/{name}")
        print(f"{run}: area_rise_mvus = {rise * 1e9:.1f} area_fall_mvus = {fall * 1e9:.1f} "
              f"ripple_mvpk_edges = {2 * abs(rise - fall) * FCH * 1e3:.3f} step_mv = {step * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
