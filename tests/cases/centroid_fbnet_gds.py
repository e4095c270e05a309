#!/usr/bin/env python3
"""Synthetic fbnet resistor arrays for tests/test_centroid.py (layout/centroid.py --check fbnet).

    $PYTHON_EXE tests/cases/centroid_fbnet_gds.py OUTDIR

writes one GDS a variant into OUTDIR. Plain rectangles on the sky130 layers, as
layout/centroid.py reads them, in the topology of layout/fbnet.tcl at a smaller
scale: two rows of vertical poly resistors (body 1 x 4 um under the 66/13 marker,
heads of 0.5 um with licon and li1), column pitch 2 um, row centres at y = +-3.5 um.
Side P's column c (0 at the outer end, 15 next to the axis) stands at
x = -(15.5 - c) * 2 um, side N's at its mirror image; a dummy (heads labelled VSS)
ends every row. A column of gain G is one unit, its halves joined on li1 across
the channel; a path's units chain in column order from the axis, joined below the
array for the first join, then alternately above and below, on met1 tracks reached
by li1 stubs and mcon (neighbouring columns: li1 across the heads). The two X
columns hold Rin (INP below the second, joined across the channel on li1 to the
first) and the gain-1 path (VOP below the first, across on met1 to the second).
Every start carries its own li1 label (INP, INN, VOP, VON).

In the good array every group's centroid lies at x = -+16 um, y = 0.
"""
import sys
from pathlib import Path

import klayout.db as kdb

POLY, POLY_RES, LICON, LI, MCON, MET1 = (66, 20), (66, 13), (66, 44), (67, 20), (67, 44), (68, 20)
LI_LABEL = (67, 5)

GOOD = "8 4 8 8 4 8 2 X X 2 8 4 8 8 4 8".split()
SWAP = "8 4 8 4 8 8 2 X X 2 8 4 8 8 4 8".split()    # columns 3 and 4 traded: a gain-8 and a gain-4 unit
OTHER = "4 8 8 4 8 8 2 X X 2 8 8 4 8 8 4".split()   # symmetric about c = 7.5, not the mirror of GOOD
VARIANTS = {
    "fb_good": {},
    "fb_swap_p": {"order_p": SWAP},
    "fb_swap_n": {"order_n": SWAP},
    # Rin and the gain-1 path each drawn as a straight column: their centroids one column apart
    "fb_straight_x": {"straight_x": True},
    # side N on a centroid of its own, but not side P's mirror image
    "fb_not_mirrored": {"order_n": OTHER},
    "fb_no_dummy": {"no_dummy": 1},
    "fb_no_inn_label": {"labels": ("INP", "VOP", "VON")},
}
P = 2.0      # column pitch
YR = 3.5     # row centres at +-YR
NCOL = 16


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(
            kdb.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, text, x, y):
        self.cell.shapes(self.layout.layer(*LI_LABEL)).insert(kdb.DText(text, x, y))

    def piece(self, x, y):
        """A resistor centred at (x, y): body y +-2, heads to +-2.5 with licon and li1."""
        self.box(POLY, x - 0.5, y - 2.5, x + 0.5, y + 2.5)
        self.box(POLY_RES, x - 0.5, y - 2.0, x + 0.5, y + 2.0)
        for s in (1, -1):
            self.box(LICON, x - 0.3, y + s * 2.1, x + 0.3, y + s * 2.4)
            self.box(LI, x - 0.5, y + s * 2.05, x + 0.5, y + s * 2.45)

    def mcon(self, x, y):
        self.box(MCON, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        self.box(LI, x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        self.box(MET1, x - 0.3, y - 0.3, x + 0.3, y + 0.3)


def write(path, order_p=GOOD, order_n=GOOD, straight_x=False, no_dummy=0, labels=("INP", "INN", "VOP", "VON")):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("fbnet")
    d = Drawing(layout, top)
    y_top, y_bot = YR + 2.45, -YR - 2.45        # the outer heads' li1 edges
    for side, s, order in (("P", -1, order_p), ("N", 1, order_n)):
        names = {"IN": "INP" if s < 0 else "INN", "OUT": "VOP" if s < 0 else "VON"}
        cx = lambda c: s * (NCOL - 0.5 - c) * P
        for c in range(-1, NCOL):
            for y in (YR, -YR):
                if c == -1 and no_dummy and s > 0 and y < 0:
                    continue
                d.piece(cx(c), y)
        # dummies: every head to a VSS label beside it
        for y in (YR + 2.25, YR - 2.25, -YR + 2.25, -YR - 2.25):
            if no_dummy and s > 0 and y < 0:
                continue
            x = cx(-1)
            d.box(LI, x, y - 0.2, x + s * 1.5, y + 0.2)
            d.label("VSS", x + s * 1.2, y)
        xa, xb = [c for c, g in enumerate(order) if g == "X"]
        # the columns' units across the channel
        for c, g in enumerate(order):
            if g != "X" or straight_x:
                d.box(LI, cx(c) - 0.5, -YR + 2.05, cx(c) + 0.5, YR - 2.05)
        starts = []   # (column, above?, label)
        if not straight_x:
            # Rin on li1 from the upper half of xa to the lower half of xb, the gain-1 path on met1
            d.box(LI, cx(xa) - 0.5, 0.3, cx(xa) + 0.5, YR - 2.05)
            d.box(LI, cx(xa) - 0.5, -0.3, cx(xb) + 0.5, 0.3)
            d.box(LI, cx(xb) - 0.5, -YR + 2.05, cx(xb) + 0.5, -0.3)
            d.mcon(cx(xb), YR - 2.25)
            d.mcon(cx(xa), -YR + 2.25)
            d.box(MET1, cx(xb) - 0.3, -0.3, cx(xb) + 0.3, YR - 2.25)
            d.box(MET1, cx(xa) - 0.3, -0.3, cx(xb) + 0.3, 0.3)
            d.box(MET1, cx(xa) - 0.3, -YR + 2.25, cx(xa) + 0.3, 0.3)
        # straight: each X column a unit of its own, Rin in xb and the gain-1 path in xa
        starts += [(xb, False, names["IN"]), (xa, False, names["OUT"])]
        # the paths' chains; joins on met1 tracks, first below
        tracks = {True: [], False: []}
        for g in ("2", "4", "8"):
            cols = sorted((c for c, x in enumerate(order) if x == g), reverse=True)
            starts.append((cols[0], True, names["OUT"]))
            for k, (a, b) in enumerate(zip(cols, cols[1:])):
                above = k % 2 == 1
                yh = y_top - 0.2 if above else y_bot + 0.2
                if abs(a - b) == 1:
                    d.box(LI, min(cx(a), cx(b)) - 0.5, yh - 0.2, max(cx(a), cx(b)) + 0.5, yh + 0.2)
                    continue
                lo, hi = min(a, b), max(a, b)
                t = 0
                while any(tt == t and not (hi < l or lo > h) for tt, l, h in tracks[above]):
                    t += 1
                tracks[above].append((t, lo, hi))
                yt = (y_top + 1.0 + 1.2 * t) if above else (y_bot - 1.0 - 1.2 * t)
                for c in (a, b):
                    d.box(LI, cx(c) - 0.3, min(yh, yt), cx(c) + 0.3, max(yh, yt))
                    d.mcon(cx(c), yt)
                d.box(MET1, min(cx(a), cx(b)) - 0.3, yt - 0.3, max(cx(a), cx(b)) + 0.3, yt + 0.3)
        # the starts: li1 stubs past the tracks, each with its label
        for c, above, text in starts:
            y0 = y_top if above else y_bot
            y1 = y0 + (6.0 if above else -6.0)
            d.box(LI, cx(c) - 0.3, min(y0, y1), cx(c) + 0.3, max(y0, y1))
            if text in labels:
                d.label(text, cx(c), y1 - (0.2 if above else -0.2))
    layout.write(str(path))


def main(argv):
    if len(argv) != 1:
        print("usage: centroid_fbnet_gds.py OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for name, options in VARIANTS.items():
        write(out / f"{name}.gds", **options)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
