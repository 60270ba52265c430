# ------------------------------------------------------------------------------
# layout_png.py  picture of the drawn core for the datasheet
# ------------------------------------------------------------------------------
# $PYTHON_EXE doc/plots/layout_png.py [build/layout/ldo_core.gds] [doc/plots/ldo_core_layout.png]
# Writes the PNG from the GDS of make layout, in the kit's layer colours.

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/ldo_core_layout.png"
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only: wells, diffusion, poly, local interconnect, metals 1-4, MIM
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.zoom_fit()
view.save_image(png, 1000, 800)
print(f"wrote {png}")
