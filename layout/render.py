"""afe_core layout picture."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/afe_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/afe_core.png"
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Render with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 1400, 760)
print("wrote", png)
