"""The schematic device behind each device of a flat extraction, matched by model and terminal nets."""
import re
from collections import defaultdict

from meas.io import MeasError

KIT = "sky130_fd_pr__"
WIDTH_SUFFIX = re.compile(r"_(\d+)p(\d+)$")      # res_high_po_1p41: the kit's fixed-width resistors


def logical_lines(text):
    """SPICE lines with '+' continuations joined; comment lines and inline '$' comments dropped."""
    out = []
    for line in text.splitlines():
        stripped = line.split(" $", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and out:
            out[-1] += " " + stripped[1:].strip()
        else:
            out.append(stripped)
    return out


def subcircuits(text):
    """{name: (ports, body lines)}, names and ports in lower case. A subcircuit may be defined again
    only with the same text (signoff supplies a shared cell with each block that uses it)."""
    cells, name = {}, None
    repeated = {}
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            entry = ([w.lower() for w in words[2:] if "=" not in w], [])
            if name in cells:
                repeated.setdefault(name, []).append(entry)
            else:
                cells[name] = entry
        elif key == ".ends":
            name = None
        elif name is not None:
            (repeated[name][-1] if name in repeated else cells[name])[1].append(line)
    for name, entries in repeated.items():
        if any(normal(entry) != normal(cells[name]) for entry in entries):
            raise MeasError(f"subcircuit {name} is defined twice, differently")
    return cells


def normal(entry):
    ports, body = entry
    return ports, [" ".join(line.lower().split()) for line in body]


class Device:
    """One kit device of a flattened subcircuit: path (x1.x2.xm1), kind mos, res or cap, model family,
    nets (mos: d g s b; res: r1 r2 body; cap: top bottom) and size (mos W, res squares, cap area)."""

    def __init__(self, path, model, nets, params):
        self.path = path
        self.model = model
        self.nets = nets
        width_match = WIDTH_SUFFIX.search(model)
        self.family = WIDTH_SUFFIX.sub("", model) if width_match else model
        if "fet" in model:
            self.kind, count = "mos", 4
        elif "__res_" in model:
            self.kind, count = "res", 3
        elif "__cap_" in model:
            self.kind, count = "cap", 2
        else:
            raise MeasError(f"{path}: kit model {model} is neither a MOSFET, a resistor nor a capacitor")
        if len(nets) != count:
            raise MeasError(f"{path}: {model} has {len(nets)} terminals, expected {count}")
        try:
            w = float(params.get("w", 1))
            length = float(params.get("l", 1))
            if width_match and "w" not in params:
                w = float(f"{width_match.group(1)}.{width_match.group(2)}")
        except ValueError as error:
            raise MeasError(f"{path}: unreadable size: {error}") from None
        self.size = {"mos": w, "res": length / w, "cap": w * length}[self.kind]

    def signal_nets(self):
        return self.nets[:3] if self.kind == "mos" else self.nets[:2]

    def shorted(self):
        """All signal terminals on one net: a dummy, which LVS drops."""
        return len(set(self.signal_nets())) == 1


def parameter_value(text):
    """A size parameter as a number (kit units: um), from plain numbers with SPICE scale letters."""
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise MeasError(f"size parameter {text} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1}
    return str(float(match.group(1)) * scale[match.group(2)])


def flatten(cells, top):
    """Every kit device below subcircuit top, with nets renamed as an extraction names them: a port
    of top keeps its name, an inner net n of instance x1 becomes x1_n. Capacitors that are elements
    (C lines, an extraction's wiring) are left out; any other element fails."""
    if top not in cells:
        raise MeasError(f"no subcircuit {top} in the netlist")
    devices = []

    def walk(name, prefix, net_map, depth):
        if depth > 20:
            raise MeasError(f"subcircuit {name} instantiates itself")
        for line in cells[name][1]:
            words = line.split()
            element = words[0].lower()
            if element[0] == "c":
                continue
            if element[0] != "x":
                raise MeasError(f"{prefix}{element}: element {element[0].upper()} is not a kit device")
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    positional.append(word.lower())
            model, terminals = positional[-1], positional[:-1]
            nets = [net_map.get(t, (prefix.replace(".", "_") + t)) for t in terminals]
            path = prefix + element
            if model in cells:
                ports = cells[model][0]
                if len(ports) != len(nets):
                    raise MeasError(f"{path}: {len(nets)} nets for the {len(ports)} ports of {model}")
                walk(model, path + ".", dict(zip(ports, nets)), depth + 1)
            elif model.startswith(KIT):
                device = Device(path, model, nets, sized(params, path))
                device.size *= float(sized(params, path, ("m",)).get("m", 1))
                devices.append(device)
            else:
                raise MeasError(f"{path}: model {model} is neither a subcircuit nor a kit device")

    ports = cells[top][0]
    walk(top, "", {p: p for p in ports}, 0)
    return devices


def sized(params, path, keys=("w", "l")):
    out = {}
    for key in keys:
        if key in params:
            try:
                out[key] = parameter_value(params[key])
            except MeasError as error:
                raise MeasError(f"{path}: {error}") from None
    return out


def units(devices, ports):
    """Matching units: a MOSFET or capacitor alone, or a chain of resistors of one family and body joined
    through inner nets (nets that are no port and join exactly two resistor ends and nothing else).
    Each unit is (key, [devices]); the key holds the family and the nets that the unit touches."""
    ends = defaultdict(list)                 # net: [(device index, terminal index)]
    for i, device in enumerate(devices):
        for k, net in enumerate(device.nets):
            ends[net].append((i, k))

    def inner(net):
        touches = ends[net]
        if net in ports or len(touches) != 2:
            return False
        (i, a), (j, b) = touches
        first, second = devices[i], devices[j]
        return (i != j and first.kind == second.kind == "res" and a < 2 and b < 2
                and first.family == second.family and first.nets[2] == second.nets[2])

    parent = list(range(len(devices)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for net in list(ends):
        if inner(net):
            (i, _), (j, _) = ends[net]
            parent[root(i)] = root(j)
    groups = defaultdict(list)
    for i in range(len(devices)):
        groups[root(i)].append(i)

    out = []
    for members in groups.values():
        first = devices[members[0]]
        if first.kind == "mos":
            d, g, s, b = first.nets
            key = ("mos", first.family, g, b, frozenset((d, s)))
        elif first.kind == "cap":
            key = ("cap", first.family, frozenset(first.nets))
        else:
            outer = sorted(net for i in members for net in devices[i].nets[:2] if not inner(net))
            key = ("res", first.family, first.nets[2], tuple(outer))
        out.append((key, [devices[i] for i in members]))
    return out


def place(extracted, schematic, ports):
    """{extracted device path: [(schematic device path, share)]}: each extracted device's noise or
    current goes to the schematic devices of its unit's key, in proportion to their size (fingers
    split or merged, parallel schematic devices, resistor pieces of a chain). A shorted extracted
    device that the schematic lacks is a dummy: [("dummy." + path, 1)]. An extracted device with no
    schematic counterpart fails, and so does a schematic device that nothing of the extraction meets."""
    ports = {p.lower() for p in ports}
    wanted = defaultdict(list)
    for key, members in units(schematic, ports):
        wanted[key].extend(members)
    placed, unplaced, met = {}, [], set()
    for key, members in units(extracted, ports):
        targets = wanted.get(key)
        if not targets:
            if all(device.shorted() for device in members):
                for device in members:
                    placed[device.path] = [("dummy." + device.path, 1.0)]
                continue
            unplaced.extend(f"{d.path} ({d.model} {' '.join(d.nets)})" for d in members)
            continue
        met.add(key)
        total = sum(t.size for t in targets)
        shares = defaultdict(float)
        for target in targets:
            shares[target.path] += target.size / total
        for device in members:
            placed[device.path] = sorted(shares.items())
    if unplaced:
        raise MeasError("extracted devices with no schematic device of the same model and nets: "
                        + "; ".join(unplaced[:8]) + (f" and {len(unplaced) - 8} more" if len(unplaced) > 8 else ""))
    missing = sorted({d.path for key, members in wanted.items() if key not in met
                      for d in members if not d.shorted()})
    if missing:
        raise MeasError("schematic devices that no extracted device matches: " + ", ".join(missing[:8])
                        + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    return placed


def flat_net(cells, top, instance, net):
    """The name of net `net` of instance `instance` of top in a simulator's node path: instance.net when
    top still holds the instance, instance_net when top is flat and has that net; else it fails."""
    instance, net = instance.lower(), net.lower()
    if top not in cells:
        raise MeasError(f"no subcircuit {top} in the netlist")
    for line in cells[top][1]:
        if line.split()[0].lower() == instance:
            model = [w for w in line.split()[1:] if "=" not in w][-1].lower()
            if model not in cells or net not in inner_nets(cells, model):
                raise MeasError(f"{top}.{instance} ({model}) has no net {net}")
            return f"{instance}.{net}"
    flat = f"{instance}_{net}"
    if any(flat in device.nets for device in flatten(cells, top)):
        return flat
    raise MeasError(f"{top} holds neither an instance {instance} nor a net {flat}")


def inner_nets(cells, name):
    nets = set(cells[name][0])
    for line in cells[name][1]:
        positional = [w.lower() for w in line.split()[1:] if "=" not in w]
        nets.update(positional[:-1] if line[0].lower() == "x" else positional[:2])
    return nets


# CHin's boosted gate lines (cells/chop_in.spice): in phase 1 G1 (restored to A) and G2D (restored
# to B) are the high lines, in phase 2 G2 and G1D; each rises about 0.85 VDD above its input (the
# 400 fF boost capacitor against the line's own 60-70 fF). In the core, CHin's A is INN and B is INP.
CHIN_HIGH = {1: (("g1", "inn"), ("g2d", "inp")), 2: (("g2", "inn"), ("g1d", "inp"))}
BOOST = 0.85


def chin_hold(cells, phase, core="xdut.xcore."):
    """Bench lines that hold CHin's two high lines of `phase` at BOOST*vdd above their input, as the
    clock edges leave them: a still clock gives the boost capacitors no edge, so without these a
    still-chopper bench (.op, .ac, .noise) sees every line near 0 V and CHin's nfets off. The low
    lines need nothing: their restore nfets, gated by the held lines, lead them to their input.
    The bench's nets inn and inp are the core's INN and INP."""
    if phase not in CHIN_HIGH:
        raise MeasError(f"CHin has no phase {phase}")
    out = [f"* bench aid: CHin's high lines of phase {phase} held {BOOST} VDD above their input"]
    for line, source in CHIN_HIGH[phase]:
        node = core + flat_net(cells, "core", "xchin", line)
        name = line.upper()
        out.append(f"EHOLD{name} hold_{line} 0 {source} 0 1")
        out.append(f"VHOLD{name} {node} hold_{line} {{{BOOST}*vdd}}")
    return "\n".join(out)
