# Picture of a GDS in the kit's layer colours: gds_png.py GDS PNG [WIDTH] [--no-fill]
import os
import sys

import klayout.lay as lay

args = [arg for arg in sys.argv[1:] if arg != "--no-fill"]
hide_fill = "--no-fill" in sys.argv[1:]
if len(args) not in (2, 3):
    sys.exit("usage: gds_png.py GDS PNG [WIDTH] [--no-fill]")
gds, png = args[0], args[1]
width = int(args[2]) if len(args) == 3 else 1200
layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layer_props)
view.max_hier()

# the kit's filler shapes are on datatype 22
if hide_fill:
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.source_datatype == 22:
            node.visible = False
            view.set_layer_properties(layers, node)
        layers.next()

box = view.cellview(0).cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
