# draws build/gds/core.gds into build/datasheet/core_layout.png, which tools/datasheet.py turns
# into doc/img/core_layout.png; run under a python that has klayout, for example
# $PYTHON_EXE doc/plots/layout_png.py
import os

import klayout.db as db
import klayout.lay as lay

root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
gds = os.path.join(root, "build", "gds", "core.gds")
png = os.path.join(root, "build", "datasheet", "core_layout.png")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(pdk + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.max_hier()

# the layers that show the floorplan; fill and markers stay hidden
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (36, 0), (67, 0), (126, 0), (134, 0), (31, 0), (128, 0)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs(os.path.dirname(png), exist_ok=True)
view.save_image(png, 720, 730)
print(png)
