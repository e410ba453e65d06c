"""Picture of the drawn slice for docs/: the GDS that `make layout` built, in the kit's colours.

$PYTHON_EXE layout/umars_slice_png.py build/layout/umars_slice.gds docs/umars_slice.png
"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
# the slice is tall and narrow: 12 um by about 37 um, 4 px a 0.1 um
view.save_image(png, 480, 1480)
print(f"wrote {png} from {gds}")
