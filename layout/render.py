"""Renders a GDS cell to PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 1000
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()
if len(sys.argv) > 7:
    import klayout.db as db
    view.zoom_box(db.DBox(*map(float, sys.argv[4:8])))
else:
    view.zoom_fit()
width = size
box = view.box()
height = max(1, round(size * box.height() / box.width()))
view.save_image(target, width, height)
