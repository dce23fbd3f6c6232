"""Fill blockage over the sensitive drawn cells"""

import argparse
import shutil
import sys
from pathlib import Path

from filcoil import gds
from filcoil.raster import complement

REPOSITORY = Path(__file__).resolve().parent.parent
LAYOUT = REPOSITORY / "build" / "layout"
CELLS = ["lna_core", "lna_tank_cap"]

# The blocked cells go to their own folder, for chip assembly. signoff
# extracts the cells without blockage, because Magic's extraction takes the
# kit's fill-block layers for metal that shields coupling and would drop
# about half of lna_core's gate-to-vss capacitance.
BLOCKED = "blocked"

# Blockage layer, the drawn layers it keeps clear of, the gap in um and the
# least piece in um2. Metal1 and metal2 keep the kit's 0.28 um wide-metal
# spacing (met1.3, met2 in Magic's deck) off the drawing, because Magic
# reads a blockage that touches the bare side of a via1 as a via.5a and
# met2.5 error. The gap is too narrow for fill. Pieces under the metals'
# least areas (met1.6, met2.6, met3.6, met4.4a, met5.4) are dropped.
FRONT_END = [(65, 20), (65, 44), (66, 20)]
BLOCKAGE = [
    ("diffusion", (22, 24), FRONT_END, 0.0, 0.0),
    ("poly", (33, 24), FRONT_END, 0.0, 0.0),
    ("met1", (62, 24), [(68, 20)], 0.28, 0.083),
    ("met2", (105, 52), [(69, 20)], 0.28, 0.0676),
    ("met3", (107, 24), [(70, 20)], 0.0, 0.24),
    ("met4", (112, 4), [(71, 20)], 0.0, 0.24),
    ("met5", (117, 4), [(72, 20)], 0.0, 4.0),
]


def extent(layout):
    corners = [rect for rects in layout.rects.values() for rect in rects]
    if not corners:
        raise gds.GdsError(f"cell {layout.top} is empty")
    return (min(r[0] for r in corners), min(r[1] for r in corners),
            max(r[2] for r in corners), max(r[3] for r in corners))


def blockage(layout):
    """Give the blockage rectangles of each layer, and its area in um2"""
    present = [name for name, key, *_ in BLOCKAGE if layout.rects.get(key)]
    if present:
        raise gds.GdsError(f"cell {layout.top} already has fill blockage on {', '.join(present)}")
    box = extent(layout)
    scale = layout.dbu_um
    shapes = {}
    areas = {}
    for name, key, drawn, gap, least in BLOCKAGE:
        rects = [rect for layer in drawn for rect in layout.layer(layer)]
        free = complement(box, rects, round(gap / scale), least / scale ** 2)
        shapes[key] = free.rects()
        areas[name] = free.area() * scale ** 2
    return shapes, areas, (box[2] - box[0]) * (box[3] - box[1]) * scale ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m filcoil.fillblock",
                                     description="Write drawn cells with fill blockage for chip assembly")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--layout", type=Path, default=LAYOUT, help="folder of CELL.gds")
    parser.add_argument("--out", type=Path, help=f"folder of the blocked cells (default LAYOUT/{BLOCKED})")
    args = parser.parse_args(argv)
    out = args.out or args.layout / BLOCKED

    for cell in args.cells:
        path = args.layout / f"{cell}.gds"
        try:
            layout = gds.read(path)
            if layout.top != cell:
                raise gds.GdsError(f"{path}: top cell is {layout.top}")
            shapes, areas, total = blockage(layout)
            out.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, out / path.name)
            gds.add_to_top(out / path.name, shapes)
        except (gds.GdsError, OSError) as error:
            print(f"fillblock: error: {error}", file=sys.stderr)
            return 2
        blocked = ", ".join(f"{name} {area:.0f}" for name, area in areas.items())
        print(f"fillblock: {out / path.name}: of {total:.0f} um2, blocked {blocked} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
