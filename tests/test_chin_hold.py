"""meas.netlist.chin_hold: the bench aid that holds CHin's boosted lines in a still-chopper bench."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.io import MeasError  # noqa: E402
from meas.netlist import chin_hold, subcircuits  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FLAT = (CASES / "chin_hold_extracted.spice").read_text()
SCHEMATIC = (CASES / "chin_hold_schematic.spice").read_text()


def held(text, phase):
    """{held node: input net} and the voltage source's value, from the aid's lines."""
    lines = chin_hold(subcircuits(text), phase).splitlines()
    sources = {w[1]: w[3] for w in (line.split() for line in lines) if w[0].startswith("EHOLD")}
    nodes = {w[1]: sources[w[2]] for w in (line.split() for line in lines) if w[0].startswith("VHOLD")}
    values = {w[3] for w in (line.split() for line in lines) if w[0].startswith("VHOLD")}
    return nodes, values


def test_phase_one_holds_g1_on_inn_and_g2d_on_inp_in_either_naming():
    for text, sep in ((FLAT, "_"), (SCHEMATIC, ".")):
        nodes, values = held(text, 1)
        assert nodes == {f"xdut.xcore.xchin{sep}g1": "inn", f"xdut.xcore.xchin{sep}g2d": "inp"}
        assert values == {"{0.85*vdd}"}


def test_phase_two_holds_the_other_pair():
    nodes, _ = held(FLAT, 2)
    assert nodes == {"xdut.xcore.xchin_g2": "inn", "xdut.xcore.xchin_g1d": "inp"}


def test_unknown_phase_or_missing_line_fails():
    with pytest.raises(MeasError):
        chin_hold(subcircuits(FLAT), 3)
    with pytest.raises(MeasError):
        chin_hold(subcircuits(FLAT.replace("xchin_g2d", "xchin_gx")), 1)
    with pytest.raises(MeasError):
        chin_hold(subcircuits(SCHEMATIC.replace("XCHIN", "XOTHER")), 1)


def test_held_line_sits_boost_above_its_input(tmp_path):
    """ngspice: with inn at 0.3 V, inp at 0.5 V and vdd 1.8 V, phase 1's lines are 1.83 and 2.03 V."""
    cells = subcircuits(FLAT)
    hold = chin_hold(cells, 1, core="x1.")
    deck = "\n".join([
        "* chin_hold in ngspice", ".param vdd=1.8",
        "VN inn 0 0.3", "VP inp 0 0.5",
        ".subckt core INP INN VSS", "RG1 xchin_g1 VSS 1meg", "RG2D xchin_g2d VSS 1meg", ".ends core",
        "x1 inp inn 0 core", hold,
        ".control", "op", "print v(x1.xchin_g1) v(x1.xchin_g2d)", ".endc", ".end", ""])
    (tmp_path / "hold.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = {}
    for line in done.stdout.splitlines():
        if line.startswith("v(x1."):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    assert values["v(x1.xchin_g1)"] == pytest.approx(0.3 + 0.85 * 1.8, abs=1e-6)
    assert values["v(x1.xchin_g2d)"] == pytest.approx(0.5 + 0.85 * 1.8, abs=1e-6)
