"""loop: phase margins of Commuta's differential loop (Gm1-Gm2-Cfb) and of its one common-mode loop
(OUT sensed in gm2 against VDD/2, acting on Gm1's NCM), in .ac with every chopper held in one phase,
at both phases.

The loops are broken by a probe (meas.loop): the differential loop between Gm2's outputs and OUT,
the common-mode loop between OUT and the gates in gm2 that sense it, so the break takes in Gm1's
common-mode sinks, the Miller capacitors and Gm2. The probed netlist is made here from the cells
that signoff supplies ($SIGNOFF_NETLIST) and from cells/commuta.spice: copies under new names in
which only the probed nets are renamed, so they follow the cells as they change. A sensing gate or
an instance that is not found stops the bench.

The differential loop's sweep starts at 300 Hz, the common-mode loop's at 0.1 Hz. Below a few
hundred hertz the circuit with its choppers standing still is not the chopped circuit: the gates'
DC is held by the bench's aids and the DSL integrates a static chopper's output, so the low-frequency
loop gain follows the aids (at tt it read 561 at 0 deg in phase 1 and 645 at 180 deg in phase 2
with the DSL free, and -116 in phase 1 with the DSL held); meas.loop reads each margin at its
crossover as the angle from -1, which needs no phase unwrapped from there.
Bench-only operating-point aids, as in the noise bench: 1e13 H from each Gm1 gate to VCMI (a DC
level, open in the sweep), 1 TOhm across the DSL's integrating nodes, 1 Ohm from the RRL's
integrator output to its reference, and a nodeset of OUT at VDD/2 (at ss_cold the static operating
point otherwise settled with OUT's common mode at 0.29 V in some runs). CHin's two high lines of
the phase are held 0.85 VDD above their input (meas.netlist.chin_hold): a still clock gives the
boost capacitors no edge, and without the hold CHin's nfets were off (at ss_cold 38.6 deg at 70 kHz
with the input side floating, against about 28 kHz with CHin conducting).

Prints pm_dm_deg, ugf_khz (the differential loop's worst phase and its crossover), pm_cm_deg and
ugf_cm_khz (the common-mode loop's). Exits non-zero when a run fails.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.io import MeasError  # noqa: E402
from meas.loop import loop_gain, phase_margin  # noqa: E402
from meas.netlist import chin_hold, logical_lines, subcircuits  # noqa: E402

SENSED = ("OUTP", "OUTN")     # the common-mode loop's sensing gates, in gm2

DECK = """* loop: {mode}, choppers held in phase {phase}
.include "{header}"
.include "{netlist}"
{cells}
VDD vdd 0 {{vdd}}
IBIAS vdd ibias 1u
VCLK clk 0 {clk}
VPD pd 0 0
VRST rst 0 0
VFAST fast 0 0
VCM cm 0 {{vdd/2}}
RSP cm inp 100k
RSN cm inn 100k
xdut vdd 0 inp inn outp outn ibias clk pd rst fast {a_p} {a_n} {b_p} {b_n} commuta_loop
{hold}
CLP outp 0 5p
CLN outn 0 5p
VTP {b_p} {a_p} DC 0 AC 1 0
VTN {b_n} {a_n} DC 0 AC 1 {angle}
ITP 0 {b_p} AC 0 0
ITN 0 {b_n} AC 0 {angle}
LGPB xdut.xcore.gp xdut.vcmi 1e13
LGNB xdut.xcore.gn xdut.vcmi 1e13
.nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}}
RDSL xdut.xdsl.xp xdut.xdsl.xn 1T
RRRL xdut.xrrl.int xdut.xrrl.ir 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
op
print v(outp) v(outn) v({a_p}) v({b_p}) v(xdut.p1) v(xdut.p2) v(xdut.xcore.gp) v(xdut.xcore.gn)
ac dec 20 {start} 100meg
wrdata voltage.txt v({a_p}) v({b_p})
alter VTP acmag=0
alter VTN acmag=0
alter ITP acmag=1
alter ITN acmag=1
ac dec 20 {start} 100meg
* i(VTP) flows from b through the source to a: the driver returns ix from a into b
let ix = -i(VTP)
let iy = 1 + ix
wrdata current.txt ix iy
.endc
.end
"""


def subckt(text, name):
    """(port list, body lines) of .subckt name in text."""
    lines = logical_lines(text)
    for i, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            body = []
            for inner in lines[i + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return tokens[2:], body
                body.append(inner)
            raise MeasError(f"subcircuit {name} has no .ends")
    raise MeasError(f"no subcircuit {name} in the netlist")


def write_subckt(name, ports, body):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])


def sensing_copy(text, cell, sensed):
    """cell as <cell>_loop with the gates on the sensed nets moved to two new ports <net>S. Every
    MOSFET whose gate is on a sensed net is moved (in a flat extraction, each finger of the pair)."""
    ports, body = subckt(text, cell)
    wanted = {net.upper(): net for net in sensed}
    moved = {net: 0 for net in sensed}
    new_body = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].upper() == "X" and len(tokens) > 5 and "fet" in tokens[5].lower() \
                and tokens[2].upper() in wanted:
            net = wanted[tokens[2].upper()]
            tokens[2] = net + "S"
            moved[net] += 1
        new_body.append(" ".join(tokens))
    if min(moved.values()) < 1 or len(set(moved.values())) > 1:
        raise MeasError(f"{cell}: MOSFET gates found on {', '.join(f'{n} {k}' for n, k in moved.items())}; "
                        "the sensing pair needs as many on each side, at least one")
    return write_subckt(f"{cell}_loop", ports + [n + "S" for n in sensed], new_body)


def instance(body, model, where):
    for i, line in enumerate(body):
        if line.split()[-1].lower() == model:
            return i
    raise MeasError(f"no instance of {model} in {where}")


def probed_cells(netlist_text, commuta_text, mode):
    """Netlist text of commuta_loop (ports of commuta + A_P A_N B_P B_N) and what it needs."""
    c_ports, c_body = subckt(commuta_text, "commuta")
    ports = c_ports + ["A_P", "A_N", "B_P", "B_N"]
    extra = []
    i = instance(c_body, "gm2", "commuta")
    tokens = c_body[i].split()
    if mode == "dm":                       # Gm2's outputs drive A; the rest of OUT is B (= OUTP)
        tokens[3:5] = ["A_P", "A_N"]
    elif mode == "cm":                     # the sensing gates are B; OUT is A
        extra.append(sensing_copy(netlist_text, "gm2", SENSED))
        tokens = tokens[:-1] + ["B_P", "B_N", "gm2_loop"]
    else:
        raise MeasError(f"unknown loop {mode}")
    c_body[i] = " ".join(tokens)
    return "\n".join(extra + [write_subckt("commuta_loop", ports, c_body)])


def read_ac(path, count):
    """frequency and `count` complex vectors of an ngspice wrdata file of an .ac plot."""
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasError(f"{path}: no data")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasError(f"{path}: garbled data: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + 2 * count:
        raise MeasError(f"{path}: expected {1 + 2 * count} columns")
    return data[:, 0], [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def run(folder, header, netlist, mode, phase):
    netlist_text = Path(netlist).read_text()
    cells = probed_cells(netlist_text, (ROOT / "cells/commuta.spice").read_text(), mode)
    missing = [f"{cell}.{node}" for cell, nodes in (("dsl", ("xp", "xn")), ("rrl", ("int", "ir")))
               for node in nodes
               if not re.search(rf"(?i)(^|\s){node}(\s|$)", "\n".join(subckt(netlist_text, cell)[1]))]
    if missing:
        raise MeasError(f"operating-point aid nodes missing in dsl/rrl: {', '.join(missing)}")
    if mode == "dm":
        a_p, a_n, b_p, b_n, angle, start = "pa_p", "pa_n", "outp", "outn", 180, 300
    else:
        a_p, a_n, b_p, b_n, angle, start = "outp", "outn", "pb_p", "pb_n", 0, 0.1
    clk = "{vdd}" if phase == 1 else "0"
    work = folder / f"{mode}_p{phase}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "loop.sp").write_text(DECK.format(mode=mode, phase=phase, header=header, netlist=netlist, root=ROOT,
                                              cells=cells, clk=clk, a_p=a_p, a_n=a_n, b_p=b_p, b_n=b_n,
                                              angle=angle, start=start,
                                              hold=chin_hold(subcircuits(netlist_text), phase)))
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=work, capture_output=True, text=True)
    (work / "loop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b", done.stdout + done.stderr):
        raise MeasError(f"ngspice failed in {work} (exit {done.returncode}); see loop.log")
    freq, (va, vb) = read_ac(work / "voltage.txt", 2)
    freq2, (ix, iy) = read_ac(work / "current.txt", 2)
    if freq.shape != freq2.shape or not np.allclose(freq, freq2):
        raise MeasError(f"{work}: the two runs have different frequencies")
    return freq, loop_gain(va, vb, ix, iy)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    worst = {}
    for mode in ("dm", "cm"):
        for phase in (1, 2):
            freq, t = run(folder, header, netlist, mode, phase)
            pm, ugf = phase_margin(freq, t)
            print(f"{mode} phase {phase}: pm {pm:.2f} deg at {ugf / 1e3:.4g} kHz", file=sys.stderr)
            if mode not in worst or pm < worst[mode][0]:
                worst[mode] = (pm, ugf)
    figures = {"pm_dm_deg": worst["dm"][0], "ugf_khz": worst["dm"][1] / 1e3,
               "pm_cm_deg": worst["cm"][0], "ugf_cm_khz": worst["cm"][1] / 1e3}
    for name, value in figures.items():
        if not np.isfinite(value):
            raise MeasError(f"figure {name} is not a finite number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as error:
        print(f"loop: error: {error}", file=sys.stderr)
        sys.exit(2)
