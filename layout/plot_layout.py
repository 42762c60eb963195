# ------------------------------------------------------------------------------
# plot_layout.py  picture of the coarse DAC layout for the datasheet
# ------------------------------------------------------------------------------
# klayout -zz -r layout/plot_layout.py, after make layout
import os

import pya

BUILD  = os.environ.get("OUT", "build/layout")
FIGURE = "doc/figures/coarse_layout.png"
LYP    = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# both cells side by side, op-amp to the right of the array
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("coarse_dac")
x = 0.0
for name in ("coarse_array", "coarse_opamp"):
    part = pya.Layout()
    part.read(os.path.join(BUILD, name + ".gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 10.0

# wells, diffusion, poly and the first three metals only
view = pya.LayoutView()
view.load_layer_props(LYP)
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell_name = "coarse_dac"
view.load_layer_props(LYP)
shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0)}
for props in view.each_layer():
    props.visible = (props.source_layer, props.source_datatype) in shown
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(FIGURE, 480, 800)
print(f"wrote {FIGURE}")
