"""The model's parameters from short block simulations at the bench's corner.

Every simulation includes $SIGNOFF_HEADER (models, corner, temperature, vdd) and $SIGNOFF_NETLIST
(the cells that signoff supplies, the core as drawn and extracted) and is .op, .dc, .ac or a .tran of
1 ms at most. Each parameter keeps the name of the simulation it came from.

  unitcap   one cap_mim_m3_1 unit of the array's size, .ac at 1 kHz
  core      the capacitors of the core read from the netlist: unit counts and wiring capacitance
  static    the whole circuit with every chopper held in phase 1 (as the noise bench, with its
            noiseless operating-point aids): .op (fold and output levels), .ac at 200 Hz (gain), a
            current into FP/FN at 1 kHz (rx = OUT per ampere, gm1 = ampere per volt at the gates)
  gm2       Gm2 alone on the bias block, .dc of its input about the static level (OUT's rails)
  dsl       the DSL alone on the bias block, OUT driven: .tran of FAST at -20 mV (k_fast, tau_f),
            -0.2 V (s_fast), -0.8 V and -1.4 V (booster slope and dead zone, x_max), slow at
            -20 mV and -0.5 V
  loop      the loop bench's .ac of the differential loop (benches/loop.py), |T| at 200 Hz
  rrl       the RRL alone on the bias block, choppers held in phase 1, FP/FN at the static fold
            level: .dc of the demodulated input (Vos_rrl, A_i, INT's range, gm3, Gm3's range), .ac at
            the balance (k_rrl), .tran at +0.3 V (s_rrl)
"""
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.io import MeasError
from meas.netlist import flatten, logical_lines, subcircuits

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# kit Avt (V um), read from the delvto of drawn samples of the sky130 mismatch models
AVT = {"nfet_01v8": 3.36e-3, "pfet_01v8": 5.86e-3}


@dataclass
class Param:
    name: str
    value: float
    unit: str
    source: str


def run_deck(folder, name, text, timeout=900):
    """Runs one ngspice deck in folder/name; returns {figure: value} of its `name = number` lines."""
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasError(f"{name}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (work / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|simulation\(s\) aborted|"
                                         r"Timestep too small|doAnalyses: .*failed", log):
        raise MeasError(f"{name}: ngspice failed (exit {done.returncode}); see {work}/{name}.log")
    return read_figures(log, f"{work}/{name}.log")


def read_figures(text, where="log"):
    """{name: value} of the `name = number` lines; a garbled number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasError(f"{where}: figure {match.group(1)} is not a number ({match.group(2)})") from None
        figures[match.group(1).lower()] = value
    return figures


def need(figures, names, where):
    """The named figures, each present and finite."""
    out = {}
    for name in names:
        if name not in figures:
            raise MeasError(f"{where}: figure {name} missing from the simulation's output")
        if not np.isfinite(figures[name]):
            raise MeasError(f"{where}: figure {name} is not finite")
        out[name] = figures[name]
    return out


HEAD = """* {title}
.include "{header}"
.include "{netlist}"
"""

UNITCAP = HEAD + """VC top 0 DC 0 AC 1
XC top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}
.control
set num_threads=1
ac lin 1 1k 1k
let cu = abs(i(VC))/(2*pi*1k)
echo "cu = $&cu"
.endc
.end
"""

STATIC = HEAD + """.include "{root}/cells/commuta.spice"
VDD vdd 0 {{vdd}}
IBIAS vdd ibias 1u
VCLK clk_s 0 {{vdd}}
RCLK clk_s clk 100
VPD pd 0 0
VRST rst 0 0
VFAST fast 0 0
VCM cm 0 {{vdd/2}}
VSIG sa cm DC 0 AC 0
RSP sa inp 100k
RSN cm inn 100k
xdut vdd 0 inp inn outp outn ibias clk pd rst fast commuta
CLP outp 0 5p
CLN outn 0 5p
* operating-point aids of the noise bench: gates held at VCMI at DC, the integrators' DC paths
LGPB xdut.xcore.gp xdut.vcmi 1e13
LGNB xdut.xcore.gn xdut.vcmi 1e13
RDSL xdut.xdsl.xp xdut.xdsl.xn 1T
RRRL xdut.xrrl.int xdut.xrrl.ir 1
IFP xdut.fn xdut.fp DC 0 AC 0
.nodeset v(outp)={{vdd/2}} v(outn)={{vdd/2}}
.control
set num_threads=1
op
let v_fold = (v(xdut.fp) + v(xdut.fn))/2
let v_ocm = (v(outp) + v(outn))/2
echo "v_fold = $&v_fold"
echo "v_ocm = $&v_ocm"
let v_o1cm = (v(xdut.o1p) + v(xdut.o1n))/2
echo "v_o1cm = $&v_o1cm"
alter VSIG acmag = 1
ac lin 1 200 200
let g_ac = abs(v(outp) - v(outn))
echo "g_ac = $&g_ac"
alter VSIG acmag = 0
alter IFP acmag = 1
ac lin 1 1k 1k
let rx = abs(v(outp) - v(outn))
* +1 A into FP and -1 A out of FN: each device of the pair gives gm1 vg/2 back
let gm1 = 2/abs(v(xdut.xcore.gp) - v(xdut.xcore.gn))
echo "rx = $&rx"
echo "gm1 = $&gm1"
.endc
.end
"""

GM2 = HEAD + """VDD vdd 0 {{vdd}}
IBIAS vdd ibias 1u
XBIAS ibias pd nbias pbias vcmi vcmo vdd 0 bias
VPD pd 0 0
VD vd 0 DC 0
* Gm1 closes Gm2's common-mode loop in the chip: here O1's common mode follows OUT's from the static
* level, and NCM sees a load like Gm1's diode
ECM cm 0 VOL = '{v_o1cm} + (v(outp) + v(outn))/2 - {{vdd}}/2'
EIP o1p cm vd 0 0.5
EIN o1n cm vd 0 -0.5
RNCM ncm 0 400k
XG o1p o1n outp outn ncm nbias pd vdd 0 gm2
CLP outp 0 5p
CLN outn 0 5p
.control
set num_threads=1
dc VD -0.1 0.1 1m
let vo = v(outp) - v(outn)
let out_hi = vecmax(vo)
let out_lo = vecmin(vo)
echo "out_hi = $&out_hi"
echo "out_lo = $&out_lo"
.endc
.end
"""

DSL = HEAD + """VDD vdd 0 {{vdd}}
IBIAS vdd ibias 1u
XBIAS ibias pd nbias pbias vcmi vcmo vdd 0 bias
VPD pd 0 0
VRST rst 0 PWL(0 {{vdd}} 20u {{vdd}} 20.005u 0)
VFAST fast 0 {{vdd}}
VCM cm 0 {v_ocm}
VD vd 0 DC -20m
EOP outp cm vd 0 0.5
EON outn cm vd 0 -0.5
XD outp outn vdp vdn fast rst nbias pd vdd 0 dsl
.control
set num_threads=1
option reltol=1e-5 abstol=1e-14
* FAST, small signal: x = k vd (t - t_rst - tau_f) once the filter has settled
tran 0.5u 0.6m 0 0.5u
let x = v(vdp) - v(vdn)
linearize x
meas tran fx0 find x at=21u
meas tran fx1 find x at=0.3m
meas tran fx2 find x at=0.55m
let k_fast_s = (fx2 - fx1)/0.25m
let k_fast = k_fast_s/0.02
let tau_f = -(fx1 - fx0)/k_fast_s + 0.3m - 21u
echo "k_fast = $&k_fast"
echo "tau_f = $&tau_f"
* FAST, the pair's largest rate inside the booster's dead zone, then the booster beyond it
alter VD dc = -0.2
tran 0.5u 0.25m 0 0.5u
let x = v(vdp) - v(vdn)
linearize x
meas tran ax1 find x at=0.1m
meas tran ax2 find x at=0.2m
let rate_02 = (ax2 - ax1)/0.1m
echo "rate_02 = $&rate_02"
alter VD dc = -0.8
tran 0.5u 0.25m 0 0.5u
let x = v(vdp) - v(vdn)
linearize x
meas tran bx1 find x at=0.1m
meas tran bx2 find x at=0.2m
let rate_08 = (bx2 - bx1)/0.1m
echo "rate_08 = $&rate_08"
alter VD dc = -1.4
tran 0.5u 1m 0 0.5u
let x = v(vdp) - v(vdn)
linearize x
meas tran cx1 find x at=0.1m
meas tran cx2 find x at=0.2m
meas tran x_end find x at=0.99m
meas tran x_before find x at=0.89m
let rate_14 = (cx2 - cx1)/0.1m
echo "rate_14 = $&rate_14"
echo "x_max = $&x_end"
echo "x_before = $&x_before"
* slow: FAST low
alter VFAST dc = 0
alter VD dc = -20m
tran 1u 1m 0 1u
let x = v(vdp) - v(vdn)
linearize x
meas tran sx1 find x at=0.2m
meas tran sx2 find x at=1m
let k_slow = (sx2 - sx1)/0.8m/0.02
echo "k_slow = $&k_slow"
alter VD dc = -0.5
tran 1u 1m 0 1u
let x = v(vdp) - v(vdn)
linearize x
meas tran tx1 find x at=0.2m
meas tran tx2 find x at=1m
let s_slow = (tx2 - tx1)/0.8m
echo "s_slow = $&s_slow"
.endc
.end
"""

RRL = HEAD + """VDD vdd 0 {{vdd}}
IBIAS vdd ibias 1u
XBIAS ibias pd nbias pbias vcmi vcmo vdd 0 bias
VPD pd 0 0
VRST rst 0 PWL(0 {{vdd}} 20u {{vdd}} 20.005u 0)
VFAST fast 0 0
VCM cm 0 {v_ocm}
VD vd 0 DC 0 AC 0
* OUT held at its common mode; the demodulated input goes in behind the sense capacitors, which block
* DC, at CHsns's own inputs XP/XN about the cell's own common mode CMS; choppers held in phase 1
ROP cm outp 10k
RON cm outn 10k
EXP xr.xp xr.cms vd 0 0.5
EXN xr.xn xr.cms vd 0 -0.5
VP1 p1 0 {{vdd}}
VP1B p1b 0 0
VP2 p2 0 0
VP2B p2b 0 {{vdd}}
VFP fp 0 {v_fold}
VFN fn 0 {v_fold}
XR outp outn fp fn p1 p1b p2 p2b fast rst nbias pd vdd 0 rrl
.control
set num_threads=1
alter VRST dc = 0
dc VD -3m 3m 10u
let vi = v(xr.int) - v(xr.ir)
let i3 = (i(VFP) - i(VFN))/2
let din = deriv(v(xr.int))
let dgm3 = deriv(i3)/deriv(v(xr.int))
meas dc vos_rrl when vi=0
meas dc a_int find din when vi=0
meas dc gm3 find dgm3 when vi=0
let int_lo = vecmin(vi)
let int_hi = vecmax(vi)
let i3_lo = vecmin(i3)
let i3_hi = vecmax(i3)
echo "vos_rrl = $&vos_rrl"
echo "a_int = $&a_int"
echo "gm3 = $&gm3"
echo "int_lo = $&int_lo"
echo "int_hi = $&int_hi"
echo "i3_lo = $&i3_lo"
echo "i3_hi = $&i3_hi"
let vd_big = vos_rrl + 0.3
set vd_big = "$&vd_big"
alter VD dc = $&vos_rrl
alter VD acmag = 1
ac lin 1 100 100
let k_rrl = abs(v(xr.int))*2*pi*100
echo "k_rrl = $&k_rrl"
alter VD acmag = 0
alter VD dc = $vd_big
tran 0.5u 0.2m 0 0.5u
meas tran ix1 find v(xr.int) at=0.05m
meas tran ix2 find v(xr.int) at=0.15m
let s_rrl = abs(ix2 - ix1)/0.1m
echo "s_rrl = $&s_rrl"
.endc
.end
"""


def core_caps(netlist_text, unit_caps):
    """{Cin, Cfb, Chp}: differential capacitance of each array (F), averaged over both sides, from
    the core in the netlist: kit capacitors (unit_caps maps (w, l) to farads) and C elements."""
    cells = subcircuits(netlist_text)
    if "core" not in cells:
        raise MeasError("the netlist has no subcircuit core")
    between = {}

    def add(a, b, c):
        key = frozenset((a.lower(), b.lower()))
        between[key] = between.get(key, 0.0) + c

    for device in flatten(cells, "core"):
        if device.kind != "cap":
            continue
        key = size_of(cells, "core", device.path)
        if key not in unit_caps:
            raise MeasError(f"{device.path}: a capacitor of {key[0]} x {key[1]} um that was not simulated")
        add(device.nets[0], device.nets[1], unit_caps[key])
    for line in logical_lines("\n".join(cells["core"][1])):
        words = line.split()
        if words[0][0].lower() == "c" and len(words) >= 4:
            try:
                value = float(parameter(words[3]))
            except ValueError:
                raise MeasError(f"core: capacitor {words[0]} has no readable value ({words[3]})") from None
            add(words[1], words[2], value)

    def differential(top_p, top_n):
        plus = between.get(frozenset((top_p, "gp")), 0.0) - between.get(frozenset((top_n, "gp")), 0.0)
        minus = between.get(frozenset((top_n, "gn")), 0.0) - between.get(frozenset((top_p, "gn")), 0.0)
        return 0.5 * (plus + minus)

    caps = {"cin": differential("tinp", "tinn"), "cfb": differential("tfbp", "tfbn"),
            "chp": differential("thpp", "thpn")}
    for name, value in caps.items():
        if value <= 0:
            raise MeasError(f"core: no {name} between its plates and GP/GN in the netlist")
    return caps


def parameter(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    text = text.lower()
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def instance_line(cells, top, path):
    """The words of the line of a flattened device (path x1.x2.xc) below subcircuit top."""
    cell = top
    parts = path.split(".")
    for k, part in enumerate(parts):
        for line in cells[cell][1]:
            words = line.split()
            if words[0].lower() == part:
                if k == len(parts) - 1:
                    return words
                cell = [w for w in words[1:] if "=" not in w][-1].lower()
                break
        else:
            raise MeasError(f"{top}: no instance {path}")
    raise MeasError(f"{top}: no instance {path}")


def size_of(cells, top, path):
    """(W, L) in um of a device, from its instance line."""
    found = {}
    for word in instance_line(cells, top, path):
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    try:
        return round(parameter(found["w"]) * float(found.get("m", 1)), 4), round(parameter(found["l"]), 4)
    except (KeyError, ValueError):
        raise MeasError(f"{top}: {path} has no readable W and L") from None


def cap_sizes(netlist_text):
    sizes = set()
    cells = subcircuits(netlist_text)
    for device in flatten(cells, "core"):
        if device.kind == "cap":
            sizes.add(size_of(cells, "core", device.path))
    if not sizes:
        raise MeasError("core: no kit capacitors in the netlist")
    return sorted(sizes)


def device_areas(cell_text, cell, names):
    """[(W, L)] of the named devices of a cell (schematic), W the total width."""
    cells = subcircuits(cell_text)
    out = [size_of(cells, cell, device.path) for device in flatten(cells, cell)
           if device.path.split(".")[-1] in names]
    if len(out) != len(names):
        raise MeasError(f"{cell}: found {len(out)} of the devices {', '.join(sorted(names))}")
    return out


def mismatch_sigmas():
    """sigma of Gm1's input offset (its pair), of the RRL integrator's (its input pair and its
    mirror, the mirror's gm equal to the pair's) and of the DSL's slow integrator (its pair) from the
    kit's Avt and the drawn areas."""
    from .ripple import pair_sigma
    gm1 = (ROOT / "cells" / "gm1.spice").read_text()
    rrl = (ROOT / "cells" / "rrl.spice").read_text() + (ROOT / "cells" / "chop_tg.spice").read_text()
    pair = device_areas(gm1, "gm1", {"xmp1"})
    sigma_gm1 = pair_sigma(AVT["pfet_01v8"], pair)
    rrl_in = device_areas(rrl, "rrl", {f"xmi1{c}" for c in "bcdef"})
    rrl_mirror = device_areas(rrl, "rrl", {f"xmi3{c}" for c in "bcdefghijk"})
    sigma_rrl = float(np.hypot(pair_sigma(AVT["nfet_01v8"], rrl_in), pair_sigma(AVT["pfet_01v8"], rrl_mirror)))
    dsl = (ROOT / "cells" / "dsl.spice").read_text()
    sigma_dsl = pair_sigma(AVT["nfet_01v8"], device_areas(dsl, "dsl", {"xma"}))
    return sigma_gm1, sigma_rrl, sigma_dsl


def loop_gain_200(folder, header, netlist):
    """|T| of the differential loop at 200 Hz: the loop bench's .ac (its sweep starts at 300 Hz,
    below which the static circuit is not the chopped one), carried down as an integrator."""
    import importlib.util
    from .gain import loop_gain_at
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    loop = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loop)
    freq, t = loop.run(Path(folder) / "loop", header, netlist, "dm", 1)
    return loop_gain_at(freq, np.abs(t), 200.0), float(np.degrees(np.angle(t[0])))


def block_params(folder, header, netlist):
    """[Param] from the block simulations; fails when one fails or a figure is missing."""
    netlist_text = Path(netlist).read_text()
    common = {"header": header, "netlist": netlist, "root": ROOT}
    params = []

    def keep(name, value, unit, source):
        if not np.isfinite(value):
            raise MeasError(f"parameter {name} from {source} is not finite")
        params.append(Param(name, float(value), unit, source))

    unit_caps = {}
    for w, l in cap_sizes(netlist_text):
        got = run_deck(folder, "unitcap", UNITCAP.format(title="unitcap", w=w, l=l, **common))
        unit_caps[(w, l)] = need(got, ["cu"], "unitcap")["cu"]
        keep("c_unit", unit_caps[(w, l)], "F", f"unitcap .ac ({w} x {l} um)")
    caps = core_caps(netlist_text, unit_caps)
    for name, value in caps.items():
        keep(name, value, "F", "core netlist (units and wiring)")

    s = need(run_deck(folder, "static", STATIC.format(title="static", **common)),
             ["v_fold", "v_ocm", "v_o1cm", "g_ac", "rx", "gm1"], "static")
    keep("v_fold", s["v_fold"], "V", "static .op")
    keep("v_ocm", s["v_ocm"], "V", "static .op")
    keep("g_ac", s["g_ac"], "V/V", "static .ac 200 Hz")
    keep("rx", s["rx"], "V/A", "static .ac 1 kHz, current into FP/FN")
    keep("gm1", s["gm1"], "S", "static .ac 1 kHz, current into FP/FN")
    o = need(run_deck(folder, "gm2", GM2.format(title="gm2", v_o1cm=f"{s['v_o1cm']:.6g}", **common)),
             ["out_hi", "out_lo"], "gm2")
    keep("out_max", min(o["out_hi"], -o["out_lo"]), "V", "gm2 .dc of its input at the static level")

    d = need(run_deck(folder, "dsl", DSL.format(title="dsl", v_ocm=f"{s['v_ocm']:.6g}", **common)),
             ["k_fast", "tau_f", "rate_02", "rate_08", "rate_14", "x_max", "x_before", "k_slow", "s_slow"],
             "dsl")
    keep("k_fast", d["k_fast"], "1/s", "dsl .tran FAST, OUT -20 mV")
    if d["tau_f"] < -2e-6:
        raise MeasError(f"dsl: the FAST rate line leads its input by {-d['tau_f']:.3g} s")
    keep("tau_f", max(d["tau_f"], 0.0), "s", "dsl .tran FAST, OUT -20 mV (the rate line's delay)")
    s_fast = d["rate_02"]
    for _ in range(20):                       # rate_02 = s_fast tanh(0.2 k_fast / s_fast)
        s_fast = d["rate_02"] / np.tanh(0.2 * d["k_fast"] / s_fast)
    k_boost = (d["rate_14"] - d["rate_08"]) / 0.6
    if k_boost <= 0:
        raise MeasError(f"dsl: the FAST rate does not rise from 0.8 to 1.4 V at OUT ({d['rate_08']:.4g}, "
                        f"{d['rate_14']:.4g} V/s)")
    keep("s_fast", s_fast, "V/s", "dsl .tran FAST, OUT -0.2 V")
    keep("k_boost", k_boost, "1/s", "dsl .tran FAST, OUT -0.8 and -1.4 V")
    keep("v_dead", max(0.8 - (d["rate_08"] - s_fast) / k_boost, 0.0), "V",
         "dsl .tran FAST, OUT -0.2, -0.8 and -1.4 V")
    keep("x_max", abs(d["x_max"]), "V", "dsl .tran FAST, OUT -1.4 V, after 0.97 ms (still creeping)")
    keep("k_slow", d["k_slow"], "1/s", "dsl .tran slow, OUT -20 mV")
    keep("s_slow", d["s_slow"], "V/s", "dsl .tran slow, OUT -0.5 V")

    r = need(run_deck(folder, "rrl", RRL.format(title="rrl", v_ocm=f"{s['v_ocm']:.6g}",
                                                  v_fold=f"{s['v_fold']:.6g}", **common)),
             ["vos_rrl", "a_int", "gm3", "int_lo", "int_hi", "i3_lo", "i3_hi", "k_rrl", "s_rrl"], "rrl")
    keep("vos_rrl", r["vos_rrl"], "V", "rrl .dc, INT = IR")
    keep("a_int", abs(r["a_int"]), "V/V", "rrl .dc, INT = IR")
    keep("gm3", abs(r["gm3"]), "S", "rrl .dc, INT = IR")
    keep("v_max", min(r["int_hi"], -r["int_lo"]), "V", "rrl .dc, INT's range")
    keep("i3_max", 0.5 * (r["i3_hi"] - r["i3_lo"]), "A", "rrl .dc, Gm3's range")
    keep("k_rrl", r["k_rrl"], "1/s", "rrl .ac 100 Hz at INT = IR")
    keep("s_rrl", r["s_rrl"], "V/s", "rrl .tran, input +0.3 V")

    loop, phase = loop_gain_200(folder, header, netlist)
    keep("loop_gain", loop, "V/V", "loop bench's .ac of the differential loop, phase 1, at 300 Hz as 1/f")
    keep("loop_phase", phase, "deg", "loop bench's .ac, the phase of T at its first point (300 Hz)")

    sigma_gm1, sigma_rrl, sigma_dsl = mismatch_sigmas()
    keep("sigma_vos1", sigma_gm1, "V", "kit Avt and gm1's pair area")
    keep("sigma_vos_rrl", sigma_rrl, "V", "kit Avt and the RRL integrator's pair and mirror areas")
    keep("sigma_vos_dsl", sigma_dsl, "V", "kit Avt and the DSL slow integrator's pair area")
    return params


def as_dict(params):
    return {p.name: p.value for p in params}


def table(params):
    return "\n".join(f"{p.name:14s} {p.value:12.5g} {p.unit:5s} {p.source}" for p in params)
