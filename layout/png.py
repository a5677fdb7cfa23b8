# Layout picture for the datasheet: a GDS drawn with the kit's layer colours, 400 px wide.
# Usage: $PYTHON_EXE layout/png.py LAYOUT.gds OUT.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: png.py LAYOUT.gds OUT.png")
gds, png = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"png.py: no layout at {gds}")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()

# fill and cell frames
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

width = 400
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height} px)")
