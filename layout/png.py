import os

import pya

# doc/core_layout.png from build/layout/core.gds, in the kit's layer colours
view = pya.LayoutView()
view.load_layout("build/layout/core.gds", True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox()
view.zoom_fit()
view.save_image("doc/core_layout.png", 1000, round(1000 * box.height() / box.width()))
