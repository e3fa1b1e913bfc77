# ---------------------------------------------------------------
# sha_core_png.py  picture of the sha_core layout, KLayout batch
# ---------------------------------------------------------------
# klayout -zz -rd gds=build/gds/sha_core.gds -rd png=doc/sha_core.png -r layout/sha_core_png.py
import os

import pya

SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (31, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set with -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# Plain fills keep the picture small, so only the layers that show the plan are drawn.
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    layer.dither_pattern = 1
    layer.transparent = True

view.zoom_fit()
view.save_image(png, 800, 1000)  # noqa: F821 (set with -rd)
