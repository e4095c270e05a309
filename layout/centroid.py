#!/usr/bin/env python3
"""Placement check of the ota's input pair and tail, of the bias core or of fbnet's array, read from the drawn GDS.

    $PYTHON_EXE layout/centroid.py build/layout/ota.gds [--cell ota]
    $PYTHON_EXE layout/centroid.py build/layout/bias.gds --cell bias --check bias
    $PYTHON_EXE layout/centroid.py build/layout/fbnet.gds --cell fbnet --check fbnet

No sign-off check sees placement (the kit's mismatch has no position term and
extraction carries no coordinates), so this reads the flattened layout with the
klayout module and prints "name = number" lines (and '#' lines for people).

What it assumes:
- nets are named by text labels in the top cell on li1/met1..met5 (datatype 5,
  16 or 20), each standing on a shape of its layer;
- a gate is a piece of poly AND diff (a transistor channel; tap is not diff);
  its gate net is the poly's net, its source/drain nets those of the diffusion
  touching it, through licon, li1, mcon, met1, via .. met5;
- the pair is every gate on the net labelled VIP (device A) or VIN (device B);
- the tail is every gate with a source or drain on the net labelled tail whose
  gate net is ntref, or, when no such gate carries an ntref label, is none of
  VIP, VIN, tail, VSS (dummies are tied to VSS);
- the pair's fingers stand side by side in rows; its axis runs across the rows
  through the pair's common centroid, and the tail is split along the rows;
- a dummy is a gate not on VIP/VIN (nor a tail gate) in line with a pair row,
  beyond its end, within DUMMY_GAP_UM of the row end or of the dummy before it.

With --check bias it reads the bias leaf's constant-gm core instead:
- XMN1 is every gate on the net labelled VN with VN on its source or drain (the
  diode), XMN2 every gate on VN with B on its source or drain; the other gates on
  VN (the A and G sinks, the start-up's sense) touch neither;
- their gate areas stand 1 : 4, and their centroids coincide (common centroid);
- the core's fingers stand in rows, and each row end has a dummy as above.

With --check fbnet it reads fbnet's resistor array instead:
- a half unit is a piece of poly under the poly-resistor marker (66/13), its
  nets those of the poly heads at its two ends;
- Rin of side P is the chain of half units in series from the net labelled INP
  (through nets that join two half units and carry no port label), the paths of
  side P the chains from VOP, told apart by their length (2, 4, 8 and 16 half
  units: gains 1, 2, 4 and 8); side N's from INN and VON;
- each side's paths share Rin's centroid (area-weighted); the two sides are
  mirror images about the axis midway between their centroids, group by group
  and half unit by half unit;
- the half units stand in rows, and the piece at each end of every row is a
  dummy (in no chain).

Fails (exit 1, one line on stderr) on a centroid offset, a spread difference or
a tail imbalance over its tolerance, a core ratio off 1 : 4, sides not mirrored,
or a row end without a dummy; exits 2 on an input it cannot read or decide (no
file, not GDS, no VIP/VIN label or, for the bias, no VN/B label, for fbnet no
INP/INN/VOP/VON label, chains that do not read as Rin and four paths, or sides
on one centroid; no gates, no tail, no XMN1 or XMN2 gate).
"""
import argparse
import math
import os
import sys

import klayout.db as kdb

# a finger group of the pair is several um long, so one swapped group moves a
# centroid by several um; 0.5 um is well above the drawing grid's rounding
CENTROID_TOL_UM = 0.5
# rms distance from the common centroid, A against B: A B B A over A B B A has
# coinciding centroids but puts A outside and B inside (a quadratic gradient)
SPREAD_TOL_UM = 0.5
TAIL_TOL_UM = 1.0       # tail centroid from the pair's axis, along the rows
TAIL_FRAC_TOL = 0.05    # tail gate area each side of the axis: 0.5 +- this
DUMMY_GAP_UM = 3.0      # further than this a dummy does not shade the end finger
# the bias core's XMN2 against XMN1 in gate area: 4 fingers against 1 of the same size,
# so any drawn difference is a slip, far above the grid's rounding
CORE_RATIO = 4.0
CORE_RATIO_TOL = 0.01   # relative
# fbnet's array: a gain-8 path is sixteen half units. The smallest slip of the drawing,
# one half unit a column (3.33 um in layout/fbnet.tcl) out of place, moves that path's
# centroid by 3.33 / 16 = 0.21 um, and a larger slip or a shorter path's by more; a
# faithful drawing puts every centroid on one point within the 5 nm grid's rounding.
# 0.1 um lies between the two, with a margin of two to the slip; at a steep gradient
# of 1 % across the 113 um array it would cost 0.1 / 113 % = 0.0009 % of gain.
FB_CENTROID_TOL_UM = 0.1
FB_MIRROR_TOL_UM = 0.1
FB_PATHS = {2: "g1", 4: "g2", 8: "g4", 16: "g8"}  # half units in a path -> the path
FB_STARTS = {"INP": ("P", "rin"), "INN": ("N", "rin"), "VOP": ("P", None), "VON": ("N", None)}

CONDUCTORS = [("sd", None), ("tap", (65, 44)), ("poly", (66, 20)),
              ("licon", (66, 44)), ("li", (67, 20)), ("mcon", (67, 44)),
              ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)),
              ("via2", (69, 44)), ("met3", (70, 20)), ("via3", (70, 44)),
              ("met4", (71, 20)), ("via4", (71, 44)), ("met5", (72, 20))]
STACK = [("poly", "licon"), ("sd", "licon"), ("tap", "licon"), ("licon", "li"),
         ("li", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
         ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
         ("met4", "via4"), ("via4", "met5")]
POLY_RES = (66, 13)      # poly.res: the body of a poly resistor
CAPM = (89, 44)          # capm: a MIM capacitor's top plate
LABELLED = {67: "li", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}


class Undecided(Exception):
    """The input cannot be read or decided: never a pass."""


def load(path, cell_name):
    if not os.path.isfile(path):
        raise Undecided(f"no such file: {path}")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":  # a GDS stream opens with its HEADER record
        raise Undecided(f"{path} is not a GDS file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Undecided(f"{path} cannot be read as GDS: {error}".splitlines()[0])
    if cell_name:
        if not layout.has_cell(cell_name):
            raise Undecided(f"no cell {cell_name} in {path}")
        top = layout.cell(cell_name)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise Undecided(f"{path} has {len(tops)} top cells: name one with --cell")
        top = layout.cell(tops[0])
    # labels of the top cell only, taken before the subcells are flattened into it
    texts = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in LABELLED and info.datatype in (5, 16, 20):
            for shape in top.shapes(index).each():
                if shape.is_text():
                    texts.append((shape.text_string, LABELLED[info.layer], shape.text_pos))
    top.flatten(-1, True)
    return layout, top, texts


def centroid(region):
    """Area (dbu2) and area centroid (dbu) of a region: the shoelace sums of its trapezoids."""
    area = sx = sy = 0.0
    for piece in region.decompose_trapezoids_to_region().each():
        p = list(piece.each_point_hull())
        for a, b in zip(p, p[1:] + p[:1]):
            cross = float(a.x) * b.y - float(b.x) * a.y
            area, sx, sy = area + cross / 2, sx + (a.x + b.x) * cross / 6, sy + (a.y + b.y) * cross / 6
    if not area:
        return 0.0, 0.0, 0.0
    return abs(area), sx / area, sy / area


def connect(layout, top):
    """The flattened layout's conductors, connected: (LayoutToNetlist, its layers)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*ld), name) for name, ld in CONDUCTORS if ld}
    diff = l2n.make_layer(layout.layer(65, 20), "diff")
    layers["sd"] = diff - layers["poly"]
    l2n.register(layers["sd"], "sd")
    # a resistor's body is not a wire: poly under the poly-resistor marker joins nothing
    layers["poly"] = layers["poly"] - l2n.make_layer(layout.layer(*POLY_RES), "polyres")
    l2n.register(layers["poly"], "poly_wire")
    # via3 on a MIM's top plate (capm) reaches metal4 only, not the bottom plate on metal3
    capm = l2n.make_layer(layout.layer(*CAPM), "capm")
    via3_plate = layers["via3"] & capm
    layers["via3"] = layers["via3"] - capm
    l2n.register(via3_plate, "via3_plate")
    l2n.register(layers["via3"], "via3_wire")
    l2n.connect(via3_plate)
    l2n.connect(via3_plate, layers["met4"])
    for name in layers:
        l2n.connect(layers[name])
    for a, b in STACK:
        l2n.connect(layers[a], layers[b])
    l2n.extract_netlist()
    return l2n, layers


def label_nets(l2n, layers, texts, needed):
    """cluster id -> set of label names; every name in needed must label a net."""
    names = {}
    for text, layer, pos in texts:
        net = l2n.probe_net(layers[layer], pos)
        if net is not None:
            names.setdefault(net.cluster_id, set()).add(text)
    labelled = {n for s in names.values() for n in s}
    for name in needed:
        if name not in labelled:
            raise Undecided(f"no {name} label on a shape of li1/met1..met5 in the top cell")
    return names


def extract(layout, top, texts, needed=("VIP", "VIN")):
    dbu = layout.dbu
    flat = lambda ld: kdb.Region(top.begin_shapes_rec(layout.layer(*ld)))
    l2n, layers = connect(layout, top)
    names = label_nets(l2n, layers, texts, needed)

    sd_flat = flat((65, 20)) - flat((66, 20))
    gates = []
    for polygon in (flat((66, 20)) & flat((65, 20))).merged().each():
        region = kdb.Region(polygon)
        area, cx, cy = centroid(region)
        inside = centroid(kdb.Region(next(region.decompose_trapezoids_to_region().each())))
        net = l2n.probe_net(layers["poly"], kdb.Point(round(inside[1]), round(inside[2])))
        sd_nets, along_x = set(), 0
        for sliver in (region.sized(round(0.005 / dbu)) & sd_flat).each():  # 5 nm beside the channel
            box = sliver.bbox()
            along_x += 1 if box.height() > box.width() else -1
            probe = l2n.probe_net(layers["sd"], box.center())
            if probe is not None:
                sd_nets.add(probe.cluster_id)
        box = polygon.bbox().to_dtype(dbu)
        gates.append(dict(area=area * dbu * dbu, x=cx * dbu, y=cy * dbu,
                          lo={"x": box.left, "y": box.bottom}, hi={"x": box.right, "y": box.top},
                          gate=names.get(net.cluster_id, set()) if net else set(),
                          sd=set().union(*[names.get(s, set()) for s in sd_nets]),
                          along_x=along_x))
    if not gates:
        raise Undecided("no gates (poly AND diff) found")
    return gates


def weighted(gates, key):
    total = sum(g["area"] for g in gates)
    return sum(g["area"] * key(g) for g in gates) / total


def classify(gates):
    """The pair's gates as device A (VIP) and B (VIN), and the tail's."""
    for g in gates:
        if {"VIP", "VIN"} <= g["gate"]:
            raise Undecided("a gate net carries both VIP and VIN")
        if g["gate"] & {"VIP", "VIN"}:
            g["dev"] = "A" if "VIP" in g["gate"] else "B"
    a = [g for g in gates if g.get("dev") == "A"]
    b = [g for g in gates if g.get("dev") == "B"]
    if not a or not b:
        raise Undecided(f"no gate on {'VIP' if not a else 'VIN'}")
    tail = [g for g in gates if "tail" in g["sd"] and not g["gate"] & {"VIP", "VIN", "VSS", "tail"}]
    if any("ntref" in g["gate"] for g in tail):
        tail = [g for g in tail if "ntref" in g["gate"]]
    if not tail:
        raise Undecided("no tail gate (source or drain on tail, gate not VIP/VIN/VSS/tail)")
    return a, b, tail


def pair_figures(a, b, out, failures):
    """Centroids of A and B, and their rms distances from the common centroid."""
    c = {k: weighted(a + b, lambda g: g[k]) for k in "xy"}
    d = {k: weighted(a, lambda g: g[k]) - weighted(b, lambda g: g[k]) for k in "xy"}
    rms = lambda gates, k: math.sqrt(weighted(gates, lambda g: (g[k] - c[k]) ** 2))
    spread = {k: rms(a, k) - rms(b, k) for k in "xy"}
    out += [("pair_gates_vip", len(a)), ("pair_gates_vin", len(b)),
            ("pair_centroid_x_um", c["x"]), ("pair_centroid_y_um", c["y"]),
            ("centroid_dx_um", d["x"]), ("centroid_dy_um", d["y"]),
            ("spread_dx_um", spread["x"]), ("spread_dy_um", spread["y"])]
    offset = math.hypot(d["x"], d["y"])
    if offset > CENTROID_TOL_UM:
        failures.append(f"VIP/VIN centroids {offset:.3f} um apart > {CENTROID_TOL_UM} um")
    for k in "xy":
        if abs(spread[k]) > SPREAD_TOL_UM:
            failures.append(f"VIP/VIN spread in {k} differs by {abs(spread[k]):.3f} um > {SPREAD_TOL_UM} um")
    return c


def tail_figures(tail, axis, u, out, failures):
    """The tail's centroid and gate area either side of the pair's axis, along the rows (u)."""
    total = sum(g["area"] for g in tail)
    left = sum(g["area"] * max(0.0, min(1.0, (axis - g["lo"][u]) / (g["hi"][u] - g["lo"][u])))
               for g in tail) / total
    imbalance = weighted(tail, lambda g: g[u]) - axis
    out += [("tail_gates", len(tail)), ("tail_area_um2", total), ("tail_imbalance_um", imbalance),
            ("tail_left_frac", left), ("tail_right_frac", 1 - left)]
    if abs(imbalance) > TAIL_TOL_UM:
        failures.append(f"tail centroid {imbalance:.3f} um off the pair's axis > {TAIL_TOL_UM} um")
    if abs(left - 0.5) > TAIL_FRAC_TOL:
        failures.append(f"tail area {left:.3f} on one side of the pair's axis, not 0.5 +- {TAIL_FRAC_TOL}")


def rows_of(pair, u, v):
    """The pair's gates in rows (top or right row first): gates overlapping across the rows."""
    rows = []
    for g in sorted(pair, key=lambda g: g["lo"][v]):
        if rows and g["lo"][v] < rows[-1]["hi"] - 0.5 * (g["hi"][v] - g["lo"][v]):
            rows[-1]["gates"].append(g)
            rows[-1]["hi"] = max(rows[-1]["hi"], g["hi"][v])
        else:
            rows.append({"gates": [g], "lo": g["lo"][v], "hi": g["hi"][v]})
    for row in rows:
        row["gates"].sort(key=lambda g: g[u])
    return rows[::-1]


def end_dummies(row, others, u, v):
    """Dummy gates at each end of a row, counted outwards; and their gate nets."""
    line = [g for g in others if min(g["hi"][v], row["hi"]) - max(g["lo"][v], row["lo"])
            > 0.5 * (g["hi"][v] - g["lo"][v])]
    ends = {}
    for side, sign, near, far in (("left", -1, "hi", "lo"), ("right", 1, "lo", "hi")):
        edge = row["gates"][0 if sign < 0 else -1][far][u]
        count, nets = 0, set()
        beyond = sorted((g for g in line if sign * (g[near][u] - edge) >= 0), key=lambda g: sign * g[near][u])
        for g in beyond:
            if sign * (g[near][u] - edge) > DUMMY_GAP_UM:
                break
            count, edge = count + 1, g[far][u]
            nets |= g["gate"] or {"unlabelled"}
        ends[side] = (count, ",".join(sorted(nets)))
    return ends


def check(gates):
    out, notes, failures = [], [], []
    a, b, tail = classify(gates)
    c = pair_figures(a, b, out, failures)
    # the row frame: u along the rows (the fingers' current), v across them
    along_x = sum(g["along_x"] for g in a + b) >= 0
    u, v = ("x", "y") if along_x else ("y", "x")
    out.append(("rows_along_x", int(along_x)))
    tail_figures(tail, c[u], u, out, failures)

    rows = rows_of(a + b, u, v)
    others = [g for g in gates if "dev" not in g and not any(g is t for t in tail)]
    missing = []
    for n, row in enumerate(rows, 1):
        ends = end_dummies(row, others, u, v)
        missing += [f"row{n}_{side}" for side in ends if not ends[side][0]]
        out += [(f"row{n}_gates", len(row["gates"])), (f"row{n}_dummies_left", ends["left"][0]),
                (f"row{n}_dummies_right", ends["right"][0])]
        runs = []
        for g in row["gates"]:
            if runs and runs[-1][0] == g["dev"]:
                runs[-1][1] += 1
            else:
                runs.append([g["dev"], 1])
        pattern = " ".join(f"{d}{count}" for d, count in runs)
        notes.append(f"# row{n}: {ends['left'][0]}xD({ends['left'][1]}) {pattern} "
                     f"{ends['right'][0]}xD({ends['right'][1]})")
    dummies = sum(value for name, value in out if name.startswith("row") and "_dummies_" in name)
    out += [("pair_rows", len(rows)), ("pair_dummies", dummies), ("rows_missing_dummy", len(missing))]
    if missing:
        failures.append("no end dummy at " + ", ".join(missing))
    return out, notes, failures


def check_bias(gates):
    """The bias core: XMN1 (the VN diode) against XMN2 (drain B), 1 : 4 on one centroid."""
    out, notes, failures = [], [], []
    on_vn = [g for g in gates if "VN" in g["gate"]]
    for g in on_vn:
        if {"VN", "B"} <= g["sd"]:
            raise Undecided("a gate on VN touches both VN and B")
    a = [g for g in on_vn if "VN" in g["sd"]]
    b = [g for g in on_vn if "B" in g["sd"]]
    if not a or not b:
        raise Undecided(f"no {'XMN1 (gate VN, diode)' if not a else 'XMN2 (gate VN, drain B)'} gate")
    for g in a:
        g["dev"] = "1"
    for g in b:
        g["dev"] = "2"
    area = {k: sum(g["area"] for g in gates_) for k, gates_ in (("1", a), ("2", b))}
    ratio = area["2"] / area["1"]
    c = {k: weighted(a + b, lambda g: g[k]) for k in "xy"}
    d = {k: weighted(b, lambda g: g[k]) - weighted(a, lambda g: g[k]) for k in "xy"}
    out += [("core_gates_xmn1", len(a)), ("core_gates_xmn2", len(b)),
            ("core_area_xmn1_um2", area["1"]), ("core_area_xmn2_um2", area["2"]), ("core_ratio", ratio),
            ("core_centroid_x_um", c["x"]), ("core_centroid_y_um", c["y"]),
            ("core_dx_um", d["x"]), ("core_dy_um", d["y"])]
    offset = math.hypot(d["x"], d["y"])
    if offset > CENTROID_TOL_UM:
        failures.append(f"XMN1/XMN2 centroids {offset:.3f} um apart > {CENTROID_TOL_UM} um")
    if abs(ratio / CORE_RATIO - 1) > CORE_RATIO_TOL:
        failures.append(f"XMN2/XMN1 gate area {ratio:.4f}, not {CORE_RATIO:g} +- {CORE_RATIO_TOL:.0%}")
    along_x = sum(g["along_x"] for g in a + b) >= 0
    u, v = ("x", "y") if along_x else ("y", "x")
    out.append(("rows_along_x", int(along_x)))
    rows = rows_of(a + b, u, v)
    others = [g for g in gates if "dev" not in g]
    missing = []
    for n, row in enumerate(rows, 1):
        ends = end_dummies(row, others, u, v)
        missing += [f"row{n}_{side}" for side in ends if not ends[side][0]]
        out += [(f"row{n}_gates", len(row["gates"])), (f"row{n}_dummies_left", ends["left"][0]),
                (f"row{n}_dummies_right", ends["right"][0])]
        pattern = " ".join(f"XMN{g['dev']}" for g in row["gates"])
        notes.append(f"# row{n}: {ends['left'][0]}xD({ends['left'][1]}) {pattern} "
                     f"{ends['right'][0]}xD({ends['right'][1]})")
    dummies = sum(value for name, value in out if name.startswith("row") and "_dummies_" in name)
    out += [("core_rows", len(rows)), ("core_dummies", dummies), ("rows_missing_dummy", len(missing))]
    if missing:
        failures.append("no end dummy at " + ", ".join(missing))
    return out, notes, failures


def fbnet_pieces(layout, top, texts):
    """fbnet's poly-resistor pieces: body area, centroid, extent and the nets at its two heads."""
    dbu = layout.dbu
    flat = lambda ld: kdb.Region(top.begin_shapes_rec(layout.layer(*ld)))
    l2n, layers = connect(layout, top)
    names = label_nets(l2n, layers, texts, FB_STARTS)
    pieces = []
    for polygon in (flat((66, 20)) & flat(POLY_RES)).merged().each():
        area, cx, cy = centroid(kdb.Region(polygon))
        box = polygon.bbox()
        d = round(0.05 / dbu)  # 50 nm beyond the body, on its head
        if box.height() >= box.width():
            probes = [kdb.Point(box.center().x, box.top + d), kdb.Point(box.center().x, box.bottom - d)]
        else:
            probes = [kdb.Point(box.right + d, box.center().y), kdb.Point(box.left - d, box.center().y)]
        ends = []
        for point in probes:
            net = l2n.probe_net(layers["poly"], point)
            if net is None:
                raise Undecided(f"a poly resistor at ({cx * dbu:.3f}, {cy * dbu:.3f}) um has no head on one end")
            ends.append(net.cluster_id)
        dbox = box.to_dtype(dbu)
        pieces.append(dict(area=area * dbu * dbu, x=cx * dbu, y=cy * dbu, ends=ends,
                           lo={"x": dbox.left, "y": dbox.bottom}, hi={"x": dbox.right, "y": dbox.top},
                           along_x=box.width() > box.height()))
    if not pieces:
        raise Undecided("no poly resistor (poly under 66/13) found")
    return pieces, names


def fbnet_chains(pieces, names):
    """Each side's Rin and paths: the series chains of pieces from INP, INN, VOP and VON."""
    at = {}  # net -> pieces with a head on it
    for k, piece in enumerate(pieces):
        for net in set(piece["ends"]):
            at.setdefault(net, []).append(k)
    ports = {net for net, labels in names.items() if labels & set(FB_STARTS)}
    groups = {}  # (side, group) -> piece indexes
    for start, (side, rin) in FB_STARTS.items():
        chains = []
        for net in (n for n, labels in names.items() if start in labels):
            for k in at.get(net, []):
                chain, here = [k], net
                while True:
                    a, b = pieces[chain[-1]]["ends"]
                    here = b if a == here else a
                    nxt = [j for j in at.get(here, []) if j != chain[-1]]
                    if here in ports or len(at.get(here, [])) != 2 or len(nxt) != 1:
                        break
                    if nxt[0] in chain:
                        raise Undecided(f"a loop of poly resistors from {start}")
                    chain.append(nxt[0])
                chains.append(chain)
        if rin:
            if len(chains) != 1:
                raise Undecided(f"{len(chains)} chains of poly resistors from {start}, not one (Rin)")
            groups[(side, rin)] = chains[0]
            continue
        lengths = sorted(len(c) for c in chains)
        if lengths != sorted(FB_PATHS):
            raise Undecided(f"the paths from {start} have {lengths} half units, not {sorted(FB_PATHS)}")
        for chain in chains:
            groups[(side, FB_PATHS[len(chain)])] = chain
    used = [k for chain in groups.values() for k in chain]
    if len(used) != len(set(used)):
        raise Undecided("a poly resistor lies in two chains")
    for (side, group), chain in groups.items():
        for k in chain:
            pieces[k]["group"] = (side, group)
    return groups


def check_fbnet(pieces, names):
    """Each side's Rin and paths on one centroid, the sides mirrored, a dummy at every row end."""
    out, notes, failures = [], [], []
    groups = fbnet_chains(pieces, names)
    order = ["rin"] + [FB_PATHS[n] for n in sorted(FB_PATHS)]
    c = {key: {k: weighted([pieces[j] for j in chain], lambda g: g[k]) for k in "xy"}
         for key, chain in groups.items()}
    out += [("fb_pieces", len(pieces)), ("fb_units", sum(len(chain) for chain in groups.values()))]
    for side in "PN":
        worst = 0.0
        out += [(f"fb_{side}_rin_x_um", c[(side, "rin")]["x"]), (f"fb_{side}_rin_y_um", c[(side, "rin")]["y"])]
        for group in order[1:]:
            off = math.hypot(c[(side, group)]["x"] - c[(side, "rin")]["x"], c[(side, group)]["y"] - c[(side, "rin")]["y"])
            out.append((f"fb_{side}_{group}_off_um", off))
            worst = max(worst, off)
            if off > FB_CENTROID_TOL_UM:
                failures.append(f"side {side}: {group}'s centroid {off:.3f} um from Rin's > {FB_CENTROID_TOL_UM} um")
        out.append((f"fb_{side}_worst_off_um", worst))
    # the mirror axis: midway between the sides' centroids, across the line joining them
    side_c = {side: {k: weighted([pieces[j] for key, chain in groups.items() if key[0] == side for j in chain],
                                 lambda g: g[k]) for k in "xy"} for side in "PN"}
    dx, dy = side_c["P"]["x"] - side_c["N"]["x"], side_c["P"]["y"] - side_c["N"]["y"]
    dist = math.hypot(dx, dy)
    if dist < FB_MIRROR_TOL_UM:
        raise Undecided("the two sides share one centroid: no axis to mirror them about")
    nx, ny = dx / dist, dy / dist
    mx, my = (side_c["P"]["x"] + side_c["N"]["x"]) / 2, (side_c["P"]["y"] + side_c["N"]["y"]) / 2
    mirror = lambda x, y: (x - 2 * ((x - mx) * nx + (y - my) * ny) * nx, y - 2 * ((x - mx) * nx + (y - my) * ny) * ny)
    worst = 0.0
    for group in order:
        x, y = mirror(c[("P", group)]["x"], c[("P", group)]["y"])
        worst = max(worst, math.hypot(x - c[("N", group)]["x"], y - c[("N", group)]["y"]))
    unmatched = 0
    for group in order:
        for j in groups[("P", group)]:
            x, y = mirror(pieces[j]["x"], pieces[j]["y"])
            if not any(math.hypot(x - pieces[k]["x"], y - pieces[k]["y"]) <= FB_MIRROR_TOL_UM
                       for k in groups[("N", group)]):
                unmatched += 1
    out += [("fb_axis_x_um", mx), ("fb_axis_y_um", my), ("fb_axis_vertical", int(abs(nx) > abs(ny))),
            ("fb_mirror_worst_um", worst), ("fb_mirror_unmatched", unmatched)]
    if worst > FB_MIRROR_TOL_UM:
        failures.append(f"sides not mirrored: a group's centroid {worst:.3f} um from its mirror image > {FB_MIRROR_TOL_UM} um")
    if unmatched:
        failures.append(f"sides not mirrored: {unmatched} half units of side P with no mirror image on side N")
    # rows along the pieces' short side; the piece at each end of a row is a dummy (in no chain)
    along_x = sum(1 if p["along_x"] else -1 for p in pieces) > 0
    u, v = ("y", "x") if along_x else ("x", "y")
    rows = rows_of(pieces, u, v)
    missing = []
    tag = lambda p: "D" if "group" not in p else p["group"][0] + {"rin": "R"}.get(p["group"][1], p["group"][1][1:])
    for n, row in enumerate(rows, 1):
        ends = row["gates"][0], row["gates"][-1]
        missing += [f"row{n}_{side}" for side, p in zip(("start", "end"), ends) if "group" in p]
        out.append((f"fb_row{n}_pieces", len(row["gates"])))
        notes.append(f"# row{n}: " + " ".join(tag(p) for p in row["gates"]))
    dummies = sum(1 for p in pieces if "group" not in p)
    out += [("fb_rows", len(rows)), ("fb_dummies", dummies), ("rows_missing_dummy", len(missing))]
    if missing:
        failures.append("no end dummy at " + ", ".join(missing))
    return out, notes, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="top cell (default: the file's only top cell)")
    parser.add_argument("--check", choices=("pair", "bias", "fbnet"), default="pair",
                        help="the ota's pair and tail (default), the bias core or fbnet's resistor array")
    args = parser.parse_args(argv)
    try:
        if args.check == "bias":
            out, notes, failures = check_bias(extract(*load(args.gds, args.cell), needed=("VN", "B")))
        elif args.check == "fbnet":
            out, notes, failures = check_fbnet(*fbnet_pieces(*load(args.gds, args.cell)))
        else:
            out, notes, failures = check(extract(*load(args.gds, args.cell)))
    except Undecided as error:
        print(f"centroid: cannot decide: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # anything unforeseen is no pass either
        print(f"centroid: cannot decide: {type(error).__name__}: {error}".splitlines()[0], file=sys.stderr)
        return 2
    out.append(("placement_failures", len(failures)))
    for name, value in out:
        print(f"{name} = {round(value, 4) + 0.0:g}" if isinstance(value, float) else f"{name} = {value}")
    print("\n".join(notes))
    if args.check == "bias":
        print(f"# tolerances: centroid {CENTROID_TOL_UM} um, XMN2/XMN1 {CORE_RATIO:g} +- {CORE_RATIO_TOL:.0%},"
              f" dummy within {DUMMY_GAP_UM} um")
    elif args.check == "fbnet":
        print(f"# tolerances: centroid {FB_CENTROID_TOL_UM} um, mirror {FB_MIRROR_TOL_UM} um;"
              " each row along its length: D a dummy, P or N the side, R its Rin, 1 2 4 8 its paths")
    else:
        print(f"# tolerances: centroid {CENTROID_TOL_UM} um, spread {SPREAD_TOL_UM} um, tail {TAIL_TOL_UM} um"
              f" and {TAIL_FRAC_TOL} of its area, dummy within {DUMMY_GAP_UM} um")
    if failures:
        print("centroid: FAIL: " + "; ".join(failures), file=sys.stderr)
        return 1
    print("centroid: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
