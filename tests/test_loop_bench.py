"""The loop bench's probed copies (benches/loop.py) of a core with Gm1 inside and of a flat one."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.io import MeasError  # noqa: E402

spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

CASES = ROOT / "tests" / "cases"
COMMUTA = (CASES / "loop_commuta.spice").read_text()
FLAT = (CASES / "loop_flat_core.spice").read_text()
SCHEMATIC = (CASES / "loop_schematic_core.spice").read_text()


def lines_of(text, name):
    return [" ".join(line.split()[:5]) for line in loop.subckt(text, name)[1]]


def test_flat_core_moves_every_sensing_finger():
    cells = loop.probed_cells(FLAT, COMMUTA, "cmfb1")
    ports, _ = loop.subckt(cells, "core_loop")
    assert ports[-2:] == ["O1PS", "O1NS"]
    assert lines_of(cells, "core_loop") == [
        "X0 xgm1_pcm O1PS xgm1_cf1 VSS", "X1 xgm1_cf1 O1PS xgm1_pcm VSS",
        "X2 xgm1_pcm O1NS xgm1_cf2 VSS", "X3 xgm1_cf2 O1NS xgm1_pcm VSS",
        "X4 O1P xgm1_vcn xgm1_xp VSS", "X5 xgm1_pcx xgm1_vref1 xgm1_cf1 VSS", "C0 O1P VSS 2f"]
    assert lines_of(cells, "commuta_loop") == ["XCORE A_P A_N VDD VSS", "XGM2 A_P A_N OUTP OUTN"]
    assert loop.subckt(cells, "commuta_loop")[1][0].split()[-3:] == ["B_P", "B_N", "core_loop"]


def test_schematic_core_moves_the_gates_inside_gm1():
    cells = loop.probed_cells(SCHEMATIC, COMMUTA, "cmfb1")
    assert lines_of(cells, "gm1_loop") == ["XMF1 PCM O1PS CF1 VSS", "XMF3 PCM O1NS CF2 VSS",
                                           "XMC1 O1P VCN XP VSS"]
    assert loop.subckt(cells, "core_loop")[1] == ["XGM1 O1P O1N VDD VSS O1PS O1NS gm1_loop"]


@pytest.mark.parametrize("text,found", [(FLAT.replace(" O1N xgm1_", " O1X xgm1_"), "O1P 2, O1N 0"),
                                        (FLAT.replace("X3 xgm1_cf2 O1N", "X3 xgm1_cf2 O1X"), "O1P 2, O1N 1"),
                                        (SCHEMATIC.replace("PCM O1N CF2", "PCM O1X CF2"), "O1P 1, O1N 0")])
def test_a_side_without_its_sensing_gates_fails(text, found):
    with pytest.raises(MeasError, match=found):
        loop.probed_cells(text, COMMUTA, "cmfb1")


def test_no_core_fails():
    with pytest.raises(MeasError, match="no subcircuit core"):
        loop.probed_cells(FLAT.replace("core", "kore"), COMMUTA, "cmfb1")
