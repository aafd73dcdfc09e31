# Layout picture
# Run through make pictures, which gives KLayout a temporary folder of its own

import os

import pya

layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# write a small picture
view.save_image(png, 900, 600)
print(f"wrote {png}")
