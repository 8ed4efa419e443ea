# LNA core layout plot
import os
import sys

import pya

gds = globals().get("gds", "build/layout/lna_core.gds")
png = globals().get("png", "doc/plots/lna_core_layout.png")
width = int(globals().get("width", "1400"))
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

if not os.path.isfile(gds):
    print(f"plot_layout: {gds} does not exist; run make layout first", file=sys.stderr)
    sys.exit(1)

# load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# hide marker layers and the dense MIM via array
hidden = {(63, 0), (51, 0), (52, 0), (40, 0), (32, 0), (129, 0)}
layer = view.begin_layers()
while not layer.at_end():
    shown = layer.current()
    if (shown.source_layer, shown.source_datatype) in hidden:
        shown.visible = False
        view.set_layer_properties(layer, shown)
    layer.next()

# write the picture at the layout's aspect ratio
bounds = view.active_cellview().cell.dbbox()
height = max(200, int(width * bounds.height() / bounds.width()))
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, width, height)
print(f"plot_layout: wrote {png} ({width} x {height}) from {gds}")
