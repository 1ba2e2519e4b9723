"""Writes a copy of a cell's GDS with one coil changed, for the layout tests.

usage: perturb_gds.py IN.gds CELL OUT.gds drop INNER OUTER
       perturb_gds.py IN.gds CELL OUT.gds widen INNER OUTER NM

The TopMetal2 inside the octagonal band between apothems INNER and OUTER
(um, about the coil centre at the origin) is removed (drop) or grown by NM
on each side (widen).
"""
import math
import sys

import klayout.db as db


def octagon(apothem, scale):
    corner = apothem * math.tan(math.pi / 8)
    points = [(-corner, -apothem), (-apothem, -corner), (-apothem, corner), (-corner, apothem),
              (corner, apothem), (apothem, corner), (apothem, -corner), (corner, -apothem)]
    return db.Region(db.Polygon([db.Point(round(x * scale), round(y * scale)) for x, y in points]))


def main(source, name, target, mode, inner, outer, grow=None):
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(name)
    top.flatten(True)
    layer = layout.layer(134, 0)
    metal = db.Region(top.shapes(layer)).merged()
    scale = 1 / layout.dbu
    band = octagon(outer, scale) - octagon(inner, scale)
    chosen = metal & band
    rest = metal - band
    if mode == "drop":
        changed = rest
    elif mode == "widen":
        changed = rest + chosen.sized(round(float(grow) * 1e-3 * scale))
    else:
        sys.exit(f"unknown mode {mode}")
    top.shapes(layer).clear()
    top.shapes(layer).insert(changed.merged())
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) not in (7, 8):
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4], float(sys.argv[5]), float(sys.argv[6]), *sys.argv[7:])
