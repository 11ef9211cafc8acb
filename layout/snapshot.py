"""Writes a PNG of a GDS file with the kit's layer colours.

    klayout -zz -r layout/snapshot.py -rd gds=IN.gds -rd png=OUT.png [-rd width=900]
"""

import os

import pya

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  given with -rd
view.load_layer_props(os.path.join(KLAYOUT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
size = int(globals().get("width", 900))
(box := view.box())
height = int(size * box.height() / box.width())
view.save_image_with_options(png, size, height, 0, 0, 0, pya.DBox(), False)  # noqa: F821
