"""noise: input noise of Commuta over 0.5-100 Hz, source included, estimated from .noise.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
chopped circuit is an estimate: one .noise run of the whole circuit with every chopper held in
phase P1 (CLK held high), awake, RST and FAST low, swept to 1 MHz, and three .ac runs that give the
transfer to OUT of a current at each node where a chopped device's noise enters (FP/FN, YP/YN, GP/GN).

Each device is put in a frame by its place against CHout (architecture, "The model"):
  folded (Gm1's frame, chopped by CHout): the input pair, its tail and reference, the fold sinks with
    their degeneration and gate bias, the top sources and their reference, the gate node (inbias),
    and the RRL, which acts on Gm1 only through Gm3's drains at FP/FN;
  baseband (added as it is): the cascodes, CHout's switches, the cascode gate references, the
    common-mode sinks' diode and feed (their noise is common mode at FP/FN; unfolded is the
    pessimistic count), the source resistors, R_fb,
    R_hp, CHin, CHfb, CHdsl, the DSL, Gm2, the bias block, the clock generator.
A folded device's own spectrum is its output noise divided by the transfer of its entry node at the
same frequency; it is referred to the input with the in-band ratio of that transfer to the signal's
(a constant for FP and YP, 1/f for the gate node, where a current integrates on the capacitors), then
folded by model.fold up to the sweep's end, with the harmonics beyond it summed from its level there.

The frames name the schematic's devices. The core that signoff supplies is flat when it is extracted,
so each of its devices is first given to the schematic devices of the same model and terminal nets
(meas.netlist: fingers are summed, merged devices and resistor chains are shared by size, shorted
dummies go to baseband). A core device that cannot be placed, or whose schematic devices lie in two
frames, stops the bench; the schematic core places each device on itself.

Bench-only operating-point aids, noiseless: 1e13 H from each Gm1 gate to VCMI (in the chopped circuit
the gates' DC is set by the reset; the inductor holds it at DC and resonates with the gate node's
13 pF near 0.014 Hz, below the sweep, where 10 GOhm put a 1.4 Hz high-pass into the signal's
transfer and inflated the baseband sources below 3 Hz); 1 TOhm across the DSL's integrating nodes (its loop
has no DC path through Chp when the choppers stand still); 1 Ohm from the RRL's integrator output to
its reference (standing still, the RRL would be a DC servo of about 100 Hz on the signal; chopped, its
integrator sees the signal only at 10 kHz); CHin's two high lines of phase P1 held 0.85 VDD above
their input by a noiseless controlled source (meas.netlist.chin_hold: a still clock gives the boost
capacitors no edge, and without it CHin's nfets were off and, at ss_cold, the input side floated).
The nodes these aids name are checked in the netlist.

Runs in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST; prints vn_uvrms (total), vn_gm1 (the
gm1 cell, each device in its frame), vn_dsl, vn_src, vn_rrl, vn_gate, vn_base (the rest of the
baseband frame); the largest device shares go to stderr and to noise_shares.txt.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.fold import F1, F2, FCH, fold, vrms  # noqa: E402
from meas.io import MeasError  # noqa: E402
from meas.netlist import chin_hold, flat_net, flatten, place, subcircuits  # noqa: E402

F_TOP = 1e6             # Hz, end of the sweeps (at least 500 kHz; whole decades from 0.1 Hz, so
                        # .noise and .ac step alike)
BAND = (F1, F2)         # where the in-band transfer ratios are taken
FLAT_TOL = 0.1          # largest spread of an in-band ratio before the entry model is refused
SHARES_SHOWN = 12

# FRAMES OF THE GM1 CELL, DEVICE BY DEVICE
# folded devices name the node where their noise enters; "base" is unfolded. Every device of gm1
# must be listed here, and every listed device must be in the netlist.
GM1_DEVICES = {
    "xmp1": "fp", "xmp2": "fp", "xmt": "fp", "xmb1": "fp", "xmb2": "fp",
    "xms1": "fp", "xms2": "fp", "xrs1": "fp", "xrs2": "fp",
    "xmsr": "fp", "xmsf": "fp", **{f"xrsr{k}": "fp" for k in range(1, 4)},
    "xms3": "fp", "xms4": "fp", "xrs3": "fp", "xrs4": "fp",
    "xmu1": "yp", "xmu2": "yp", "xru1": "yp", "xru2": "yp", "xmb9": "yp", "xmb10": "yp",
    **{f"xrt{k}": "yp" for k in range(1, 5)},
    "xmc1": "base", "xmc2": "base", "xmd1": "base", "xmd2": "base",
    **{f"xc{k}": "base" for k in range(1, 5)}, **{f"xd{k}": "base" for k in range(1, 5)},
    "xmb3": "base", "xmb4": "base", "xrb3": "base", "xrb5": "base", "xmb5": "base", "xmb6": "base",
    "xmsc": "base", "xrsc": "base", "xmsi": "base", "xmscpd": "base",
    "xip0": "base", "xin0": "base", "xmb2pd": "base", "xmb10pd": "base", "xmspd": "base",
    "xmb4pd": "base",
}
CORE = "xdut.xcore."
GM1 = "xdut.xcore.xgm1."
GATE = "xdut.xcore.xinb."
RRL = "xdut.xrrl."
RRL_GM3 = ("xmg1", "xmg2", "xmg3")     # Gm3's pair and tail: the RRL's entry into FP/FN
DSL = ("xdut.xdsl.", "xdut.xcore.xrhp")
SRC = re.compile(r"^(rsp|rsn)$")        # the bench's source resistors

# nodes that the bench's aids and injections name: (subcircuit, node)
# (Gm1's YP and YN are found by meas.netlist.flat_net, in the core as drawn or as a schematic)
AID_NODES = [("core", "GP"), ("core", "GN"), ("commuta", "VCMI"), ("commuta", "FP"), ("commuta", "FN"),
             ("dsl", "XP"), ("dsl", "XN"), ("rrl", "INT"), ("rrl", "IR")]

DECK = """* noise: Commuta, .noise with the choppers held in phase P1
.include "{header}"
.include "{netlist}"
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
{hold}
CLP outp 0 5p
CLN outn 0 5p
LGPB xdut.xcore.gp xdut.vcmi 1e13
LGNB xdut.xcore.gn xdut.vcmi 1e13
RDSL xdut.xdsl.xp xdut.xdsl.xn 1T noisy=0
RRRL xdut.xrrl.int xdut.xrrl.ir 1 noisy=0
* injections for the entry transfers (no DC, no noise; AC set one at a time below)
IFP xdut.fn xdut.fp DC 0 AC 0
IYP xdut.xcore.{yn} xdut.xcore.{yp} DC 0 AC 0
IGP xdut.xcore.gn xdut.xcore.gp DC 0 AC 0
.control
set filetype=ascii
option numdgt=8
op
print v(xdut.xcore.gp) v(xdut.xcore.gn) v(outp) v(outn)
noise v(outp,outn) VSIG dec 20 0.1 {f_top} 1
setplot noise1
write noise_raw.txt all
alter @vsig[acmag] = 0
alter @ifp[acmag] = 1
ac dec 20 0.1 {f_top}
let h_fp = mag(v(outp) - v(outn))
wrdata entry_fp.txt h_fp
alter @ifp[acmag] = 0
alter @iyp[acmag] = 1
ac dec 20 0.1 {f_top}
let h_yp = mag(v(outp) - v(outn))
wrdata entry_yp.txt h_yp
alter @iyp[acmag] = 0
alter @igp[acmag] = 1
ac dec 20 0.1 {f_top}
let h_gp = mag(v(outp) - v(outn))
wrdata entry_gp.txt h_gp
.endc
.end
"""


def subckt_nodes(netlist_text):
    """{subcircuit name: set of node names (upper case)} from the instance lines of a SPICE netlist."""
    nodes, name = {}, None
    for raw_line in netlist_text.splitlines():
        line = raw_line.split("*", 1)[0] if raw_line.lstrip().startswith("*") else raw_line
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            nodes[name] = {w.upper() for w in words[2:] if "=" not in w}
        elif key == ".ends":
            name = None
        elif name and key[0] in "xmrcd":
            terminals = [w for w in words[1:] if "=" not in w]
            count = {"m": 4, "r": 2, "c": 2, "d": 2}.get(key[0], len(terminals) - 1)
            nodes[name].update(w.upper() for w in terminals[:count])
    return nodes


def check_aid_nodes(netlist_text):
    """Fails when a node that the bench's aids or injections name is gone from its subcircuit."""
    nodes = subckt_nodes(netlist_text)
    missing = [f"{cell}.{node}" for cell, node in AID_NODES if node not in nodes.get(cell, set())]
    if missing:
        raise MeasError("the noise bench's aids name nodes that the netlist no longer has: "
                        + ", ".join(missing))


def core_placement(netlist_text):
    """{device path in the simulated core: [(schematic device path, share)]}, from meas.netlist: the
    core that signoff supplies (flat when extracted) against the schematic core of cells/."""
    schematic = subcircuits("\n".join(p.read_text() for p in sorted((ROOT / "cells").glob("*.spice"))))
    simulated = subcircuits(netlist_text)
    if "core" not in simulated:
        raise MeasError("the netlist that signoff supplies has no subcircuit core")
    return place(flatten(simulated, "core"), flatten(schematic, "core"), simulated["core"][0])


def run_ngspice(folder):
    """Runs the deck; returns the core's placement."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    netlist_text = Path(netlist).read_text()
    check_aid_nodes(netlist_text + "\n" + (ROOT / "cells" / "commuta.spice").read_text())
    cells = subcircuits(netlist_text)
    yp, yn = (flat_net(cells, "core", "xgm1", node) for node in ("yp", "yn"))
    placement = core_placement(netlist_text)
    deck = DECK.format(header=header, netlist=netlist, root=ROOT, f_top=f"{F_TOP:g}", yp=yp, yn=yn,
                      hold=chin_hold(cells, 1))
    (folder / "noise.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "noise.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout + done.stderr):
        raise MeasError(f"ngspice failed (exit {done.returncode}); see {folder}/noise.log")
    return placement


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


def read_entry(path):
    """(frequency, |H|) from a wrdata file of one real vector."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise MeasError(f"{path}: fewer than 2 rows of frequency and magnitude")
    return data[:, 0], data[:, -1]


def device_of(name):
    """Instance path of the device behind a per-device noise vector (onoise.m.PATH.MODEL,
    onoise_r.PATH.PART, onoise_NAME for the bench's own elements)."""
    lower = name.lower()
    if not lower.startswith("onoise"):
        raise MeasError(f"{name}: not an output noise vector")
    rest = lower[len("onoise"):]
    if rest.startswith((".m.", "_m.", ".r.", "_r.", ".c.", "_c.", ".d.", "_d.")):
        return rest[3:].rsplit(".", 1)[0]
    return rest.lstrip("._")


def frame_of(device):
    """(group, entry) of a device: group is gm1, gate, rrl, dsl, src or base; entry is fp, yp or gp
    for a folded device and None for a baseband one. Unknown gm1 devices fail."""
    if device.startswith(CORE + "dummy."):      # shorted in the layout: no current, no signal
        return "base", None
    if device.startswith(GM1):
        local = device[len(GM1):].split(".", 1)[0]
        if local not in GM1_DEVICES:
            raise MeasError(f"{device}: a gm1 device that the noise bench does not place; "
                            "add it to GM1_DEVICES with its frame")
        entry = GM1_DEVICES[local]
        return "gm1", (None if entry == "base" else entry)
    if device.startswith(GATE):
        return "gate", "gp"
    if device.startswith(RRL):
        return "rrl", "fp"
    if device.startswith(DSL):
        return "dsl", None
    if SRC.match(device):
        return "src", None
    return "base", None


def check_listed(devices):
    """Fails when a listed gm1 device or one of Gm3's devices is absent from the noise run."""
    present = {d[len(GM1):].split(".", 1)[0] for d in devices if d.startswith(GM1)}
    missing = [GM1 + d for d in GM1_DEVICES if d not in present]
    rrl = {d[len(RRL):].split(".", 1)[0] for d in devices if d.startswith(RRL)}
    missing += [RRL + d for d in RRL_GM3 if d not in rrl]
    if missing:
        raise MeasError("devices listed in the noise bench are absent from the run: " + ", ".join(missing))


def entry_ratio(freq, h_entry, h_signal, power):
    """The in-band ratio |H_entry / H_signal| * f**(power/2) (constant when the entry model holds)."""
    inside = (freq >= BAND[0]) & (freq <= BAND[1])
    if inside.sum() < 3:
        raise MeasError("fewer than 3 points of the sweep lie in the band")
    ratio = h_entry[inside] / h_signal[inside] * freq[inside] ** (power / 2)
    middle = float(np.median(ratio))
    spread = float(np.max(np.abs(ratio / middle - 1)))
    if not np.isfinite(middle) or middle <= 0 or spread > FLAT_TOL:
        raise MeasError(f"in-band entry ratio not flat (spread {spread:.3g}): the entry model fails")
    return middle


def referred(freq, onoise, h_entry, ratio, power):
    """Input-referred spectrum of a folded device in Gm1's frame, on the sweep's frequencies."""
    return (onoise / h_entry) ** 2 * ratio ** 2 / freq ** power


def placed_as(local, placement):
    """The placement of a core device, or of the project's device whose kit subcircuit holds it (a
    fixed-width poly resistor wraps the kit's res_high_po as x0)."""
    parts = local.split(".")
    for count in range(len(parts), 0, -1):
        if ".".join(parts[:count]) in placement:
            return placement[".".join(parts[:count])]
    return None


def on_schematic(out2, placement):
    """The core's contributions renamed to its schematic devices by the placement (fingers summed,
    merged devices and resistor chains shared by size). A core device that is not placed, or whose
    schematic devices lie in different frames, fails."""
    renamed = {}
    for device, power2 in out2.items():
        if not device.startswith(CORE):
            renamed[device] = renamed.get(device, 0.0) + power2
            continue
        targets = placed_as(device[len(CORE):], placement)
        if not targets:
            raise MeasError(f"{device}: a core device that the placement does not name")
        frames = {frame_of(CORE + path) for path, _ in targets}
        if len(frames) > 1:
            raise MeasError(f"{device}: its schematic devices lie in different frames "
                            + ", ".join(path for path, _ in targets))
        for path, share in targets:
            renamed[CORE + path] = renamed.get(CORE + path, 0.0) + share * power2
    return renamed


def measure(vectors, entries, placement=None, spectra=None):
    """[(name, value)] figures and [(device, uVrms)] shares from the noise vectors and the entry
    transfers {entry: |H|} on the same frequencies. With a placement (core_placement), the core's
    devices are first renamed to the schematic's. A dict given as spectra receives the input-referred
    PSDs on the band's grid: with the choppers standing still ("still") and folded ("folded")."""
    freq = vectors.get("frequency")
    if freq is None or "onoise_spectrum" not in vectors or "inoise_spectrum" not in vectors:
        raise MeasError("the noise plot lacks frequency, onoise_spectrum or inoise_spectrum")
    if freq[-1] < 500e3 * (1 - 1e-9):
        raise MeasError(f"the noise sweep ends at {freq[-1]:.6g} Hz, below 500 kHz")
    h_signal = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    powers = {"fp": 0, "yp": 0, "gp": 2}
    ratios = {e: entry_ratio(freq, entries[e], h_signal, powers[e]) for e in powers}

    # a device's total (no suffix): its sub-terms (.id, .1overf, _thermal, ...) are already in it
    totals = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"
              and not re.search(r"(\.(id|1overf|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_1overf|_thermal)$", name)]
    if not totals:
        raise MeasError("no per-device noise contributions in the noise plot")
    out2 = {}
    for name in totals:
        device = device_of(name)
        out2[device] = out2.get(device, 0.0) + vectors[name] ** 2
    if not np.allclose(sum(out2.values()), vectors["onoise_spectrum"] ** 2, rtol=0.02, atol=0):
        raise MeasError("the per-device contributions do not add up to the total output noise")
    if placement is not None:
        out2 = on_schematic(out2, placement)
    check_listed(out2)

    grid = np.geomspace(F1, F2, 400)
    groups = {g: np.zeros_like(grid) for g in ("gm1", "gate", "rrl", "dsl", "src", "base")}
    shares = []
    for device, power2 in out2.items():
        group, entry = frame_of(device)
        if entry is None:
            psd = np.interp(grid, freq, power2 / h_signal ** 2)
        else:
            own = referred(freq, np.sqrt(power2), entries[entry], ratios[entry], powers[entry])
            psd = fold(freq, own, FCH, None, F2)(grid)
        groups[group] = groups[group] + psd
        shares.append((device, 1e6 * vrms(grid, np.maximum(psd, 1e-40))))
    total = sum(groups.values())
    if spectra is not None:
        spectra.update(frequency=grid, folded=total,
                       still=np.interp(grid, freq, vectors["inoise_spectrum"] ** 2))
    figures = [("vn_uvrms", 1e6 * vrms(grid, total))]
    figures += [(f"vn_{g}", 1e6 * vrms(grid, np.maximum(groups[g], 1e-40)))
                for g in ("gm1", "dsl", "src", "rrl", "gate", "base")]
    shares.sort(key=lambda item: -item[1])
    return figures, shares


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "noise"))
    folder.mkdir(parents=True, exist_ok=True)
    placement = run_ngspice(folder)
    vectors = read_raw(folder / "noise_raw.txt")
    entries = {}
    for entry in ("fp", "yp", "gp"):
        freq, magnitude = read_entry(folder / f"entry_{entry}.txt")
        if freq.shape != vectors["frequency"].shape or not np.allclose(freq, vectors["frequency"], rtol=1e-6):
            raise MeasError(f"entry_{entry}.txt: its frequencies are not the noise sweep's")
        entries[entry] = magnitude
    spectra = {}
    figures, shares = measure(vectors, entries, placement, spectra)
    np.savetxt(folder / "noise_spectra.txt", np.column_stack([spectra["frequency"], spectra["still"], spectra["folded"]]),
               header="frequency_hz still_v2_per_hz folded_v2_per_hz (input referred)")
    lines = [f"{device} {value:.4g} uVrms" for device, value in shares[:SHARES_SHOWN]]
    (folder / "noise_shares.txt").write_text("\n".join(f"{d} {v:.6g}" for d, v in shares) + "\n")
    print("largest device shares (uVrms, each in its frame):\n  " + "\n  ".join(lines), file=sys.stderr)
    for name, value in figures:
        if not np.isfinite(value):
            raise MeasError(f"figure {name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        sys.exit(2)
