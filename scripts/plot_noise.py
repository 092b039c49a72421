"""Plot the input noise of a noise run, with the choppers standing still and folded.

    python3 scripts/plot_noise.py RUN_FOLDER OUT.png

Reads RUN_FOLDER/noise_spectra.txt (written by benches/noise.py) and writes a small PNG for the
datasheet whose title names the run folder.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(where, out):
    path = Path(where) / "noise_spectra.txt"
    if not path.is_file():
        sys.exit(f"plot_noise: {path} not found")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3:
        sys.exit(f"plot_noise: {path}: expected three columns")
    freq, still, folded = data.T
    fig, ax = plt.subplots(figsize=(6, 3.6))
    ax.loglog(freq, np.sqrt(still) * 1e9, label="choppers standing still (.noise)")
    ax.loglog(freq, np.sqrt(folded) * 1e9, label="folded over the chopper harmonics")
    vrms = 1e6 * np.sqrt(np.trapezoid(folded, freq))
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("input noise (nV/rtHz)")
    ax.set_title(f"Commuta input noise, source included, {Path(where).name}: "
                 f"{vrms:.3f} uVrms over 0.5-100 Hz", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out, dpi=80)
    print(f"plot_noise: wrote {out} from {path}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
