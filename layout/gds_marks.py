"""Adds the marks that Magic has no layer for to cells of a GDS file.

usage: gds_marks.py IN.gds OUT.gds MARKS CELL [MARKS CELL ...]

MARKS holds lines 'box LAYER DATATYPE X0 Y0 X1 Y1' and
'text LAYER DATATYPE STRING X Y', in um.
"""
import sys

import klayout.db as db


def mark(layout, marks, cell_name):
    cell = layout.cell(cell_name)
    if cell is None:
        sys.exit(f"gds_marks: no cell {cell_name} for the marks of {marks}")
    with open(marks) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        sys.exit(f"gds_marks: {marks} holds no marks")
    for number, words in enumerate(lines, 1):
        try:
            if words[0] == "box" and len(words) == 7:
                layer = layout.layer(int(words[1]), int(words[2]))
                x0, y0, x1, y1 = (float(word) for word in words[3:])
                cell.shapes(layer).insert(db.DBox(x0, y0, x1, y1))
            elif words[0] == "text" and len(words) == 6:
                layer = layout.layer(int(words[1]), int(words[2]))
                cell.shapes(layer).insert(db.DText(words[3], db.DTrans(float(words[4]), float(words[5]))))
            else:
                raise ValueError
        except ValueError:
            sys.exit(f"gds_marks: {marks} line {number} is not a mark: {' '.join(words)}")


def main(source, target, pairs):
    layout = db.Layout()
    layout.read(source)
    for marks, cell_name in zip(pairs[::2], pairs[1::2]):
        mark(layout, marks, cell_name)
    # No time stamps, so that every build of the same record is the same file
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(target, options)


if __name__ == "__main__":
    if len(sys.argv) < 5 or len(sys.argv) % 2 == 0:
        sys.exit(__doc__.strip())
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
