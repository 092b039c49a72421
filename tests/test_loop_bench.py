"""The loop bench's probed copies (benches/loop.py): the differential loop broken at Gm2's outputs,
the one common-mode loop at the gates in gm2 that sense OUT."""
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
GM2 = (CASES / "loop_gm2.spice").read_text()


def lines_of(text, name):
    return [" ".join(line.split()[:5]) for line in loop.subckt(text, name)[1]]


def test_cm_moves_every_sensing_finger_and_nothing_else():
    cells = loop.probed_cells(GM2, COMMUTA, "cm")
    ports, _ = loop.subckt(cells, "gm2_loop")
    assert ports[-2:] == ["OUTPS", "OUTNS"]
    assert lines_of(cells, "gm2_loop") == [
        "XM1 OUTN O1P VSS VSS", "XM3 OUTN PL VDD VDD",
        "XMF1A PCX OUTPS CD1 VSS", "XMF1B PCX OUTPS CD1 VSS",
        "XMF3A PCX OUTNS CD3 VSS", "XMF3B PCX OUTNS CD3 VSS",
        "XRF1 CD1 CF1 VSS sky130_fd_pr__res_high_po", "CW OUTP VSS 2f"]
    assert lines_of(cells, "commuta_loop") == ["XCORE O1P O1N NCM VDD", "XGM2 O1P O1N OUTP OUTN"]
    assert loop.subckt(cells, "commuta_loop")[1][1].split()[-3:] == ["B_P", "B_N", "gm2_loop"]


def test_dm_breaks_at_gm2_outputs():
    cells = loop.probed_cells(GM2, COMMUTA, "dm")
    assert loop.subckt(cells, "commuta_loop")[1][1].split() == \
        ["XGM2", "O1P", "O1N", "A_P", "A_N", "NCM", "VDD", "VSS", "gm2"]
    with pytest.raises(MeasError, match="no subcircuit gm2_loop"):
        loop.subckt(cells, "gm2_loop")


@pytest.mark.parametrize("text,found", [(GM2.replace(" OUTN CD3", " OUTX CD3"), "OUTP 2, OUTN 0"),
                                        (GM2.replace("XMF3B PCX OUTN", "XMF3B PCX OUTX"), "OUTP 2, OUTN 1"),
                                        (GM2.replace("XMF1A PCX OUTP", "XMF1A PCX OUTX"), "OUTP 1, OUTN 2")])
def test_a_side_without_its_sensing_gates_fails(text, found):
    with pytest.raises(MeasError, match=found):
        loop.probed_cells(text, COMMUTA, "cm")


def test_no_gm2_or_unknown_loop_fails():
    with pytest.raises(MeasError, match="no subcircuit gm2"):
        loop.probed_cells(GM2.replace("gm2", "gm9"), COMMUTA, "cm")
    with pytest.raises(MeasError, match="no instance of gm2"):
        loop.probed_cells(GM2, COMMUTA.replace("gm2", "gm9"), "dm")
    with pytest.raises(MeasError, match="unknown loop"):
        loop.probed_cells(GM2, COMMUTA, "cmfb1")
