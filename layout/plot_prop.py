import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.box()
width = 1200
view.save_image(png, width, int(width * box.height() / box.width()))  # noqa: F821
