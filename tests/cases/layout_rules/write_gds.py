#!/usr/bin/env python3
# Writes a test layout from lines on stdin: "box LAYER/DATATYPE X1 Y1 X2 Y2" (um),
# "cell NAME" to draw into another cell and "place NAME X Y" to place one.

import sys

import klayout.db as db


def main(path, top_name):
    layout = db.Layout()
    layout.dbu = 0.001
    current = layout.create_cell(top_name)

    def cell(name):
        found = layout.cell(name)
        return found if found is not None else layout.create_cell(name)

    for number, line in enumerate(sys.stdin, 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "box" and len(words) == 6:
            layer, datatype = (int(part) for part in words[1].split("/"))
            x1, y1, x2, y2 = (float(word) for word in words[2:])
            current.shapes(layout.layer(layer, datatype)).insert(db.DBox(x1, y1, x2, y2))
        elif words[0] == "cell" and len(words) == 2:
            current = cell(words[1])
        elif words[0] == "place" and len(words) == 4:
            child = cell(words[1])
            shift = db.DCplxTrans(float(words[2]), float(words[3]))
            current.insert(db.DCellInstArray(child.cell_index(), shift))
        else:
            sys.exit(f"write_gds: line {number} not understood: {line.strip()}")

    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: write_gds.py GDS TOPCELL < boxes")
    main(sys.argv[1], sys.argv[2])
