# Generates the committed layout pictures (layout/CELL.png) from the built GDS.
# klayout -zz -r scripts/layout_png.py -rd gds=build/layout/CELL.gds -rd png=layout/CELL.png
import os
import pya

layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, False)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

# Height follows the cell's aspect ratio.
box = view.active_cellview().cell.dbbox()
width = 480
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, pya.DBox(), False)
