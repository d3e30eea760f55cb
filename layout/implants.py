"""Adds the resistor implants that Magic's GDS leaves out: EXTBlock (111/0) over every rppd and rhigh,
and nSD (7/0) over every rhigh, equal to its pSD (Rhi.b). Python, because KLayout has no Tcl interface."""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
margin = int(round(0.18 / layout.dbu))

for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = db.Region(cell.shapes(poly)).bbox()
    cell.shapes(extblock).insert(body.enlarged(margin, margin))
    if kind == "rhigh":
        cell.shapes(nsd).insert(db.Region(cell.shapes(psd)))

layout.write(path)
