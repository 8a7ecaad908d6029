# Layout picture
#
# Renders a GDS with the kit's layer colours: python3 layout/plot.py GDS PNG

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
HIDDEN = {63, 51, 52, 40}   # the PCells' text and thermal and substrate markers

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(LAYERS)
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source_layer in HIDDEN:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 640)
print(f"plot.py: wrote {png}, {os.path.getsize(png) // 1024} kB")
