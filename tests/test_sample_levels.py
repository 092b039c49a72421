"""scripts/sample_levels.py: which devices it judges, and the levels and least margin it reports."""
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from meas.io import MeasError  # noqa: E402

spec = importlib.util.spec_from_file_location("sample_levels", ROOT / "scripts" / "sample_levels.py")
levels = importlib.util.module_from_spec(spec)
spec.loader.exec_module(levels)

CASES = ROOT / "tests" / "cases"
NMOS, PMOS = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def test_flat_core_gives_gm1_by_its_nets_without_switches_or_dummies():
    gm1, gm2 = levels.gm_devices((CASES / "levels_flat.spice").read_text())
    assert gm1 == [("xdut.xcore.x0", PMOS), ("xdut.xcore.x3", NMOS)]
    assert gm2 == [("xdut.xgm2.xm1", NMOS)]


def test_schematic_core_gives_gm1_by_name():
    gm1, gm2 = levels.gm_devices((CASES / "levels_schematic.spice").read_text())
    assert gm1 == [("xdut.xcore.xgm1.xmp1", PMOS)]
    assert gm2 == [("xdut.xgm2.xm2", NMOS)]


def test_no_gm2_fails():
    with pytest.raises(MeasError, match="no subcircuit gm2"):
        levels.gm_devices((CASES / "levels_flat.spice").read_text().replace("gm2", "gm9"))


def columns(margins):
    """Two chopper phases of levels: O1 at 0.70/0.72 V, OUT at 0.80/0.82 V, Gm2 at 3 and 1 uA."""
    n = 11
    c = {"v(xdut.o1p)": np.full(n, 0.70), "v(xdut.o1n)": np.full(n, 0.72),
         "v(outp)": np.full(n, 0.80), "v(outn)": np.full(n, 0.82),
         levels.param("xdut.xgm2.xm1", NMOS, "id").lower(): np.full(n, 3e-6),
         levels.param("xdut.xgm2.xm2", NMOS, "id").lower(): np.full(n, 1e-6)}
    for path, margin in margins:
        vds = np.full(n, -0.5)                          # a PMOS: negative Vds and Vdsat
        vds[0] = -5.0                                    # one edge spike that the median ignores
        c[levels.param(path, PMOS, "vds").lower()] = vds
        c[levels.param(path, PMOS, "vdsat").lower()] = np.full(n, -(0.5 - margin))
    return c


@pytest.mark.parametrize("order", [1, -1])
def test_summary_known_answer_and_least_in_either_order(order):
    margins = [("xa", 0.12), ("xb", 0.03)][::order]
    o1, out, i2, least = levels.summary(columns(margins), [(p, PMOS) for p, _ in margins])
    assert o1 == pytest.approx(0.71) and out == pytest.approx(0.81) and i2 == pytest.approx(2e-6)
    assert least[1] == "xb" and least[0] == pytest.approx(0.03)


def test_missing_column_or_file_or_garbled_data_fails(tmp_path):
    c = columns([])
    del c["v(outn)"]
    with pytest.raises(MeasError, match="no column"):
        levels.summary(c, [])
    with pytest.raises(MeasError, match="no such file"):
        levels.read_columns(tmp_path / "levels.txt")
    (tmp_path / "levels.txt").write_text("time v(outp)\n0 0.8\n1e-6 zz\n")
    with pytest.raises(MeasError, match="garbled"):
        levels.read_columns(tmp_path / "levels.txt")
