import os
import sys

import klayout.db as db
import klayout.lay as lay

# both cells side by side under one top cell, coloured with the kit's layer properties
root = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(root, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
output = sys.argv[1] if len(sys.argv) > 1 else "doc/apcore.png"

layout = db.Layout()
top = layout.create_cell("apcore")
x = 0
for name in ("bias_mirrors", "allpass_core"):
    source = db.Layout()
    source.read(f"build/gds/{name}.gds")
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 10000
layout.write("build/gds/apcore_plot.gds")

view = lay.LayoutView()
view.load_layout("build/gds/apcore_plot.gds", True)
view.load_layer_props(properties, True)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image_with_options(output, 1600, 700, 0, 0, 0, db.DBox(), False)
