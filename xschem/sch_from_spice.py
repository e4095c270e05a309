#!/usr/bin/env python3
"""Flat xschem schematic and symbol of a leaf subcircuit.

The leaf is one flat .subckt of kit devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8,
pfet_01v8_lvt, res_high_po, cap_mim_m3_1) and wire-load capacitors, one device a line. Blank
lines separate groups. A run of comment lines directly above a device is its
reason, placed beside it, except that the first line of a run opening a group
(after a blank line) is the group's label; a run followed by a blank line is a
label. The junction parameters are left to the symbols' templates, which write
the kit's formulas.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
VERSION = "v {xschem version=3.4.7 file_version=1.2\n"

# kit symbols: pins in the order xschem writes them (the symbol's pin order),
# with their positions at rotation 0; a leaf's nets map onto them by position
MOS_N = [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)]
MOS_P = [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)]
KIT = {
    "sky130_fd_pr__nfet_01v8": ("mos", "sky130_fd_pr/nfet_01v8.sym", MOS_N),
    "sky130_fd_pr__nfet_01v8_lvt": ("mos", "sky130_fd_pr/nfet_01v8_lvt.sym", MOS_N),
    "sky130_fd_pr__pfet_01v8": ("mos", "sky130_fd_pr/pfet_01v8.sym", MOS_P),
    "sky130_fd_pr__pfet_01v8_lvt": ("mos", "sky130_fd_pr/pfet_01v8_lvt.sym", MOS_P),
    "sky130_fd_pr__res_high_po": (
        "res", "sky130_fd_pr/res_high_po.sym", [("M", 0, 30), ("P", 0, -30), ("B", -20, 0)]),
    "sky130_fd_pr__cap_mim_m3_1": (
        "mim", "sky130_fd_pr/cap_mim_m3_1.sym", [("c0", 0, -30), ("c1", 0, 30)]),
}
CAPA = ("wire", "devices/capa.sym", [("p", 0, -30), ("m", 0, 30)])

# the templates' junction formulas: a leaf may repeat them, not change them
JUNCTION = {
    "ad": "'int((nf+1)/2) * W/nf * 0.29'",
    "as": "'int((nf+2)/2) * W/nf * 0.29'",
    "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
    "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
    "nrd": "'0.29 / W'",
    "nrs": "'0.29 / W'",
    "sa": "0", "sb": "0", "sd": "0",
}
# sizes each kind sets on its symbol, with the symbol's spelling and default
SIZES = {
    "mos": [("W", None), ("L", None), ("nf", "1")],
    "res": [("W", None), ("L", None)],
    "mim": [("W", None), ("L", None), ("MF", "1")],
}

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[tgkmunpf])?[a-z]*$", re.I)
NET = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.+\-]*$")
PARAM = re.compile(r"""\s*([A-Za-z_]\w*)=('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}=]+)""")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LeafError(Exception):
    pass


def number(text):
    """Value of a SPICE number ('50f', '1.41', '2e-6')."""
    m = NUMBER.match(text)
    if not m:
        raise ValueError(text)
    mant = float(text[:m.end(2) if m.group(2) else m.end(1)])
    return mant * SCALE.get((m.group(3) or "").lower(), 1.0)


class Device:
    def __init__(self, name, kind, model, nets, sizes, reason, line):
        self.name, self.kind, self.model = name, kind, model
        self.nets, self.sizes, self.reason, self.line = nets, sizes, reason, line

    @property
    def sym_name(self):
        # the kit symbols prepend spiceprefix X to the name
        return self.name if self.kind == "wire" else self.name[1:]


class Leaf:
    def __init__(self, path):
        self.path = path
        self.cell = None
        self.ports = []
        self.head = []      # comment lines above .subckt
        self.groups = []    # [label lines, [Device]]
        self.devices = []


def parse_params(text, where):
    params, pos = {}, 0
    while pos < len(text.rstrip()):
        m = PARAM.match(text, pos)
        if not m:
            raise LeafError(f"{where}: cannot read '{text[pos:].strip()}' as name=value")
        key = m.group(1).lower()
        if key in params:
            raise LeafError(f"{where}: {m.group(1)} given twice")
        params[key] = m.group(2)
        pos = m.end()
    return params


def one(params, key, where):
    val = params.get(key)
    if val is not None and val.strip("'\"") != "1":
        raise LeafError(f"{where}: {key}={val}: only {key}=1 is allowed "
                        "(copies share one mismatch draw: repeat the instance)")


def device_line(text, reason, where):
    head = re.split(r"\s+\w+\s*=", " " + text, maxsplit=1)[0].split()
    rest = text.split(None, len(head))[len(head)] if len(text.split()) > len(head) else ""
    name = head[0]
    letter = name[0].upper()
    if letter == "C":
        if len(head) != 4:
            raise LeafError(f"{where}: a wire-load capacitor is 'Cname net net value'")
        params = parse_params(rest, where)
        one(params, "m", where)
        if set(params) - {"m"}:
            raise LeafError(f"{where}: unknown parameter(s) {', '.join(sorted(set(params) - {'m'}))}")
        try:
            number(head[3])
        except ValueError:
            raise LeafError(f"{where}: capacitor value '{head[3]}' is not a number") from None
        kind, model, nets, sizes = "wire", None, head[1:3], {"value": head[3]}
    elif letter == "X":
        if len(head) < 3:
            raise LeafError(f"{where}: no model on '{name}'")
        model = head[-1]
        if model.lower() not in KIT:
            raise LeafError(f"{where}: unknown model '{model}' (a leaf is flat and uses only "
                            f"{', '.join(sorted(KIT))})")
        model = model.lower()
        kind, _, pins = KIT[model]
        nets = head[1:-1]
        if len(nets) != len(pins):
            raise LeafError(f"{where}: {model} takes {len(pins)} nets, got {len(nets)}")
        if len(name) < 2:
            raise LeafError(f"{where}: device name '{name}' is too short")
        params = parse_params(rest, where)
        one(params, "m", where)
        one(params, "mult", where)
        sizes = {}
        for key, default in SIZES[kind]:
            val = params.pop(key.lower(), default)
            if val is None:
                raise LeafError(f"{where}: {key}= missing")
            try:
                if number(val) <= 0:
                    raise ValueError(val)
            except ValueError:
                raise LeafError(f"{where}: {key}={val} is not a positive number") from None
            if key in ("nf", "MF") and not re.fullmatch(r"\d+", val):
                raise LeafError(f"{where}: {key}={val} is not a whole number")
            sizes[key] = val
        if kind == "mim" and sizes["MF"] != "1":
            raise LeafError(f"{where}: MF={sizes['MF']}: the symbol writes m=MF and only m=1 "
                            "is allowed: repeat the instance")
        params.pop("m", None)
        params.pop("mult", None)
        if kind == "mos":
            for key, formula in JUNCTION.items():
                val = params.pop(key, None)
                if val is not None and val.replace(" ", "") != formula.replace(" ", ""):
                    raise LeafError(f"{where}: {key}={val} differs from the kit symbol's "
                                    f"{formula}, which the schematic writes")
        if params:
            raise LeafError(f"{where}: unknown parameter(s) {', '.join(sorted(params))} "
                            f"on {model}")
    else:
        raise LeafError(f"{where}: '{name}' is not a kit device (X...) nor a wire-load "
                        "capacitor (C...)")
    for net in nets:
        if not NET.match(net):
            raise LeafError(f"{where}: net name '{net}' has characters xschem reads as "
                            "buses or specials")
    return Device(name, kind, model, nets, sizes, reason, where)


def read_leaf(path):
    """Parse a leaf; LeafError on anything not of the known form."""
    if not os.path.isfile(path):
        raise LeafError(f"{path}: no such leaf")
    leaf = Leaf(path)
    with open(path, encoding="utf-8") as f:
        lines = f.read().splitlines()
    state = "before"        # before, inside, after
    comments = []
    group = None
    lead = run_lead = False     # a run of comments that opens a group
    for no, raw in enumerate(lines, 1):
        where = f"{path}:{no}"
        line = raw.strip()
        if line.startswith("+"):
            raise LeafError(f"{where}: continuation line: write each device on one line")
        if not line:
            if state == "inside":
                if comments:
                    group = [comments, []]
                    leaf.groups.append(group)
                    comments = []
                elif group is not None and group[1]:
                    group = None
                lead = True
            continue
        if line.startswith("*"):
            if not comments:
                run_lead = lead
            text = line[1:]
            comments.append(text[1:] if text.startswith(" ") else text)
            continue
        low = line.lower()
        if low.startswith(".subckt"):
            if state != "before":
                raise LeafError(f"{where}: a second .subckt: a leaf is one flat subcircuit")
            words = line.split()
            if len(words) < 2 or any("=" in w for w in words):
                raise LeafError(f"{where}: .subckt needs a name and ports, and no parameters")
            leaf.cell, leaf.ports = words[1], words[2:]
            leaf.head, comments = comments, []
            state = "inside"
            lead = True
            continue
        if state != "inside":
            raise LeafError(f"{where}: '{line}' outside the .subckt")
        if low.split()[0] == ".ends":
            if comments:
                leaf.groups.append([comments, []])
                comments = []
            state = "after"
            continue
        if line.startswith("."):
            raise LeafError(f"{where}: '{line.split()[0]}' is not allowed in a leaf")
        # a run that opens a group is its label line, then the device's reason
        if comments and run_lead and not (group and group[0] and not group[1]):
            group = [comments[:1], []]
            leaf.groups.append(group)
            comments = comments[1:]
        dev = device_line(line, comments, where)
        comments = []
        lead = False
        if group is None:
            group = [[], []]
            leaf.groups.append(group)
        group[1].append(dev)
        leaf.devices.append(dev)
    if state == "before":
        raise LeafError(f"{path}: no .subckt")
    if state == "inside":
        raise LeafError(f"{path}: no .ends")
    stem = os.path.splitext(os.path.basename(path))[0]
    if leaf.cell != stem:
        raise LeafError(f"{path}: .subckt {leaf.cell} in a file named {stem}.spice")
    if not leaf.ports:
        raise LeafError(f"{path}: .subckt {leaf.cell} has no ports")
    for port in leaf.ports:
        if not NET.match(port):
            raise LeafError(f"{path}: port name '{port}' has characters xschem reads as "
                            "buses or specials")
    if len({p.lower() for p in leaf.ports}) != len(leaf.ports):
        raise LeafError(f"{path}: a port is listed twice")
    if not leaf.devices:
        raise LeafError(f"{path}: no devices")
    names = [d.sym_name.lower() for d in leaf.devices]
    for d in leaf.devices:
        if names.count(d.sym_name.lower()) > 1:
            raise LeafError(f"{d.line}: {d.name} is '{d.sym_name}' in xschem, and so is "
                            "another device: rename one")
        if d.sym_name.lower().startswith(("lab", "port")):
            raise LeafError(f"{d.line}: {d.name}: names starting lab or port are the labels'")
    return leaf


# ---- drawing

def text_w(text, size):
    """Width of a text in xschem units (measured: about 26 units a character at size 1)."""
    return max((len(s) for s in text.split("\n")), default=0) * 26 * size


def snap(v, grid=10):
    return int(-(-v // grid) * grid)


def esc(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


LABEL = 0.33      # lab_pin text size
REASON = 0.3      # reason text size
LINE = 20         # line height of a 0.3 text


def source_name(path):
    full = os.path.abspath(path)
    rel = os.path.relpath(full, ROOT)
    return rel if not rel.startswith("..") else os.path.basename(full)


def place_device(out, dev, x, y, labels):
    """Write a device with wires and labels at (x, y); return its right edge."""
    _, sym, pins = KIT[dev.model] if dev.kind != "wire" else CAPA
    if dev.kind == "wire":
        attrs = f"name={dev.name}\nvalue={dev.sizes['value']}\nm=1\ncomment=\"wire-load estimate\""
    else:
        sizes = "\n".join(f"{k}={v}" for k, v in dev.sizes.items())
        attrs = f"name={dev.sym_name}\n{sizes}\nmodel={dev.model.split('__', 1)[1]}\nspiceprefix=X"
        if dev.kind != "mim":       # the mim symbol writes m=MF and has no mult
            attrs += "\nmult=1"
    # the resistor is drawn mirrored, so that its first net is on top
    rot, flip = (2, 1) if dev.kind == "res" else (0, 0)
    if dev.kind == "res":
        pins = [(p, px, -py) for p, px, py in pins]
    out.append(f"C {{{sym}}} {x} {y} {rot} {flip} {{{attrs.strip()}}}")
    right = x + (120 if dev.kind == "mos" else 90)
    for (pin, px, py), net in zip(pins, dev.nets):
        if dev.kind == "mos" and pin == "B":
            ex, ey, flip = px + 110, py, 1      # past the symbol's size texts
        elif py < 0:
            ex, ey, flip = px, py - 20, 1
        elif py > 0:
            ex, ey, flip = px, py + 20, 1
        elif px < 0:
            ex, ey, flip = px - 20, py, 0
        else:
            ex, ey, flip = px + 20, py, 1
        out.append(f"N {x + px} {y + py} {x + ex} {y + ey} {{lab={net}}}")
        labels.append(net)
        out.append(f"C {{devices/lab_pin.sym}} {x + ex} {y + ey} 0 {flip} "
                   f"{{name=lab{len(labels)} sig_type=std_logic lab={net}}}")
        if flip:
            right = max(right, x + ex + 10 + text_w(net, LABEL))
    note = dev.reason
    if dev.kind == "wire" and not any(re.search(r"wire.?load", r, re.I) for r in note):
        note = ["wire-load estimate"] + note
    rx = snap(right + 20)
    if note:
        out.append(f"T {{{esc(chr(10).join(note))}}} {rx} {y - 40} 0 0 {REASON} {REASON} "
                   "{layer=8}")
        right = rx + text_w("\n".join(note), REASON)
    return right, max(len(note), 1) * LINE


def left_extent(dev):
    """How far left of the origin a device draws: gate or resistor body label."""
    if dev.kind == "mos":
        return 40 + text_w(dev.nets[1], LABEL) + 10
    if dev.kind == "res":
        return 40 + text_w(dev.nets[2], LABEL) + 10
    return 60


def write_sch(leaf, path):
    src = source_name(leaf.path)
    gen = f"generated by xschem/sch_from_spice.py from {src}; do not edit by hand"
    out = [VERSION + f"* {gen}\n}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    out.append(f"T {{{gen}}} 0 -80 0 0 0.4 0.4 {{}}")
    y = -40
    if leaf.head:
        out.append(f"T {{{esc(chr(10).join(leaf.head))}}} 0 {y} 0 0 {REASON} {REASON} {{}}")
        y += len(leaf.head) * LINE
    top = snap(y + 60)
    # ports, in the subcircuit's order
    for i, port in enumerate(leaf.ports):
        out.append(f"C {{devices/iopin.sym}} 0 {top + 40 * i} 0 0 {{name=port{i + 1} lab={port}}}")
    x0 = snap(60 + max(text_w(p, LABEL) for p in leaf.ports) + 80, 20)
    labels = []
    y = top
    for label, devices in leaf.groups:
        if label:
            out.append(f"T {{{esc(chr(10).join(label))}}} {x0} {y} 0 0 0.5 0.5 {{layer=4}}")
            y += len(label) * 30 + 20
        if not devices:
            y += 40
            continue
        row_h, x = 0, x0
        for dev in devices:
            ox = snap(x + left_extent(dev), 20)
            if ox > x0 + 2400 and x > x0:
                y += snap(row_h, 20) + 40
                row_h, x = 0, x0
                ox = snap(x + left_extent(dev), 20)
            oy = snap(y + 80, 20)
            right, note_h = place_device(out, dev, ox, oy, labels)
            row_h = max(row_h, 160, note_h + 60)
            x = snap(right + 40, 20)
        y += snap(row_h, 20) + 60
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(out) + "\n")


def write_sym(leaf, path):
    src = source_name(leaf.path)
    ports = leaf.ports
    nl = (len(ports) + 1) // 2
    sides = [ports[:nl], ports[nl:]]
    half = snap(max(text_w(p, 0.2) for p in ports) + 20, 10) + 20
    h = 20 * max(nl, 1)
    out = [VERSION + f"* generated by xschem/sch_from_spice.py from {src}; do not edit by hand\n}}",
           "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
           "V {}", "S {}", "E {}",
           f"L 4 {-half} -10 {half} -10 {{}}", f"L 4 {half} -10 {half} {h} {{}}",
           f"L 4 {half} {h} {-half} {h} {{}}", f"L 4 {-half} {h} {-half} -10 {{}}"]
    for side, names in enumerate(sides):
        for i, port in enumerate(names):
            py = 20 * i
            if side == 0:
                px, edge, tx, flip = -half - 20, -half, -half + 5, 0
            else:
                px, edge, tx, flip = half + 20, half, half - 5, 1
            out.append(f"L 4 {px} {py} {edge} {py} {{}}")
            out.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} "
                       f"{{name={port} dir=inout}}")
            out.append(f"T {{{port}}} {tx} {py - 6} 0 {flip} 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} {-half} -30 0 0 0.3 0.3 {{}}")
    out.append(f"T {{@name}} {-half} {h + 5} 0 0 0.2 0.2 {{}}")
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(out) + "\n")


# ---- check of xschem's netlist

def read_netlist(path):
    """The **.subckt ports and the device lines of xschem's netlist of a leaf."""
    if not os.path.isfile(path):
        raise LeafError(f"{path}: no netlist")
    with open(path, encoding="utf-8") as f:
        raw = f.read().splitlines()
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices = None, {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == "**.subckt":
            ports = words[2:]
        elif words[0][0] in "XxCc":
            devices[words[0]] = line
    if ports is None:
        raise LeafError(f"{path}: no **.subckt line")
    return ports, devices


def check(leaf, netlist):
    """Errors between xschem's netlist and the leaf, one string each."""
    ports, lines = read_netlist(netlist)
    errors = []
    if ports != leaf.ports:
        errors.append(f"ports {' '.join(ports)} in {netlist}, {' '.join(leaf.ports)} in {leaf.path}")
    want = {d.name: d for d in leaf.devices}
    for name in sorted(set(lines) - set(want)):
        errors.append(f"{name} in {netlist} only")
    for name, dev in want.items():
        line = lines.get(name)
        if line is None:
            errors.append(f"{name} missing from {netlist}")
            continue
        head = re.split(r"\s+\w+\s*=", " " + line, maxsplit=1)[0].split()
        params = {k.lower(): v for k, v in PARAM.findall(line)}
        if dev.kind == "wire":
            if head[1:] != dev.nets + [dev.sizes["value"]]:
                errors.append(f"{name}: '{line}' for {dev.nets} {dev.sizes['value']}")
            continue
        if head[-1].lower() != dev.model or head[1:-1] != dev.nets:
            errors.append(f"{name}: nets or model differ: {' '.join(head[1:])}")
        for key, val in dev.sizes.items():
            if key.lower() not in params or number(params[key.lower()]) != number(val):
                errors.append(f"{name}: {key}={params.get(key.lower())}, {val} in the leaf")
        if params.get("m") != "1":
            errors.append(f"{name}: m={params.get('m')}")
        if dev.kind == "mos":
            for key, formula in JUNCTION.items():
                if params.get(key) != formula:
                    errors.append(f"{name}: {key}={params.get(key)}, not {formula}")
    return errors


def main(argv):
    try:
        if len(argv) == 3 and argv[0] == "--check":
            leaf = read_leaf(argv[1])
            errors = check(leaf, argv[2])
            for e in errors:
                print(f"sch_from_spice.py: {e}", file=sys.stderr)
            return 1 if errors else 0
        if len(argv) != 2 or argv[0].startswith("-"):
            print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
            return 2
        leaf = read_leaf(argv[0])
        if not os.path.isdir(argv[1]):
            raise LeafError(f"{argv[1]}: no such folder")
        write_sch(leaf, os.path.join(argv[1], leaf.cell + ".sch"))
        write_sym(leaf, os.path.join(argv[1], leaf.cell + ".sym"))
        return 0
    except LeafError as e:
        print(f"sch_from_spice.py: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"sch_from_spice.py: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
