import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
out = sys.argv[2] if len(sys.argv) > 2 else "doc/core.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# both cells side by side in one view
core = db.Layout()
top = core.create_cell("core")
x = 0.0
for name in ("ccpump", "auxpump"):
    part = db.Layout()
    part.read(os.path.join(gds, name + ".gds"))
    cell = core.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

# only the layers that show the floorplan
shown = {(64, 18), (64, 20), (65, 20), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(core)
view.load_layer_props(lyp)
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in shown
view.select_cell(view.cellview(index).layout().cell("core").cell_index(), index)
view.max_hier()
view.zoom_fit()
view.save_image(out, 1000, 500)
