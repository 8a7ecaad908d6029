# Layout picture
#
# Renders a GDS with the kit's layer colours: python3 layout/plot.py GDS PNG

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1000, 700)
print(f"plot.py: wrote {png}, {os.path.getsize(png) // 1024} kB")
