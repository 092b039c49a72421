"""Wake-up timing of the quiet bench: the reset levels against RST, the loops against FAST.

    python3 -m meas.wake [DIR]      reads DIR/quiet_wake.txt (time, rst, fast, vout, an r_NODE column
                                    for each level that RST holds a node on, and a b_NODE column for
                                    each other bias node), DIR = $SIGNOFF_DIR by default

Times are from the release of power-down (t_pd). RST and FAST fall where they cross VDD/2 downwards
for the last time (the supply is taken as the largest value of either column).
  reset_settle_us the latest time before RST's fall at which a reset level (r_), averaged over
                  AVG_SPAN (longer than the chopper's kicks), is more than TOL_BIAS from its level
                  just before the fall (averaged alike, ending AVG_GAP ahead of the edge)
  bias_stuck      the number of nodes (r_ and b_) whose level at RST's fall is within STUCK_V of
                  where they stood in power-down: a bias that never started
  rst_margin_us   RST's fall less reset_settle_us: how long the reset levels have held when the
                  nodes that they hold are freed
  loops_settle_us the start of the first chopper period from which every period up to FAST's fall has
                  |mean of vout| <= TOL_LOOP and |its 10 kHz component| <= TOL_LOOP; FAST's fall if the
                  last period before it is not settled
  fast_margin_us  FAST's fall less loops_settle_us
  window_margin_us  the window's start (t_pd + 2 ms) less FAST's fall
"""
import sys

import numpy as np

from .chain import FCH, T_PD, T_SKIP
from .io import MeasError, emit, parser, read_wrdata, run_dir, samples_per, uniform_step

TOL_BIAS = 2e-3        # V, a reference's band around its level at RST's fall
AVG_SPAN = 10e-6       # s, the references are averaged over this span (the chopper's kicks are shorter)
AVG_GAP = 1e-6         # s, the level is taken this far ahead of RST's fall, clear of its edge
STUCK_V = 50e-3        # V, a reference that moved less than this from its power-down value did not start
TOL_LOOP = 5e-3        # V, OUT's DC and 10 kHz component at FAST's end (the ripple row's 5 mV)
RESET = "r_"           # column prefix of the reset levels
BIAS = "b_"            # column prefix of the other bias nodes


def falling_edge(t, x, vdd, name, path):
    """Time of the last downward crossing of vdd/2, interpolated; fails if x never falls."""
    above = x > vdd / 2
    k = np.flatnonzero(above[:-1] & ~above[1:])
    if k.size == 0:
        raise MeasError(f"{path}: {name} never falls through VDD/2")
    i = k[-1]
    return t[i] + (vdd / 2 - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def settle_time(t, x, n_avg, t_pd, t_rst):
    """Last time before RST's fall at which the n_avg-sample mean of x lies more than TOL_BIAS from
    its level (the same mean) just before the fall; t_pd if never."""
    m = np.convolve(x, np.ones(n_avg) / n_avg, mode="valid")   # m[i]: mean of x[i .. i+n_avg-1]
    tm = t[n_avg - 1:]                                          # at the end of each mean
    before = np.flatnonzero(tm < t_rst - AVG_GAP)
    if before.size == 0:
        raise MeasError("RST falls before one averaging span after the start of the file")
    level = m[before[-1]]
    out = np.flatnonzero((np.abs(m - level) > TOL_BIAS) & (tm >= t_pd) & (tm < t_rst - AVG_GAP))
    return tm[out[-1]] if out.size else t_pd, level


def loops_settle(t, vout, n, t_pd, t_fast):
    """Start of the first whole period from which every period that ends by t_fast is settled."""
    first = int(np.searchsorted(t, t_pd - 1e-12))
    count = (int(np.searchsorted(t, t_fast + 1e-12)) - first) // n
    if count < 1:
        raise MeasError("FAST falls before one whole chopper period after power-down's release")
    settled_from = t_fast
    for k in range(count - 1, -1, -1):
        sl = slice(first + k * n, first + (k + 1) * n)
        dc = np.mean(vout[sl])
        tone = 2.0 * np.mean(vout[sl] * np.exp(-2j * np.pi * FCH * t[sl]))
        if abs(dc) > TOL_LOOP or abs(tone) > TOL_LOOP:
            break
        settled_from = t[sl.start]
    return settled_from


def measure(cols, path="quiet_wake.txt", t_pd=T_PD, t_skip=T_SKIP):
    """[(name, value)] of the wake-up timing figures."""
    t = cols["time"]
    dt = uniform_step(t, path)
    n = samples_per(1.0 / FCH, dt, "chopper", path)
    for name in ("rst", "fast", "vout"):
        if name not in cols:
            raise MeasError(f"{path}: missing column {name}")
    levels = [c for c in cols if c.startswith(RESET)]
    nodes = levels + [c for c in cols if c.startswith(BIAS)]
    if not levels:
        raise MeasError(f"{path}: no reset level columns ({RESET}NAME)")
    if t[-1] < t_pd + n * dt or t[0] > t_pd - 2 * dt:
        raise MeasError(f"{path}: the file must span power-down's release and one chopper period after it")
    vdd = max(cols["rst"].max(), cols["fast"].max())
    t_rst = falling_edge(t, cols["rst"], vdd, "rst", path)
    t_fast = falling_edge(t, cols["fast"], vdd, "fast", path)
    i_pd = int(np.searchsorted(t, t_pd)) - 1
    n_avg = max(1, int(round(AVG_SPAN / dt)))
    found = {c: settle_time(t, cols[c], n_avg, t_pd, t_rst) for c in nodes}
    settle = {c: found[c][0] for c in nodes}
    stuck = [c for c in nodes if abs(found[c][1] - cols[c][i_pd]) < STUCK_V]
    worst = max(levels, key=settle.get)
    slowest = max(nodes, key=settle.get)
    print(f"meas.wake: slowest reset level {worst[2:]} at {1e6 * (settle[worst] - t_pd):.1f} us, slowest "
          f"node {slowest[2:]} at {1e6 * (settle[slowest] - t_pd):.1f} us"
          + (f"; not started: {', '.join(c[2:] for c in stuck)}" if stuck else ""), file=sys.stderr)
    t_loops = loops_settle(t, cols["vout"], n, t_pd, t_fast)
    us = 1e6
    return [
        ("reset_settle_us", us * (settle[worst] - t_pd)),
        ("bias_stuck", float(len(stuck))),
        ("rst_margin_us", us * (t_rst - settle[worst])),
        ("loops_settle_us", us * (t_loops - t_pd)),
        ("fast_margin_us", us * (t_fast - t_loops)),
        ("window_margin_us", us * (t_pd + t_skip - t_fast)),
    ]


def main(argv=None):
    args = parser("wake", __doc__).parse_args(argv)

    def run(a):
        path = f"{run_dir(a)}/quiet_wake.txt"
        return measure(read_wrdata(path, None), path)
    return emit("wake", run, args)


if __name__ == "__main__":
    sys.exit(main())
