# cayda_array_png.py -- generates docs/cayda_array.png, the picture of the drawn array: the GDS
# that layout/cayda_array.tcl writes (build/layout/cayda_array.gds), all layers, in the kit's
# KLayout colours ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp).
#
#   make layout-png
#   (klayout -zz -r layout/cayda_array_png.py -rd gds=build/layout/cayda_array.gds -rd png=docs/cayda_array.png)
#
# KLayout's batch mode sets the variables gds and png from -rd.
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
# 1600 x 400 pixels holds the block's 4.6 : 1 outline with a margin; 2x oversampling for thin lines
view.save_image_with_options(png, 1600, 400, 0, 0, 0, pya.DBox(), False)
print("wrote %s" % png)
