# Ring layout picture
#
# Run with: klayout -zz -rd gds=build/gds/ring.gds -rd png=doc/plots/ring_layout.png -r layout/picture.py
import os

import pya

# Load the drawing with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Fit the cell and write a small picture
view.zoom_fit()
view.save_image(png, 900, 280)
print(f"wrote {png}")
