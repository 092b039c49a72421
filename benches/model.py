"""model: the behavioural model against the transistors on the wake-up time.

    python3 benches/model.py            block simulations, the model's wake-up, the whole-circuit
                                        transient and its wake-up time (bench model)
    python3 benches/model.py --blocks   block simulations and the model's predictions only
                                        (bench model_blocks)

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The parameters come from
model.params; each is printed as a figure, with its simulation in params.txt and on stderr.

The whole-circuit transient is the chain bench's circuit (cells/commuta.spice, the core as the
netlist holds it, benches/bench_fixture.inc with its sequencer) with this bench's own source:
100 kOhm a leg, voff = 50 mV and the 0.5 mV 200 Hz tone from PD release at 0 degrees. It runs to
t_pd + 7 ms, as chain, and writes OUT's and the tone's running integrals and RST and FAST. Both
wake-up times use model.track's criterion; a run whose last windows still miss 1 %, or that holds
less than model.track.T_STAY of passing windows after the wake-up time, fails.

Figures: wake_model_ms, wake_tran_ms, wake_err_pct = 100 |model - tran| / tran (bench model);
gain_db, ripple_mvpk (Gm1's and the RRL integrator's offsets at 3 sigma of the kit's mismatch),
ripple_nom_mvpk (no mismatch), offset_uv (the DSL integrator's offset at 3 sigma, input referred),
frozen_mv (the tone's part held when FAST falls) and wake_model_ms (both benches).
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.io import MeasError, read_wrdata  # noqa: E402
from model import gain, params, ripple, track, wake  # noqa: E402

T_END = 7.1e-3          # s, t_pd + 7 ms as chain
VOFF = 0.05             # V, the electrode offset
SEQ_TOL = 5e-6          # s, RST's and FAST's falls in the transistors against the model's timing
SIGMAS = 3.0            # mismatch taken for the ripple and offset predictions

TRAN = """* model: the whole Commuta circuit waking up, for the model's wake-up time
.include "{header}"
.include "{netlist}"
{core}
.include "{root}/cells/commuta.spice"
{fixture}
VCM cm 0 {{vdd/2}}
VOFP sp cm {voff_half}
VSIG sa sp SIN(0 0.5m 200 {{tpd}} 0 0)
VOFN sn cm {voff_neg}
RSP sa inp 100k
RSN sn inn 100k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save outp outn sa sp rst fast
tran 0.5u {t_end} 0 0.5u
* integrals on the simulator's own points keep every chopper-edge packet
let vo_i = integ(v(outp) - v(outn))
let vs_i = integ(v(sa) - v(sp))
let rst_v = v(rst)
let fast_v = v(fast)
linearize vo_i vs_i rst_v fast_v
wrdata model_tran.txt vo_i vs_i rst_v fast_v
.endc
.end
"""


def fixture_text(work):
    """bench_fixture.inc for a deck run in work (a command bench's deck is not rewritten by signoff).
    ngspice lowercases d_cosim's sim_args, so the sequencer's image is linked into work under a
    lowercase name and named relative to it: an absolute path with capitals was not found, and the
    sequencer then drove RST and FAST at mid-rail."""
    vvp = ROOT / "build" / "rtl" / "commuta_seq_cosim.vvp"
    if not vvp.is_file():
        raise MeasError(f"{vvp}: missing (make rtl)")
    link = Path(work) / "commuta_seq_cosim.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    text = (ROOT / "benches" / "bench_fixture.inc").read_text()
    if "$ROOT/build/rtl/commuta_seq_cosim.vvp" not in text:
        raise MeasError("benches/bench_fixture.inc: the sequencer's image is not $ROOT/build/rtl/commuta_seq_cosim.vvp")
    return text.replace("$ROOT/build/rtl/commuta_seq_cosim.vvp", "commuta_seq_cosim.vvp")


def falling(t, x, name):
    """Last fall of x through half its top, interpolated."""
    level = 0.5 * float(np.max(x))
    above = x > level
    k = np.flatnonzero(above[:-1] & ~above[1:])
    if k.size == 0:
        raise MeasError(f"model_tran.txt: {name} never falls")
    i = k[-1]
    return t[i] + (level - x[i]) * (t[i + 1] - t[i]) / (x[i + 1] - x[i])


def tran_wake(folder, header, netlist, timing):
    """wake_tran_ms from the whole-circuit transient."""
    netlist_text = Path(netlist).read_text()
    has_core = re.search(r"(?im)^\s*\.subckt\s+core\s", netlist_text) is not None
    work = Path(folder) / "tran"
    work.mkdir(parents=True, exist_ok=True)
    deck = TRAN.format(header=header, netlist=netlist, root=ROOT, fixture=fixture_text(work),
                       core="" if has_core else f'.include "{ROOT}/cells/core.spice"',
                       voff_half=f"{VOFF / 2:g}", voff_neg=f"{-VOFF / 2:g}", t_end=f"{T_END:g}")
    (work / "model_tran.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model_tran.sp"], cwd=work, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (work / "model_tran.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted", log):
        raise MeasError(f"tran: ngspice failed (exit {done.returncode}); see {work}/model_tran.log")
    return wake_of_file(work / "model_tran.txt", timing)


def wake_of_file(path, timing, t_end=T_END):
    """wake_tran_ms from the transient's file (time vo_i vs_i rst_v fast_v)."""
    d = read_wrdata(path, ("vo_i", "vs_i", "rst_v", "fast_v"))
    t = d["time"]
    if t[-1] < t_end * (1 - 1e-6):
        raise MeasError(f"{path}: the run ends at {t[-1]:.6g} s, before {t_end:.6g} s")
    for name, want in (("rst_v", timing.t_rst()), ("fast_v", timing.t_fast())):
        got = falling(t, d[name], name)
        if abs(got - want) > SEQ_TOL:
            raise MeasError(f"{path}: {name} falls at {got * 1e3:.5g} ms, the model's sequencer at "
                            f"{want * 1e3:.5g} ms")
    half = 0.5 / timing.fch
    first = timing.clk_first
    edges = first + half * np.arange(int(np.floor((t[-1] - first) / half + 1e-9)) + 1)
    vout = track.half_means_from_integral(t, d["vo_i"], edges, "vo_i")
    vs = track.half_means_from_integral(t, d["vs_i"], edges, "vs_i")
    stamps, vout_f = track.period_means(edges[:-1], vout)
    _, vs_f = track.period_means(edges[:-1], vs)
    return 1e3 * track.wake_time(stamps, vout_f, vs_f, timing.t_pd)


def wake_params(p):
    """model.wake's parameters from the block parameters (no mismatch: Gm1's offset current 0)."""
    return wake.WakeParams(
        gain=p["g_ac"], gain_hp=p["g_ac"] * p["chp"] / p["cin"], out_max=p["out_max"], x_max=p["x_max"],
        k_slow=p["k_slow"], s_slow=p["s_slow"], k_fast=p["k_fast"], s_fast=p["s_fast"],
        tau_f=p["tau_f"], k_boost=p["k_boost"], v_dead=p["v_dead"], k_rrl=p["k_rrl"], s_rrl=p["s_rrl"],
        v_max=p["v_max"], gm3=p["gm3"], i3_max=p["i3_max"], rx=p["rx"], ios=0.0)


def predictions(p, wp, timing):
    """[(figure, value)] of the model from the block parameters."""
    loop = p["loop_gain"] * np.exp(1j * np.radians(p["loop_phase"]))
    ios = SIGMAS * p["sigma_vos1"] * p["gm1"] / 2       # into FP and out of FN, as rx's current
    vos_rrl = abs(p["vos_rrl"]) + SIGMAS * p["sigma_vos_rrl"]
    g = gain.gain(p["cin"], p["cfb"], loop)
    wake_ms, _, _ = wake.wake_model(wp, T_END, VOFF, timing=timing)
    return [
        ("gain_db", 20 * np.log10(g)),
        ("loop_gain_db", 20 * np.log10(abs(loop))),
        ("ripple_mvpk", 1e3 * ripple.ripple(ios, p["rx"], p["gm3"], p["a_int"], p["i3_max"], vos_rrl)),
        ("ripple_nom_mvpk", 1e3 * ripple.ripple(0.0, p["rx"], p["gm3"], p["a_int"], p["i3_max"],
                                                p["vos_rrl"])),
        ("ios_3s_na", 1e9 * ios),
        ("offset_uv", 1e6 * ripple.residual_offset(SIGMAS * p["sigma_vos_dsl"], g)),
        ("frozen_mv", 1e3 * abs(wake.frozen_tone(wp, VOFF, timing=timing))),
        ("wake_model_ms", wake_ms),
    ]


def main(argv=None):
    ap = argparse.ArgumentParser(prog="benches/model.py")
    ap.add_argument("--blocks", action="store_true", help="block simulations and the model only")
    args = ap.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model"))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    found = params.block_params(folder, header, netlist)
    text = params.table(found)
    (folder / "params.txt").write_text(text + "\n")
    print("parameters (name, value, unit, simulation):\n" + text, file=sys.stderr)
    p = params.as_dict(found)
    timing = wake.Timing()
    wp = wake_params(p)
    figures = []
    if not args.blocks:
        model_ms, _, _ = wake.wake_model(wp, T_END, VOFF, timing=timing)
        tran_ms = tran_wake(folder, header, netlist, timing)
        figures += [("wake_tran_ms", tran_ms), ("wake_err_pct", 100 * abs(model_ms - tran_ms) / tran_ms)]
    figures = predictions(p, wp, timing) + figures
    figures += [(f"p_{q.name}", q.value) for q in found]
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasError(f"figure {name} is not a finite number")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(2)
