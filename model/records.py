"""Records too long for CI, from the model and the parameters of one model_blocks run.

    python3 -m model.records PARAMS [--draws 100] [--seed 1]

PARAMS is the params.txt that benches/model.py leaves in its run folder. Prints:
  the gain against frequency, 0.1 Hz to 1 kHz: G(f) = (Cin/Cfb) T/(1 + T) H_hp(f), the DSL's
    high-pass H_hp = j f / (j f + f_hp) with f_hp = G_hp k_slow / (2 pi), and T(f) carried from
    200 Hz as an integrator (|T| ~ 1/f, its phase held);
  the ripple over fixed-seed draws of Gm1's and the RRL integrator's offsets from the kit's sigma
    (model.ripple), with the count over the ripple row's 5 mV.
With --png DIR it also draws both for the datasheet (DIR/model_gain.png, DIR/model_ripple.png).
"""
import argparse
import sys

import numpy as np

from meas.io import MeasError

from . import gain, ripple

RIPPLE_ROW = 5e-3      # V, the ripple row's limit
FREQS = [0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1000]


def read_params(path):
    """{name: value} of a params.txt (name value unit simulation...)."""
    out = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasError(f"{path}: {error}") from None
    for line in lines:
        words = line.split()
        if len(words) < 3:
            raise MeasError(f"{path}: garbled line '{line}'")
        try:
            out[words[0]] = float(words[1])
        except ValueError:
            raise MeasError(f"{path}: {words[0]} is not a number ({words[1]})") from None
    return out


def gain_curve(p, freqs=FREQS):
    """[(f, gain in dB, phase in degrees)]."""
    f_hp = (p["chp"] / p["cfb"]) * p["k_slow"] / (2 * np.pi)
    rows = []
    for f in freqs:
        loop = p["loop_gain"] * 200.0 / f * np.exp(1j * np.radians(p.get("loop_phase", 0.0)))
        h = 1j * f / (1j * f + f_hp)
        g = gain.gain(p["cin"], p["cfb"], loop) * h
        rows.append((f, 20 * np.log10(abs(g)), np.degrees(np.angle(g))))
    return f_hp, rows


def ripple_draws(p, draws=100, seed=1):
    """Ripple (V) of each draw of Gm1's and the RRL integrator's offsets."""
    rng = np.random.default_rng(seed)
    vos1 = rng.normal(0.0, p["sigma_vos1"], draws)
    vos_rrl = p["vos_rrl"] + rng.normal(0.0, p["sigma_vos_rrl"], draws)
    ios = vos1 * p["gm1"] / 2
    return np.array([ripple.ripple(i, p["rx"], p["gm3"], p["a_int"], p["i3_max"], v)
                     for i, v in zip(ios, vos_rrl)])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.records", description=__doc__.splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--draws", type=int, default=100)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--png", help="folder for the two plots")
    args = ap.parse_args(argv)
    try:
        p = read_params(args.params)
        f_hp, rows = gain_curve(p)
        values = ripple_draws(p, args.draws, args.seed)
    except (MeasError, KeyError) as error:
        print(f"model.records: error: {error}", file=sys.stderr)
        return 2
    print(f"gain against frequency (model), f_hp = {f_hp:.4g} Hz")
    print("| f (Hz) | gain (dB) | phase (deg) |\n|---|---|---|")
    for f, g, ph in rows:
        print(f"| {f:g} | {g:.3f} | {ph:.1f} |")
    print(f"\nripple over {args.draws} draws (model, seed {args.seed}): max {1e3 * values.max():.3f} mV, "
          f"median {1e3 * np.median(values):.3f} mV, mean {1e3 * values.mean():.3f} mV, "
          f"over 5 mV: {int(np.sum(values > RIPPLE_ROW))}")
    if args.png:
        plot(args.png, args.params, p, values, args.seed)
    return 0


def plot(folder, source, p, values, seed):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from pathlib import Path

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    freqs = np.geomspace(0.05, 2000, 200)
    f_hp, rows = gain_curve(p, freqs)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.semilogx(freqs, [g for _, g, _ in rows])
    ax.axhspan(39.5, 40.5, color="g", alpha=0.1, label="gain row, 39.5-40.5 dB at 200 Hz")
    ax.set_ylim(20, 45)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"Commuta gain (model), f_hp {f_hp:.3g} Hz, parameters of {source}", fontsize=7)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    fig.savefig(folder / "model_gain.png", dpi=80)
    fig, ax = plt.subplots(figsize=(6, 3.4))
    ax.hist(1e3 * values, bins=25)
    ax.axvline(1e3 * RIPPLE_ROW, color="r", lw=1, label="ripple row, 5 mV")
    ax.set_xlabel("10 kHz component at OUT (mV)")
    ax.set_ylabel("draws")
    ax.set_title(f"Ripple over {len(values)} mismatch draws (model, seed {seed}), parameters of {source}",
                 fontsize=7)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(folder / "model_ripple.png", dpi=80)
    print(f"model.records: wrote {folder / 'model_gain.png'} and {folder / 'model_ripple.png'}")


if __name__ == "__main__":
    sys.exit(main())
