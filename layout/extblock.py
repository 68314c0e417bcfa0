# Add EXTBlock (111/0) over every rppd, which Magic leaves out of its GDS
import sys

import klayout.db as db

path = sys.argv[1]
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
marker = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if marker.is_empty():
    sys.exit(f"{path}: no rppd marker (128/0) found")
block = (poly.interacting(marker) + marker).merged().sized(180).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(path)
print(f"{path}: EXTBlock over {block.count()} resistor(s)")
