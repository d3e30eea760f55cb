"""Renders the drawn core to a PNG for the documentation, in the kit's own layer colours. Python, because
KLayout has no Tcl interface."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
shown = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM", "NWell"}

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props("/".join([sys.argv[3], "libs.tech/klayout/tech/sg13g2.lyp"]))
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = node.name.split(".")[0] in shown and node.source.endswith("/0@1")
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
extent = view.cellview(0).cell.dbbox()
width = 480
view.save_image_with_options(png, width, int(width * extent.height() / extent.width()), 0, 0, 0, extent, False)
