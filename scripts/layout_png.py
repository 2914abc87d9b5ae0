# ============================================================================
# layout_png.py  Writes the PNG picture of a drawn cell
# ============================================================================
# Generates doc/CELL.png from the GDS that `make layout` writes, with the
# kit's layer colours.

import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py CELL.gds OUT.png")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"layout_png.py: no file {source}")

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(source)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, 900, 900)
print(f"layout_png.py: {target}")
