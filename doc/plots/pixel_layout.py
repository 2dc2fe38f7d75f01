# Draws doc/plots/pixel_layout.png, the pixel layout, from build/layout/begzone_pixel.gds
import os
import sys

import klayout.lay as lay

GDS = "build/layout/begzone_pixel.gds"
PNG = "doc/plots/pixel_layout.png"
PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Drawn layers to show, as GDS layer and datatype
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diffusion
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # local interconnect
    (68, 20),  # metal1
    (69, 20),  # metal2
    (70, 20),  # metal3
    (71, 20),  # metal4
    (89, 44),  # MIM top plate
}

# Check the inputs
if not os.path.exists(GDS):
    sys.exit(f"pixel_layout: {GDS} is missing; run make layout first")
if not os.path.exists(PROPERTIES):
    sys.exit(f"pixel_layout: no layer properties at {PROPERTIES}; set PDK_ROOT")

# Load the layout with the kit's colours
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

# Hide implants, markers and labels
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    shown = (node.source_layer, node.source_datatype) in SHOWN
    node.visible = shown
    view.set_layer_properties(layers, node)
    layers.next()
view.set_config("text-visible", "false")
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Write the picture
print(f"pixel_layout: drawing {GDS}")
view.save_image(PNG, 1400, 760)
print(f"pixel_layout: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
