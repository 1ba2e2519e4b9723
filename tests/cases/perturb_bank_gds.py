"""Writes a copy of a bank cell's GDS with one layer changed, for the bank layout tests.

usage: perturb_bank_gds.py IN.gds CELL OUT.gds drop LAYER DATATYPE
       perturb_bank_gds.py IN.gds CELL OUT.gds widen LAYER DATATYPE NM
       perturb_bank_gds.py IN.gds CELL OUT.gds clear LAYER DATATYPE

The cell is flattened. Of the merged shapes on the layer, the one that
reaches furthest right (then highest) is removed (drop) or has its right
edge moved out by NM (widen); clear removes the whole layer.
"""
import sys

import klayout.db as db


def main(source, name, target, mode, layer_number, datatype, grow=None):
    layout = db.Layout()
    layout.read(source)
    top = layout.cell(name)
    top.flatten(True)
    layer = layout.layer(int(layer_number), int(datatype))
    shapes = db.Region(top.shapes(layer)).merged()
    pieces = sorted(shapes.each(), key=lambda piece: (piece.bbox().right, piece.bbox().top))
    if not pieces:
        sys.exit(f"no shape on {layer_number}/{datatype} in {name}")
    last = db.Region(pieces[-1])
    if mode == "drop":
        changed = shapes - last
    elif mode == "widen":
        box = last.bbox()
        step = round(float(grow) * 1e-3 / layout.dbu)
        changed = shapes + db.Region(db.Box(box.left, box.bottom, box.right + step, box.top))
    elif mode == "clear":
        changed = db.Region()
    else:
        sys.exit(f"unknown mode {mode}")
    top.shapes(layer).clear()
    top.shapes(layer).insert(changed.merged())
    layout.write(target)


if __name__ == "__main__":
    if len(sys.argv) not in (7, 8):
        sys.exit(__doc__.strip())
    main(*sys.argv[1:])
