#!/usr/bin/env python3
"""Synthetic bias-core layouts for tests/test_centroid.py (layout/centroid.py --check bias).

    $PYTHON_EXE tests/cases/centroid_bias_gds.py OUTDIR

writes one GDS a variant into OUTDIR. Plain rectangles on the sky130 layers, as
layout/centroid.py reads them: one row of devices, each on a diffusion of its
own, 1 um apart: fingers L = 2 um, W = 5 um, source/drain strips 1 um wide, so
a device of n fingers is 3 n + 1 um wide and its finger k stands at x0 + 2 + 3 k.
Each device's fingers meet in a poly bar above the row; the core's bars reach a
met2 rail labelled VN, a dummy's bar is labelled VSS. Strips carry met1 labels:
XMN2 (2 fingers) RSN B RSN, XMN1 (1 finger) VN VSS, a dummy VSS VSS, and a sink
(gate VN, strips A VSS) that is no part of the core.

In the good row (D 2 1 2 D) the fingers stand at 2 | 7 10 | 15 | 20 23 | 28 um:
XMN2's centroid and XMN1's are both at x = 15 um.
"""
import sys
from pathlib import Path

import klayout.db as kdb

DIFF, POLY, LICON, LI, MCON = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, MET1_LABEL, MET2_LABEL = (68, 20), (68, 44), (69, 20), (68, 5), (69, 5)

DEVICES = {  # fingers, strip nets, gate net
    "D": (1, ("VSS", "VSS"), "VSS"),
    "2": (2, ("RSN", "B", "RSN"), "VN"),
    "1": (1, ("VN", "VSS"), "VN"),
    "S": (1, ("A", "VSS"), "VN"),
}
VARIANTS = {
    "bias_good": {},
    # XMN1 and the right half of XMN2 trade places: D 2 2 1 D
    "bias_swap": {"order": ("D", "2", "2", "1", "D")},
    # XMN1 drawn 5.5 um wide: 40 / 11 of XMN1's area for XMN2
    "bias_ratio": {"xmn1_w": 5.5},
    "bias_no_dummy": {"order": ("D", "2", "1", "2")},
    "bias_no_b_label": {"labels": False},
}


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.DText(text, x, y))

    def contact(self, x, y, net=None):
        """licon, li1, mcon and a met1 pad centred at (x, y), its met1 labelled net."""
        self.box(LICON, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(LI, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.box(MCON, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(MET1, x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        if net:
            self.label(MET1_LABEL, net, x, y)


def write(path, order=("D", "2", "1", "2", "D"), xmn1_w=5.0, labels=True):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bias")
    d = Drawing(layout, top)
    rail = 9.0  # the VN rail on met2
    x0 = 0.0
    # the row, then the sink 6 um beyond its end
    for kind, gap in [(k, 1.0) for k in order] + [("S", 6.0)]:
        if kind == "S":
            x0 += gap - 1.0
        fingers, strips, gate = DEVICES[kind]
        w = xmn1_w if kind == "1" else 5.0
        d.box(DIFF, x0, 0, x0 + 3 * fingers + 1, w)
        for k, net in enumerate(strips):
            xs = x0 + 0.5 + 3 * k
            if not labels and net == "B":
                net = None
            d.contact(xs, 2.5, net)
        for k in range(fingers):
            d.box(POLY, x0 + 1 + 3 * k, -0.5, x0 + 3 + 3 * k, w + 1.5)
        d.box(POLY, x0 + 1, w + 0.5, x0 + 3 * fingers, w + 1.5)  # the gate bar
        xg = x0 + 2
        if gate == "VN":
            d.contact(xg, w + 1.0)
            d.box(MET1, xg - 0.4, w + 1.0, xg + 0.4, rail + 0.4)
            d.box(VIA, xg - 0.2, rail - 0.2, xg + 0.2, rail + 0.2)
        else:
            d.contact(xg, w + 1.0, gate)
        x0 += 3 * fingers + 1 + gap
    d.box(MET2, -1, rail - 0.4, x0, rail + 0.4)
    d.label(MET2_LABEL, "VN", -0.5, rail)
    layout.write(str(path))


def main(argv):
    if len(argv) != 1:
        print("usage: centroid_bias_gds.py OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for name, options in VARIANTS.items():
        write(out / f"{name}.gds", **options)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
