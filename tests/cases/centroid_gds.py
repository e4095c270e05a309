#!/usr/bin/env python3
"""Synthetic pair-and-tail layouts for tests/test_centroid.py.

    $PYTHON_EXE tests/cases/centroid_gds.py OUTDIR

writes one GDS a variant into OUTDIR. Plain rectangles on the sky130 layers,
connected the way layout/centroid.py reads them: two rows of four finger
groups (3 fingers, L = 1 um, W = 5 um, group pitch 10 um), gates joined by met1
stubs to met2 rails (VIP labelled on met2, VIN on met1), one dummy finger tied
to VSS at each row end on the end group's diffusion, and a tail of two
two-finger halves (L = 4 um, gate ntref) below the pair, drawn as a subcell.
The pair's axis is x = 18.5 um; in the good layout every centroid lies on it.
"""
import sys
from pathlib import Path

import klayout.db as kdb

DIFF, POLY, LICON, LI, MCON = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, MET1_LABEL, MET2_LABEL = (68, 20), (68, 44), (69, 20), (68, 5), (69, 5)
VIA2, MET3, VIA3, MET4, MET4_LABEL = (69, 44), (70, 20), (70, 44), (71, 20), (71, 5)
POLY_RES, CAPM = (66, 13), (89, 44)

GOOD = ("ABBA", "BAAB")
VARIANTS = {
    "good": {},
    "rotated": {"rotate": True},
    "swap_top": {"rows": ("BABA", "BAAB")},      # top row's left two groups swapped
    "swap_bottom": {"rows": ("ABBA", "BABA")},   # bottom row's right two groups swapped
    "bottom_abba": {"rows": ("ABBA", "ABBA")},   # centroids coincide, spreads differ
    "tail_one_side": {"tail_x": (2, -20)},       # both tail halves left of the axis
    "no_dummy": {"no_dummy": ("bottom", "right")},
    "no_vip_label": {"labels": ("VIN",)},
    "no_tail": {"tail_x": ()},
    # the bottom row's left dummy (VSS) also meets a poly resistor to "rnode" and a
    # MIM's bottom plate, whose top plate is "mimtop": neither joins the VSS net
    "passives": {"passives_on": True},
}


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(kdb.DText(text, x, y))

    def contact(self, x, y, met1_to=None):
        """licon, li1 pad, mcon and a met1 pad centred at (x, y); met1 runs on to y = met1_to."""
        self.box(LICON, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.box(LI, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
        self.box(MCON, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        top = y + 0.5 if met1_to is None else max(y + 0.5, met1_to)
        self.box(MET1, x - 0.5, y - 0.5, x + 0.5, top)


def tail_half(layout):
    """Two L = 4 um fingers on one 11 um diffusion; gate bar below, source in the middle."""
    cell = layout.create_cell("tail_half")
    d = Drawing(layout, cell)
    d.box(DIFF, 0, 0, 11, 5)
    for x in (1, 6):
        d.box(POLY, x, -1.5, x + 4, 5.5)
    d.box(POLY, 1, -1.5, 10, -0.5)   # gate bar: ntref
    d.contact(5.5, -1.0)
    d.contact(5.5, 2.5)              # the middle source/drain: tail
    return cell


def passives(d):
    """A poly resistor and a MIM hung on the bottom row's left dummy (gate pad at -1.5, -1)."""
    d.box(POLY, -2, -3, -1, -1.5)          # the dummy's poly runs on down ...
    d.box(POLY, -2, -9, -1, -3)            # ... into a resistor body
    d.box(POLY_RES, -2.2, -8, -0.8, -4)
    d.contact(-1.5, -8.5)
    d.label(MET1_LABEL, "rnode", -1.5, -8.5)
    d.box(MET1, -12, -1.5, -1.0, -0.5)     # the dummy's met1 pad on to a via stack at x = -11
    d.box(VIA, -11.25, -1.25, -10.75, -0.75)
    d.box(MET2, -11.5, -1.5, -10.5, -0.5)
    d.box(VIA2, -11.25, -1.25, -10.75, -0.75)
    d.box(MET3, -20, -8, -10, 0)           # the MIM's bottom plate
    d.box(CAPM, -18, -6, -13, -2)
    d.box(VIA3, -16, -4.5, -15, -3.5)      # on the top plate
    d.box(MET4, -17, -5, -14, -3)
    d.label(MET4_LABEL, "mimtop", -15.5, -4)


def write(path, rows=GOOD, tail_x=(2, 24), no_dummy=(), labels=("VIP", "VIN"), rotate=False,
          passives_on=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    d = Drawing(layout, top)
    rails, vin_label = {}, "VIN" in labels  # rails: row y0 -> (VIP rail y, VIN rail y)
    for name, y0, pattern in (("top", 10, rows[0]), ("bottom", 0, rows[1])):
        vip_y, vin_y = y0 + 7.5, y0 + 8.5
        rails[y0] = (vip_y, vin_y)
        d.box(MET2, -6, vip_y, 40, vip_y + 0.5)
        d.box(MET2, -4, vin_y, 42, vin_y + 0.5)
        for group, dev in enumerate(pattern):
            x0 = group * 10
            left = x0 - (2 if group == 0 and (name, "left") not in [no_dummy] else 0)
            right = x0 + 7 + (2 if group == 3 and (name, "right") not in [no_dummy] else 0)
            d.box(DIFF, left, y0, right, y0 + 5)
            for finger in range(3):
                d.box(POLY, x0 + 1 + 2 * finger, y0 - 0.5, x0 + 2 + 2 * finger, y0 + 6.5)
            d.box(POLY, x0 + 1, y0 + 5.5, x0 + 6, y0 + 6.5)   # gate bar over the group
            rail_y = vip_y if dev == "A" else vin_y
            d.contact(x0 + 3.5, y0 + 6, met1_to=rail_y + 0.5)
            d.box(VIA, x0 + 3.25, rail_y + 0.05, x0 + 3.75, rail_y + 0.45)
            if dev == "B" and vin_label:  # one VIN label, on the first B group's met1
                d.label(MET1_LABEL, "VIN", x0 + 3.5, y0 + 6)
                vin_label = False
            for x, on in ((left + 1, left < x0), (right - 2, right > x0 + 7)):
                if on:  # the end dummy: its own poly, gate pad below the row, tied to VSS
                    d.box(POLY, x, y0 - 1.5, x + 1, y0 + 5.5)
                    d.contact(x + 0.5, y0 - 1.0)
                    d.label(MET1_LABEL, "VSS", x + 0.5, y0 - 1.0)
        if name == "top":  # the source between the left dummy and the pair: tail
            d.contact(0.5, y0 + 2.5)
            d.label(MET1_LABEL, "tail", 0.5, y0 + 2.5)
    # VIP rails joined on the left, VIN rails on the right
    d.box(MET2, -6, rails[0][0], -5.5, rails[10][0] + 0.5)
    d.box(MET2, 41.5, rails[0][1], 42, rails[10][1] + 0.5)
    if "VIP" in labels:
        d.label(MET2_LABEL, "VIP", -5.75, 12)
    half = tail_half(layout) if tail_x else None
    for x in tail_x:
        top.insert(kdb.DCellInstArray(half.cell_index(), kdb.DTrans(kdb.DVector(x, -15))))
        d.label(MET1_LABEL, "ntref", x + 5.5, -16.0)
        d.label(MET1_LABEL, "tail", x + 5.5, -12.5)
    if passives_on:
        passives(d)
    if rotate:
        top.transform(kdb.DCplxTrans(1, 90, False, 0, 0))
    layout.write(str(path))


def main(argv):
    if len(argv) != 1:
        print("usage: centroid_gds.py OUTDIR", file=sys.stderr)
        return 2
    out = Path(argv[0])
    out.mkdir(parents=True, exist_ok=True)
    for name, options in VARIANTS.items():
        write(out / f"{name}.gds", **options)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
