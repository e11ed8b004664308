import sys

import klayout.db as db

# magic writes rppd and rhigh without the tip and halo block, and rhigh without its n+ implant
POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
NSD = (7, 0)
GROW_UM = 0.18

layout = db.Layout()
layout.read(sys.argv[1])
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = db.Region()
    for layer in (POLY, POLYRES):
        body += db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    grown = body.sized(round(GROW_UM / layout.dbu))
    cell.shapes(layout.layer(*EXTBLOCK)).insert(grown)
    if kind == "rhigh":
        cell.shapes(layout.layer(*NSD)).insert(grown)
layout.write(sys.argv[1])
