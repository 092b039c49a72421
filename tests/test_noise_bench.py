"""Tests of the noise bench's own code (benches/noise.py): raw reading, frames, entry transfers, folding."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from meas.io import MeasError

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("noise_bench", ROOT / "benches" / "noise.py")
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)

FREQ = 0.1 * 10 ** (np.arange(141) / 20)          # the bench's sweep: 20 points a decade to 1 MHz
GAIN = 100.0                                       # signal transfer, flat
K_FP = 2.6e4                                       # in-band |H_fp / H_signal|, V of input per A at FP


def raw(tmp_path, names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    lines += ["Values:"]
    for k, row in enumerate(rows):
        lines += [f" {k}\t{row[0]:.6e}"] + [f"\t{x:.6e}" for x in row[1:]]
    path = tmp_path / "noise_raw.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def vector_name(device):
    local = device.rsplit(".", 1)[-1]
    if local.startswith("xr"):
        return f"onoise_r.{device}.rbody"
    return f"onoise.m.{device}.msky130_fd_pr__nfet_01v8"


def circuit(extra=None, drop=()):
    """Noise vectors and entry transfers of a made-up circuit with a known answer: xmp1 has a white
    own noise of 1 pA/rtHz at FP, Gm2's xm1 10 nV/rtHz at the input, rsp 40 nV/rtHz; the rest is
    silent. The FP transfer rises above 100 kHz, as the real one does against the signal's."""
    h_fp = K_FP * GAIN * np.sqrt(1 + (FREQ / 1e5) ** 2)
    entries = {"fp": h_fp, "yp": h_fp, "gp": GAIN / (2 * np.pi * 5e-12 * FREQ)}
    devices = [noise.GM1 + d for d in noise.GM1_DEVICES] + [noise.RRL + d for d in noise.RRL_GM3]
    devices += ["xdut.xgm2.xm1", "rsp"] + list(extra or [])
    vectors = {"frequency": FREQ}
    for device in devices:
        if device in drop:
            continue
        name = vector_name(device) if device != "rsp" else "onoise_rsp"
        vectors[name] = np.full_like(FREQ, 1e-30)
    vectors[vector_name(noise.GM1 + "xmp1")] = 1e-12 * h_fp
    vectors[vector_name("xdut.xgm2.xm1")] = np.full_like(FREQ, 10e-9 * GAIN)
    vectors["onoise_rsp"] = np.full_like(FREQ, 40e-9 * GAIN)
    total = np.sqrt(sum(v ** 2 for k, v in vectors.items() if k != "frequency"))
    vectors["onoise_spectrum"] = total
    vectors["inoise_spectrum"] = total / GAIN
    return vectors, entries


def test_read_raw_gives_named_columns(tmp_path):
    path = raw(tmp_path, ["frequency", "inoise_spectrum", "onoise_r1"], [(1, 2e-9, 3e-7), (10, 4e-9, 5e-7)])
    v = noise.read_raw(path)
    assert v["frequency"] == pytest.approx([1, 10])
    assert v["onoise_r1"] / 1e-7 == pytest.approx([3, 5])


def test_read_raw_fails_on_garbled_or_short_files(tmp_path):
    path = raw(tmp_path, ["frequency", "inoise_spectrum"], [(1, 2e-9), (10, 4e-9)])
    path.write_text(path.read_text().rsplit("\n", 2)[0])           # the last value cut off
    with pytest.raises(MeasError, match="do not fill"):
        noise.read_raw(path)
    path.write_text("no raw file here\n")
    with pytest.raises(MeasError, match="not an ASCII raw file"):
        noise.read_raw(path)


@pytest.mark.parametrize("name,device", [
    ("onoise.m.xdut.xcore.xgm1.xmp1.msky130_fd_pr__pfet_01v8", "xdut.xcore.xgm1.xmp1"),
    ("onoise_r.xdut.xcore.xgm1.xrs1.rbody", "xdut.xcore.xgm1.xrs1"),
    ("onoise_r.xdut.xcore.xgm1.xrs1.rhead", "xdut.xcore.xgm1.xrs1"),
    ("onoise_rsp", "rsp"),
])
def test_device_of(name, device):
    assert noise.device_of(name) == device


@pytest.mark.parametrize("device,frame", [
    ("xdut.xcore.xgm1.xmp1", ("gm1", "fp")),          # input pair: folded
    ("xdut.xcore.xgm1.xms2", ("gm1", "fp")),          # fold sink: folded
    ("xdut.xcore.xgm1.xrs1", ("gm1", "fp")),          # its degeneration: folded
    ("xdut.xcore.xgm1.xmu1", ("gm1", "yp")),          # top source: folded, enters at YP
    ("xdut.xcore.xgm1.xmc1", ("gm1", None)),          # NMOS cascode: after CHout, unfolded
    ("xdut.xcore.xgm1.xmd2", ("gm1", None)),          # PMOS cascode: unfolded
    ("xdut.xcore.xgm1.xmsc", ("gm1", None)),          # common-mode sinks' diode: unfolded
    ("xdut.xcore.xgm1.xc1", ("gm1", None)),           # CHout switch: unfolded
    ("xdut.xcore.xinb.xpa1", ("gate", "gp")),         # pseudo-resistor: folded, a gate current
    ("xdut.xcore.xinb.xrp", ("gate", "gp")),          # reset switch
    ("xdut.xrrl.xmg1", ("rrl", "fp")),                # Gm3: folded at FP/FN
    ("xdut.xdsl.xbop", ("dsl", None)),
    ("xdut.xcore.xrhpp", ("dsl", None)),
    ("rsp", ("src", None)),
    ("rsn", ("src", None)),
    ("xdut.xcore.xrfbp", ("base", None)),
    ("xdut.xgm2.xm1", ("base", None)),
    ("xdut.xcore.xchin.xmn1", ("base", None)),
])
def test_frames(device, frame):
    assert noise.frame_of(device) == frame


def test_unknown_gm1_device_fails():
    with pytest.raises(MeasError, match="does not place"):
        noise.frame_of("xdut.xcore.xgm1.xnew7")


@pytest.mark.parametrize("gone", ["xdut.xrrl.xmg1", "xdut.xcore.xgm1.xms1", "xdut.xcore.xgm1.xmc2"])
def test_absent_listed_device_fails(gone):
    vectors, entries = circuit(drop=(gone,))
    with pytest.raises(MeasError, match=gone.replace(".", r"\.")):
        noise.measure(vectors, entries)


NETLIST = """.subckt core INP INN GP GN
XA GP GN x
.ends core
.subckt commuta VCMI FP FN
XB VCMI FP FN y
.ends commuta
.subckt gm1 GP GN
XMU1 YP PT VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8
XMU2 YN PT VDD VDD sky130_fd_pr__pfet_01v8 W=16 L=8
.ends gm1
.subckt dsl OUTP
XC XP XN z
.ends dsl
.subckt rrl OUTP
XD INT IR w
.ends rrl
"""


def test_aid_nodes_present_pass():
    noise.check_aid_nodes(NETLIST)


def test_aid_node_gone_fails():
    with pytest.raises(MeasError, match=r"rrl\.INT"):
        noise.check_aid_nodes(NETLIST.replace("XD INT IR w", "XD INTA IR w"))
    with pytest.raises(MeasError, match=r"dsl\.XN"):
        noise.check_aid_nodes(NETLIST.replace(".subckt dsl OUTP\nXC XP XN z", ".subckt dsl OUTP\nXC XP XM z"))


def test_entry_ratio_flat_and_not():
    h_s = np.full_like(FREQ, GAIN)
    assert noise.entry_ratio(FREQ, 3 * h_s, h_s, 0) == pytest.approx(3.0)
    assert noise.entry_ratio(FREQ, 7 * h_s / FREQ, h_s, 2) == pytest.approx(7.0)
    with pytest.raises(MeasError, match="not flat"):
        noise.entry_ratio(FREQ, h_s * FREQ, h_s, 0)


def test_measure_known_circuit():
    vectors, entries = circuit()
    figures, shares = noise.measure(vectors, entries)
    got = dict(figures)
    gm1 = 1e-12 * K_FP * np.sqrt(99.5)       # white in Gm1's frame folds to its own level
    base, src = 10e-9 * np.sqrt(99.5), 40e-9 * np.sqrt(99.5)
    assert got["vn_gm1"] == pytest.approx(1e6 * gm1, rel=1e-3)
    assert got["vn_base"] == pytest.approx(1e6 * base, rel=1e-3)
    assert got["vn_src"] == pytest.approx(1e6 * src, rel=1e-3)
    assert got["vn_uvrms"] == pytest.approx(1e6 * np.sqrt(gm1 ** 2 + base ** 2 + src ** 2), rel=1e-3)
    assert shares[0][0] == "rsp" and shares[1][0] == "xdut.xcore.xgm1.xmp1"


def test_measure_uses_each_entry_transfer_at_its_own_frequency():
    # dividing by the signal's transfer instead would read the rise of H_fp above 100 kHz as noise
    vectors, entries = circuit()
    naive = {k: np.full_like(FREQ, K_FP * GAIN) for k in entries}
    naive["gp"] = entries["gp"]
    got = dict(noise.measure(vectors, entries)[0])["vn_gm1"]
    wrong = dict(noise.measure(vectors, naive)[0])["vn_gm1"]
    assert wrong > 1.3 * got


def test_measure_fails_on_short_sweep_or_missing_totals():
    vectors, entries = circuit()
    short = {k: v[:121] for k, v in vectors.items()}           # ends at 100 kHz
    with pytest.raises(MeasError, match="below 500 kHz"):
        noise.measure(short, {k: v[:121] for k, v in entries.items()})
    del vectors["inoise_spectrum"]
    with pytest.raises(MeasError, match="lacks"):
        noise.measure(vectors, entries)


def test_measure_fails_when_parts_do_not_add_up():
    vectors, entries = circuit()
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(MeasError, match="do not add up"):
        noise.measure(vectors, entries)


def extracted(vectors):
    """The circuit's vectors as an extracted core names them: xmp1 in two fingers x7 and x8, every
    other core device under its own path; and the placement that names them back."""
    vectors = dict(vectors)
    own = vectors.pop(vector_name(noise.GM1 + "xmp1"))
    for finger in ("x7", "x8.x0"):                     # x8 as a device inside a kit subcircuit
        vectors[f"onoise.m.xdut.xcore.{finger}.msky130_fd_pr__pfet_01v8"] = own * np.sqrt(0.5)
    placement = {"x7": [("xgm1.xmp1", 1.0)], "x8": [("xgm1.xmp1", 1.0)]}
    for name in vectors:
        if not name.startswith("onoise") or not noise.device_of(name).startswith(noise.CORE):
            continue
        local = noise.device_of(name)[len(noise.CORE):]
        if local.split(".")[0] not in placement:
            placement[local] = [(local, 1.0)]
    return vectors, placement


def test_extracted_core_measures_as_the_schematic():
    vectors, entries = circuit()
    want = dict(noise.measure(vectors, entries)[0])
    fingers, placement = extracted(vectors)
    figures, shares = noise.measure(fingers, entries, placement)
    assert dict(figures) == pytest.approx(want, rel=1e-9)
    assert shares[1][0] == "xdut.xcore.xgm1.xmp1"


def test_extracted_device_in_the_wrong_frame_moves_the_figure():
    vectors, entries = circuit()
    fingers, placement = extracted(vectors)
    placement["x8"] = [("xchin.xmn1", 1.0)]           # half of the pair counted as a chopper switch
    got = dict(noise.measure(fingers, entries, placement)[0])
    gm1, base = 1e-12 * K_FP * np.sqrt(99.5), 10e-9 * np.sqrt(99.5)
    assert got["vn_gm1"] == pytest.approx(1e6 * gm1 * np.sqrt(0.5), rel=1e-3)
    assert got["vn_base"] == pytest.approx(1e6 * np.sqrt(base ** 2 + gm1 ** 2 / 2), rel=1e-3)


def test_extracted_device_unplaced_or_across_frames_fails():
    vectors, entries = circuit()
    fingers, placement = extracted(vectors)
    del placement["x8"]
    with pytest.raises(MeasError, match=r"xdut\.xcore\.x8\.x0: a core device that the placement does not name"):
        noise.measure(fingers, entries, placement)
    placement["x8"] = [("xgm1.xmp1", 0.5), ("xgm1.xmc1", 0.5)]
    with pytest.raises(MeasError, match="different frames"):
        noise.measure(fingers, entries, placement)


def test_measure_gives_spectra_still_and_folded():
    vectors, entries = circuit()
    spectra = {}
    figures, _ = noise.measure(vectors, entries, spectra=spectra)
    grid = spectra["frequency"]
    assert grid[0] == pytest.approx(0.5) and grid[-1] == pytest.approx(100)
    folded_uv = 1e6 * np.sqrt(np.trapezoid(spectra["folded"], grid))
    assert folded_uv == pytest.approx(dict(figures)["vn_uvrms"], rel=1e-3)
    still = np.interp(grid, vectors["frequency"], vectors["inoise_spectrum"] ** 2)
    assert np.allclose(spectra["still"], still)
