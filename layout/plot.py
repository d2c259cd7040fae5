# ==============================================================================
# plot.py : picture of a layout for the datasheet
# ==============================================================================

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# Implants, wells and markers hide the devices, so only the masks that carry
# current are shown.
shown = {(65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (68, 5), (69, 5), (70, 5),
         (71, 5)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.save_image_with_options(png, 640, 700, 1, 2)
