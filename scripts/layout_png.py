# Writes a small PNG of a drawn GUSMIR leaf from its GDS, for the README and the datasheet.
# Run by `make pngs` (klayout in batch): klayout -z -nc -rx -r scripts/layout_png.py -rd gds=... -rd png=...
import pya as lay

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
import os
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
