# Layout picture
#
# Run with: klayout -zz -rd gds=build/gds/ring.gds -rd png=doc/plots/ring_layout.png -r layout/picture.py
import os
import sys

import pya

# Read the size in pixels and the layers to show (layers=68/20,69/20), all optional
width = int(globals().get("width", 900))
height = int(globals().get("height", 280))
shown = {tuple(int(number) for number in pair.split("/")) for pair in globals().get("layers", "").split(",") if pair}

# Load the drawing with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")

# Hide every layer that was not asked for
if shown:
    found = set()
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current().dup()
        pair = (properties.source_layer, properties.source_datatype)
        properties.visible = pair in shown
        found.add(pair)
        view.set_layer_properties(node, properties)
        node.next()

    # Refuse a layer the kit's list lacks, because the picture would silently leave it out
    missing = sorted(shown - found)
    if missing:
        print(f"picture: no layer {', '.join(f'{a}/{b}' for a, b in missing)} in the layer list", file=sys.stderr)
        sys.exit(1)

# Fit the cell and write a small picture
view.zoom_fit()
view.save_image(png, width, height)
print(f"picture: wrote {png} ({width} by {height}) from {gds}")
