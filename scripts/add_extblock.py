"""Add the EXTBlock marker (111/0) that Magic leaves out of every rppd cell of a GDS, in place."""
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
psd = layout.layer(14, 0)
salblock = layout.layer(28, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.shapes(psd)) + db.Region(cell.shapes(salblock))
        cell.shapes(extblock).insert(region.merged())
layout.write(sys.argv[1])
