import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Keep the picture small by rendering at the size it is shown.
box = view.active_cellview().cell.dbbox()
width = 700
view.save_image_with_options(png, width, round(width * box.height() / box.width()), 0, 0, 0, db.DBox(), False)
