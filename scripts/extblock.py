# ============================================================================
# extblock.py  Adds EXTBlock over rppd bodies in a Magic GDS
# ============================================================================
# Magic writes rppd without EXTBlock (111/0), so the kit's extraction sees no
# resistor. Each resistor (its poly merged with PolyRes) is grown by Rppd.d
# and added as EXTBlock in the top cell.

import sys

import klayout.db as db

if len(sys.argv) != 3:
    sys.exit("usage: extblock.py IN.gds OUT.gds")
source, target = sys.argv[1:]

layout = db.Layout()
layout.read(source)
top = layout.top_cell()

gatpoly  = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
polyres  = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
if polyres.is_empty():
    sys.exit(f"extblock.py: no PolyRes in {source}")

bodies = (gatpoly + polyres).merged().interacting(polyres).sized(180)
top.shapes(layout.layer(111, 0)).insert(bodies)
layout.write(target)
print(f"extblock.py: {bodies.count()} EXTBlock shapes in {target}")
