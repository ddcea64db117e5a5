# cayda_array_png.py -- doc/cayda_array.png from the drawn array's GDS, in the kit's KLayout colours.
#   make layout-png
# KLayout's batch mode sets gds and png from -rd.
import os
import pya

lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if not os.path.isfile(gds):
    raise SystemExit("error: no layout at %s (run make layout)" % gds)

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# 2000 pixels wide, as tall as the block's aspect (about 3.8 : 1, its size follows the cascodes'
# wc and lc) with 5 % of margin
box = view.active_cellview().cell.dbbox()
height = int(round(2000 * box.height() / box.width() * 1.05))
view.save_image_with_options(png, 2000, height, 0, 0, 0, pya.DBox(), False)
print("wrote %s" % png)
