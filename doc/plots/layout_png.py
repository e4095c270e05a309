#!/usr/bin/env python3
"""Pictures of the drawn leaves for the datasheet.

    $PYTHON_EXE doc/plots/layout_png.py              # every drawn leaf (the Makefile's DRAWN)
    $PYTHON_EXE doc/plots/layout_png.py GDS PNG      # one layout

doc/plots/CELL_layout.png, for each CELL of the Makefile's DRAWN list, is generated
by this script from build/layout/CELL.gds (run `make layout` first): 800 px wide, every hierarchy level shown, in the kit's KLayout
layer colours ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp) or
KLayout's default colours where the kit has none.
"""
import os
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.lay as klay

ROOT = Path(__file__).resolve().parents[2]


def drawn():
    """The Makefile's DRAWN cells, as {GDS: PNG}."""
    lines = [line for line in (ROOT / "Makefile").read_text().splitlines() if line.startswith("DRAWN =")]
    if len(lines) != 1 or not lines[0].split("=", 1)[1].split():
        raise SystemExit("layout_png: the Makefile has no single non-empty 'DRAWN =' line")
    return {ROOT / "build" / "layout" / f"{cell}.gds": ROOT / "doc" / "plots" / f"{cell}_layout.png"
            for cell in lines[0].split("=", 1)[1].split()}

WIDTH = 800  # px
LYP = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def picture(gds, png):
    if not gds.is_file():
        raise SystemExit(f"layout_png: no {gds} (run `make layout` first)")
    view = klay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    try:
        view.load_layout(str(gds), True)
    except Exception as error:
        raise SystemExit(f"layout_png: cannot read {gds}: {error}".splitlines()[0])
    layout = view.cellview(0).layout()
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"layout_png: {gds} has {len(layout.top_cells())} top cells, not one")
    if LYP.is_file():
        view.load_layer_props(str(LYP))
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(0.02 * layout.top_cell().dbbox().width())
    height = max(100, min(1600, round(WIDTH * box.height() / box.width())))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), WIDTH, height, 0, 0, 0, box, False)
    print(f"layout_png: {png} ({WIDTH} x {height} px, {box.width():.1f} x {box.height():.1f} um)")


def main(argv):
    if len(argv) == 2:
        pairs = {Path(argv[0]): Path(argv[1])}
    elif not argv:
        pairs = drawn()
    else:
        raise SystemExit("usage: layout_png.py [GDS PNG]")
    for gds, png in pairs.items():
        picture(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
