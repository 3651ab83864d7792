import sys

import klayout.db as db

# Magic writes its rppd cells without EXTBlock, which the kit needs to see a
# resistor, so the block is added over each bar's pSD.
path = sys.argv[1]
layout = db.Layout()
layout.read(path)
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd_"):
        region = db.Region(cell.shapes(psd))
        cell.shapes(extblock).insert(region.merged())
layout.write(path)
