# ----------------------------------------------------------------------------
# plot.py : PNG of the drawn cells side by side
# ----------------------------------------------------------------------------
# gds (a comma-separated list), png and work (a scratch GDS) come from -rd

import os

import pya

LAYER_PROPERTIES = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH            = 1600
HEIGHT           = 900
GAP_UM           = 20.0

# each cell placed right of the last, bottoms aligned
sheet = pya.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("drawn_cells")
x = 0
for path in gds.split(","):
    source = pya.Layout()
    source.read(path)
    cell = source.top_cell()
    copy = sheet.create_cell(cell.name)
    copy.copy_tree(cell)
    box = copy.bbox()
    top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(GAP_UM / sheet.dbu)
sheet.write(work)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(work, True)
view.load_layer_props(os.path.expandvars(LAYER_PROPERTIES))
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
