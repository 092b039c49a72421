"""Common-mode levels of one quiet or chain run folder, rerun with the folder's own start-up file so
that it draws the same mismatch sample: O1's and OUT's common mode, Gm2's current and the least
|Vds| - |Vdsat| of Gm1's and Gm2's devices, each the median over the last millisecond.

    python3 scripts/sample_levels.py RUN_FOLDER [RUN_FOLDER ...]   (folders under <out>/spec/<bench>)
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
from meas.netlist import logical_lines  # noqa: E402

SWITCH_GATES = {"p1", "p2", "p1b", "p2b", "pd", "pdb", "xgm1_pdb"}
WINDOW = 1e-3
NETS = {}                  # device path: its drain, gate and source, to name a flat device


def subckt_body(text, name):
    lines = logical_lines(text)
    for i, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            body = []
            for inner in lines[i + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return body
                body.append(inner)
    raise MeasError(f"no subcircuit {name} in the cells")


def mosfets(body, prefix, keep=lambda nets: True):
    """(path, model) of every MOSFET in body meant to be saturated: not a switch or a shorted dummy."""
    found = []
    for line in body:
        tokens = line.split()
        if tokens[0][0].upper() != "X" or len(tokens) < 6 or "fet" not in tokens[5].lower():
            continue
        drain, gate, source = (t.lower() for t in tokens[1:4])
        if gate in SWITCH_GATES or drain == source or not keep((drain, gate, source)):
            continue
        found.append((f"{prefix}{tokens[0].lower()}", tokens[5].lower()))
        NETS[found[-1][0]] = f"{drain} {gate} {source}"
    return found


def gm_devices(cells):
    """Gm1's devices (in the core's gm1 when it is a schematic, by their nets when it is flat) and Gm2's."""
    core = subckt_body(cells, "core")
    if any(line.split()[-1].lower() == "gm1" for line in core if line[0].upper() == "X"):
        gm1 = mosfets(subckt_body(cells, "gm1"), "xdut.xcore.xgm1.")
    else:
        own = {"fp", "fn", "o1p", "o1n", "ncm"}
        gm1 = mosfets(core, "xdut.xcore.", lambda nets: any(n.startswith("xgm1_") for n in nets)
                      or nets[0] in own or nets[2] in own)
    gm2 = mosfets(subckt_body(cells, "gm2"), "xdut.xgm2.")
    if not gm1 or not gm2:
        raise MeasError(f"no devices found for {'gm1' if not gm1 else 'gm2'}")
    return gm1, gm2


def param(path, model, name):
    return f"@m.{path}.m{model}[{name}]"


def deck(run_sp, devices, stop):
    """run.sp with its .control replaced: a transient that keeps only the last millisecond."""
    text = run_sp.read_text()
    start, end = text.find(".control"), text.find(".endc")
    if start < 0 or end < start:
        raise MeasError(f"{run_sp}: no .control section")
    saves = ["v(xdut.o1p)", "v(xdut.o1n)", "v(outp)", "v(outn)",
             param("xdut.xgm2.xm1", "sky130_fd_pr__nfet_01v8", "id"),
             param("xdut.xgm2.xm2", "sky130_fd_pr__nfet_01v8", "id")]
    for path, model in devices:
        saves += [param(path, model, "vds"), param(path, model, "vdsat")]
    control = "\n".join([".save " + " ".join(saves), ".control", "set wr_singlescale", "set wr_vecnames",
                         "option numdgt=8", f"tran 0.5u {stop:g} {stop - WINDOW:g} 0.5u",
                         "wrdata levels.txt " + " ".join(saves), ".endc"])
    return text[:start] + control + text[end + len(".endc"):]


def read_columns(path):
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasError(f"{path}: no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasError(f"{path}: garbled data: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasError(f"{path}: {len(names)} names but rows of another length")
    return {name.lower(): data[:, k] for k, name in enumerate(names)}


def summary(columns, devices):
    """O1's and OUT's common mode (V), Gm2's current (A, the mean of its two sides) and the least margin
    (V) with its device, each the median over the window."""
    def med(name):
        if name.lower() not in columns:
            raise MeasError(f"no column {name}")
        return float(np.median(columns[name.lower()]))
    o1 = (med("v(xdut.o1p)") + med("v(xdut.o1n)")) / 2
    out = (med("v(outp)") + med("v(outn)")) / 2
    i2 = (med(param("xdut.xgm2.xm1", "sky130_fd_pr__nfet_01v8", "id"))
          + med(param("xdut.xgm2.xm2", "sky130_fd_pr__nfet_01v8", "id"))) / 2
    least = None
    for path, model in devices:
        margin = float(np.median(np.abs(columns[param(path, model, "vds").lower()])
                                 - np.abs(columns[param(path, model, "vdsat").lower()])))
        if least is None or margin < least[0]:
            least = (margin, path)
    return o1, out, i2, least


def main(argv):
    if len(argv) < 2:
        raise MeasError("give one or more run folders")
    for folder in map(Path, argv[1:]):
        run_sp = folder / "run.sp"
        stop = re.search(r"(?m)^tran\s+\S+\s+(\S+)", run_sp.read_text() if run_sp.is_file() else "")
        if not stop:
            raise MeasError(f"{run_sp}: no tran line")
        stop = float(stop.group(1).lower().replace("m", "e-3").replace("u", "e-6"))
        gm1, gm2 = gm_devices((folder / "cells.spice").read_text())
        (folder / "levels.sp").write_text(deck(run_sp, gm1 + gm2, stop))
        env = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve().parents[2] / "spice"))
        done = subprocess.run(["ngspice", "-b", "levels.sp"], cwd=folder, env=env, capture_output=True, text=True)
        (folder / "levels.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MeasError(f"ngspice failed in {folder} (exit {done.returncode}); see levels.log")
        columns = read_columns(folder / "levels.txt")
        o1, out, i2, _ = summary(columns, [])
        m1, d1 = summary(columns, gm1)[3]
        m2, d2 = summary(columns, gm2)[3]
        print(f"{folder.name}: o1_cm_v = {o1:.4f}  out_cm_v = {out:.4f}  gm2_ua = {1e6 * i2:.3f}  "
              f"gm1_least_mv = {1e3 * m1:.1f} ({d1}: {NETS[d1]})  gm2_least_mv = {1e3 * m2:.1f} ({d2}: {NETS[d2]})")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (MeasError, OSError) as error:
        print(f"sample_levels: error: {error}", file=sys.stderr)
        sys.exit(2)
