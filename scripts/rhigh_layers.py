# Add the nSD and EXTBlock layers that Magic leaves off IHP rhigh resistors, drawn as the
# kit's rhigh PCell draws them: the body and its poly heads grown by 0.18 um, with
# EXTBlock also covering the body's SalBlock.
# Usage: $PYTHON_EXE scripts/rhigh_layers.py LAYOUT.gds

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
SALBLOCK = (28, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
MARGIN_UM = 0.18

if len(sys.argv) != 2:
    sys.exit("usage: rhigh_layers.py LAYOUT.gds")
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
margin = round(MARGIN_UM / layout.dbu)


def layer(spec):
    return layout.layer(*spec)


bodies_seen = 0
cells_seen = 0
for cell in layout.each_cell():
    bodies = db.Region(cell.shapes(layer(POLYRES)))
    if bodies.is_empty():
        continue
    poly = db.Region(cell.shapes(layer(GATPOLY)))
    salblock = db.Region(cell.shapes(layer(SALBLOCK)))
    nsd = db.Region()
    extblock = db.Region()
    for body in bodies.each():
        body_region = db.Region(body)
        heads = poly.interacting(body_region)
        if heads.count() != 2:
            sys.exit(f"rhigh_layers: {cell.name}: a resistor body with {heads.count()} poly heads")
        outline = db.Region((body_region + heads).bbox()).sized(margin)
        nsd += outline
        extblock += outline + salblock.interacting(body_region)
        bodies_seen += 1
    cells_seen += 1
    nsd -= db.Region(cell.shapes(layer(NSD)))
    extblock -= db.Region(cell.shapes(layer(EXTBLOCK)))
    cell.shapes(layer(NSD)).insert(nsd.merged())
    cell.shapes(layer(EXTBLOCK)).insert(extblock.merged())

if bodies_seen == 0:
    sys.exit(f"rhigh_layers: no rhigh body in {path}")
layout.write(path)
print(f"rhigh_layers: {bodies_seen} rhigh bodies in {cells_seen} cells of {path}")
