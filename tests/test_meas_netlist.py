"""meas.netlist on a hand-made extraction of a small core with a known placement, and on garbled ones."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas.io import MeasError  # noqa: E402
from meas.netlist import flat_net, flatten, place, subcircuits  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "match_schematic.spice").read_text()
EXTRACTED = (CASES / "match_extracted.spice").read_text()

# fingers go whole to their device; the merged nfet and every chain piece are shared by size
KNOWN = {
    **{f"x{k}": [("xa.xp1", 1.0)] for k in range(4)},
    "x4": [("xa.xn1", 0.25), ("xa.xn2", 0.75)],
    **{f"x{k}": [("xa.xr1", 0.25), ("xa.xr2", 0.75)] for k in (5, 6, 7)},
    **{f"x{k}": [("xc1", 1.0)] for k in (8, 9, 10)},
    "x11": [("dummy.x11", 1.0)],
    "x12": [("xrf", 1.0)],
}


def placement(extracted=EXTRACTED, schematic=SCHEMATIC):
    cells = subcircuits(extracted)
    return place(flatten(cells, "core"), flatten(subcircuits(schematic), "core"), cells["core"][0])


def test_known_placement():
    got = placement()
    assert set(got) == set(KNOWN)
    for device, targets in KNOWN.items():
        assert [path for path, _ in got[device]] == [path for path, _ in targets]
        assert [share for _, share in got[device]] == pytest.approx([share for _, share in targets])


def test_shares_follow_size_in_either_order():
    swapped = SCHEMATIC.replace("W=1 L=1\nXN2", "W=3 L=1\nXN2").replace("W=3 L=1\nXR1", "W=1 L=1\nXR1")
    assert dict(placement(schematic=swapped)["x4"]) == pytest.approx({"xa.xn1": 0.75, "xa.xn2": 0.25})
    reordered = SCHEMATIC.replace("XR1 TAIL R1 VSS sky130_fd_pr__res_high_po w=1.41 l=100\n"
                                  "XR2 R1 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=300",
                                  "XR2 R1 VDD VSS sky130_fd_pr__res_high_po w=1.41 l=300\n"
                                  "XR1 TAIL R1 VSS sky130_fd_pr__res_high_po w=1.41 l=100")
    assert dict(placement(schematic=reordered)["x6"]) == pytest.approx({"xa.xr1": 0.25, "xa.xr2": 0.75})


def test_schematic_places_on_itself():
    got = placement(extracted=SCHEMATIC)
    assert got["xa.xp1"] == [("xa.xp1", 1.0)] and got["xc1"] == [("xc1", 1.0)]
    assert dict(got["xa.xr1"]) == pytest.approx({"xa.xr1": 0.25, "xa.xr2": 0.75})


@pytest.mark.parametrize("old,new,message", [
    ("X1 mid INP xa_tail VDD", "X1 mid INN xa_tail VDD", r"no schematic device.*x1 "),         # gate moved
    ("X4 mid INN VSS VSS", "X4 mid INN VSS VDD", r"no schematic device.*x4 "),                 # body moved
    ("X6 net_2 net_1 VSS", "X6 net_2 net_1 VDD", r"no schematic device"),                     # chain body
    ("X8 mid OUT sky130_fd_pr__cap_mim_m3_1", "X8 mid INP sky130_fd_pr__cap_mim_m3_1", "x8"),
    ("X12 mid OUT VSS sky130_fd_pr__res_high_po_0p35 l=2k\n", "", r"no extracted device matches: xrf"),
    ("X4 mid INN VSS VSS sky130_fd_pr__nfet_01v8", "X4 mid INN VSS VSS sky130_fd_pr__nfet_01v9", r"no schematic device.*01v9"),
    ("X4 mid INN VSS VSS sky130_fd_pr__nfet_01v8", "X4 mid INN sky130_fd_pr__diode_pw2nd_05v5", r"neither"),
    ("X4 mid INN VSS VSS sky130_fd_pr__nfet_01v8", "X4 mid INN VSS sky130_fd_pr__nfet_01v8", r"3 terminals"),
    ("X5 xa_tail", "R5 xa_tail", r"not a kit device"),
    ("l=133.33", "l=1x3", r"not a number"),
    (".subckt core", ".subckt kore", r"no subcircuit core"),
])
def test_garbled_extraction_fails(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(MeasError, match=message):
        placement(extracted=EXTRACTED.replace(old, new, 1))


def test_flat_net_in_either_form():
    assert flat_net(subcircuits(EXTRACTED), "core", "xa", "tail") == "xa_tail"
    assert flat_net(subcircuits(SCHEMATIC), "core", "xa", "tail") == "xa.tail"
    with pytest.raises(MeasError, match="xa_tial"):
        flat_net(subcircuits(EXTRACTED), "core", "xa", "tial")
    with pytest.raises(MeasError, match="no net tial"):
        flat_net(subcircuits(SCHEMATIC), "core", "xa", "tial")


def test_a_cell_defined_twice_must_be_the_same():
    amp = SCHEMATIC[SCHEMATIC.index(".subckt amp"):SCHEMATIC.index(".ends amp")] + ".ends amp\n"
    assert subcircuits(SCHEMATIC + amp.replace(" W=3 L=1", "  w=3   l=1")) == subcircuits(SCHEMATIC)
    with pytest.raises(MeasError, match="amp is defined twice, differently"):
        subcircuits(SCHEMATIC + amp.replace(" W=3 L=1", " W=2 L=1"))
