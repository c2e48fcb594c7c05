import os

import pya

WIDTH = 1200

view = pya.LayoutView()
view.load_layout(gds, False)  # noqa: F821, gds and png come from klayout -rd
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)  # noqa: F821
