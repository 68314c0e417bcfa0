# Picture of a GDS in the kit's layer colours, 1200 pixels wide
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layer_props)
view.max_hier()
box = view.cellview(0).cell.dbbox().enlarged(2, 2)
view.zoom_box(box)
width = 1200
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
