"""PNG of a GDS file in the kit's layer colours (klayout -zz -r, with -rd gds=, png= and width=)."""

import os

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
source, target = gds, png  # noqa: F821  (given with -rd)
width = int(globals().get("width", 900))

view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
view.save_image_with_options(target, width, int(width * box.height() / box.width()), 0, 0, 0, box, False)
