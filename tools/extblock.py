"""Add EXTBlock (111/0) to the rppd cells of a GDS that Magic wrote.

Magic draws no EXTBlock for rppd, and the kit's decks need it to see the
resistor.  The layer is drawn as Magic's own output style describes it: the
resistor's poly (GatPoly and PolyRes) grown by 0.18 um, with gaps under
0.31 um closed.
"""
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
grow = int(round(0.18 / layout.dbu))
close = int(round(0.155 / layout.dbu))
for cell in layout.each_cell():
    if not cell.name.startswith("rppd_"):
        continue
    region = db.Region(cell.shapes(poly)) + db.Region(cell.shapes(body))
    region = region.merged().sized(grow).sized(close).sized(-close)
    cell.shapes(block).clear()
    cell.shapes(block).insert(region)
layout.write(path)
