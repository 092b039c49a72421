"""Plot the wake-up of a chain run: OUT (differential) against the gain times the tone, and the
output's DC from power-down release. Usage: python3 scripts/plot_wake.py RUN_FOLDER_OR_PARENT OUT.png
Takes RUN/chain.txt, or the first run folder below the given one (sorted by name) that has one.
Writes a small PNG for the datasheet; the figure's caption names the run folder it came from."""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas.io import read_wrdata  # noqa: E402


def main(where, out):
    where = Path(where)
    files = [where / "chain.txt"] if (where / "chain.txt").is_file() else sorted(where.glob("*/chain.txt"))
    if not files:
        sys.exit(f"plot_wake: no chain.txt in or below {where}")
    cols = read_wrdata(files[0], ["vout", "vs"])
    t, vout, vs = cols["time"], cols["vout"], cols["vs"]
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].plot(t * 1e3, vout * 1e3, lw=0.5, label="OUTP-OUTN")
    ax[0].plot(t * 1e3, 100 * vs * 1e3, lw=1, label="100 x tone")
    ax[0].set_ylabel("mV")
    ax[0].legend(loc="upper right", fontsize=8)
    ax[0].set_title(f"Commuta wake-up, {files[0].parent.name}", fontsize=9)
    n = max(1, int(round(1e-4 / (t[1] - t[0]))))
    box = np.convolve(vout - 100 * vs, np.ones(n) / n, mode="same")
    ax[1].plot(t * 1e3, box * 1e3, lw=1)
    ax[1].axhline(0.5, color="r", lw=0.5)
    ax[1].axhline(-0.5, color="r", lw=0.5)
    ax[1].set_ylim(-80, 80)
    ax[1].set_ylabel("OUT - 100 x tone, 100 us mean (mV)")
    ax[1].set_xlabel("time (ms), power-down released at 0.1 ms")
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"plot_wake: wrote {out} from {files[0]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
