# ----------------------------------------------------------------------------
# gvs_core_layout.py   picture of the drawn core for the datasheet
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gvs_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/gvs_core_layout.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 600)
print(f"wrote {png}")
