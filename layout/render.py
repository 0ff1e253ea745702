import os
import sys

import klayout.lay as lay

source, target = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2, 2)
height = round(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(target, width, height)
