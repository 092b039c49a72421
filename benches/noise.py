"""noise: input noise of Commuta over 0.5-100 Hz, source included, estimated from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
chopped circuit is an estimate: one .noise run of the whole circuit with every chopper held in
phase P1 (CLK held high), awake, RST and FAST low; each device's contribution at the output is
referred to the input by the signal gain and put in one of two frames (architecture, "The model";
design-review R8):

  Gm1 frame (between the input and output choppers; folded over the odd chopper harmonics by
    meas.fold): Gm1 with its output chopper, the gate bias, the RRL (it injects at Gm1's fold nodes);
  baseband frame (added as it is): the source resistors, R_fb, R_hp, CHin, CHfb, CHdsl, the DSL,
    Gm2, the bias block, the clock generator.

The Gm1 frame is fitted as S_m(f) = S_w (1 + f_c/f) over 2 Hz-10 kHz, where the loop gain is high and
the closed-loop transfer of a Gm1-frame source is flat, and that fit is what folds (harmonics up to
49 fch + 100 Hz). Bench-only operating-point aids, noiseless (noisy=0): 10 GOhm from each Gm1 gate to
VCMI (in the chopped circuit the gates' DC is set by the reset; in a static .op the pseudo-resistors'
leakage alone would set it); 1 TOhm across the DSL's integrating nodes (its loop has no DC path
through Chp when the choppers stand still); 1 Ohm from the RRL's integrator output to its reference
(with the choppers standing still the RRL would act as a DC servo of about 100 Hz on the signal;
chopped, its integrator sees the signal only at 10 kHz and lets the band through, so the noise run
holds it: what remains of the RRL is the noise of its followers and Gm3).

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; prints vn_uvrms (total), vn_gm1,
vn_dsl, vn_src, vn_base (baseband total), white_nv (Gm1 frame white level, nV/rtHz), fc_hz.
Exits non-zero when ngspice fails or a vector is missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.fold import measure  # noqa: E402
from meas.io import MeasError  # noqa: E402

FIT_BAND = (2.0, 10000.0)
GM1_FRAME = ("xdut.xcore.xgm1.", "xdut.xcore.xinb.", "xdut.xrrl.")
DSL_FRAME = ("xdut.xdsl.", "xdut.xcore.xrhp")
SRC_FRAME = re.compile(r"(rsp|rsn)(_|$)")   # the bench's source resistors

DECK = """* noise: Commuta, .noise with the choppers held in phase P1
.include "{header}"
.include "{netlist}"
.include "{root}/cells/core.spice"
.include "{root}/cells/commuta.spice"
VDD vdd 0 {{vdd}}
IBIAS vdd ibias 1u
VCLK clk_s 0 {{vdd}}
RCLK clk_s clk 100
VPD pd 0 0
VRST rst 0 0
VFAST fast 0 0
VCM cm 0 {{vdd/2}}
VSIG sa cm DC 0 AC 1
RSP sa inp 100k
RSN cm inn 100k
xdut vdd 0 inp inn outp outn ibias clk pd rst fast commuta
CLP outp 0 5p
CLN outn 0 5p
RGPB xdut.xcore.gp xdut.vcmi 10G noisy=0
RGNB xdut.xcore.gn xdut.vcmi 10G noisy=0
RDSL xdut.xdsl.xp xdut.xdsl.xn 1T noisy=0
RRRL xdut.xrrl.int xdut.xrrl.ir 1 noisy=0
.control
set filetype=ascii
option numdgt=8
op
print v(xdut.xcore.gp) v(xdut.xcore.gn) v(outp) v(outn)
noise v(outp,outn) VSIG dec 20 0.1 10k 1
setplot noise1
write noise_raw.txt all
.endc
.end
"""


def run_ngspice(folder):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    (folder / "noise.sp").write_text(DECK.format(header=header, netlist=netlist, root=ROOT))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout):
        raise MeasError(f"ngspice failed (exit {done.returncode}); see {folder}/noise.log")


def read_raw(path):
    """The ASCII raw file that ngspice's write leaves (set filetype=ascii is its default in batch)."""
    text = path.read_text(errors="replace")
    if "\nValues:\n" not in text or "\nVariables:\n" not in text:
        raise MeasError(f"{path}: not an ASCII raw file")
    head, values = text.split("\nValues:\n", 1)
    names = [line.split()[1] for line in head.split("\nVariables:\n", 1)[1].strip().split("\n") if line.strip()]
    numbers = np.array(values.split(), dtype=object)
    width = len(names) + 1
    if numbers.size % width:
        raise MeasError(f"{path}: {numbers.size} values do not fill rows of {width}")
    rows = numbers.reshape(-1, width)[:, 1:].astype(float)
    return dict(zip(names, rows.T))


def frame_of(name):
    lower = name.lower()
    path = lower.split("onoise", 1)[1].lstrip("._")
    path = re.sub(r"^(m|r|c|x)\.", "", path)
    if path.startswith(GM1_FRAME):
        return "gm1"
    if path.startswith(DSL_FRAME):
        return "dsl"
    if SRC_FRAME.match(path):
        return "src"
    return "base"


def fit_white_flicker(freq, psd, band=FIT_BAND):
    """(S_w, S_w f_c) of S(f) = S_w + S_w f_c / f, least squares in relative terms (each point
    weighted by 1/S, so the white floor near the top of the band counts as much as the 1/f part)."""
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise MeasError(f"fewer than 3 points of the noise grid lie in {band[0]}-{band[1]} Hz")
    weight = 1.0 / psd[inside]
    design = np.column_stack([np.ones(inside.sum()), 1.0 / freq[inside]]) * weight[:, None]
    (s_w, s_f), *_ = np.linalg.lstsq(design, psd[inside] * weight, rcond=None)
    if s_w <= 0:
        raise MeasError("the Gm1-frame fit gave no white level")
    return float(s_w), max(float(s_f), 0.0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "noise"))
    folder.mkdir(parents=True, exist_ok=True)
    run_ngspice(folder)
    vectors = read_raw(folder / "noise_raw.txt")
    freq = vectors.get("frequency")
    if freq is None or "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise MeasError("the noise plot lacks frequency, onoise_spectrum or inoise_spectrum")
    gain2 = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    parts = {"gm1": 0.0, "dsl": 0.0, "src": 0.0, "base": 0.0}
    # a device's total (no suffix): its sub-terms (.id, .1overf, _thermal, ...) are already in it
    totals = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"
              and not re.search(r"(\.(id|1overf|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$", name)]
    if not totals:
        raise MeasError("no per-device noise contributions in the noise plot")
    for name in totals:
        parts[frame_of(name)] = parts[frame_of(name)] + vectors[name] ** 2 / gain2
    covered = sum(parts.values())
    total = vectors["inoise_spectrum"] ** 2
    if not np.allclose(covered, total, rtol=0.02):
        raise MeasError("the per-device contributions do not add up to the total input noise")
    s_w, s_f = fit_white_flicker(freq, parts["gm1"])
    grid = np.logspace(np.log10(0.1), np.log10(49 * 10e3 + 1e3), 2000)
    s_m = s_w + s_f / grid
    base = parts["dsl"] + parts["src"] + parts["base"]
    figures = dict(measure(grid, s_m, np.interp(grid, freq, base)))
    figures["vn_dsl"] = dict(measure(grid, s_m, np.interp(grid, freq, parts["dsl"])))["vn_base"]
    figures["vn_src"] = dict(measure(grid, s_m, np.interp(grid, freq, parts["src"])))["vn_base"]
    figures["white_nv"] = np.sqrt(s_w) * 1e9
    figures["fc_hz"] = s_f / s_w
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasError(f"figure {name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        sys.exit(2)
