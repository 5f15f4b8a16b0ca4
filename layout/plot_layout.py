# ============================================================================
# plot_layout.py         Picture of the drawn core for the datasheet
# ============================================================================
"""Run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG"""

import os

import pya

LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYERS))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 770)  # noqa: F821
print(f"wrote {png}")  # noqa: F821
