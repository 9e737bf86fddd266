# Writes doc/gm_cell_layout.png from build/layout/gm_cell.gds (made by layout/gm_cell.tcl).
# Run: klayout -zz -r layout/gm_cell_png.py [-rd gds=...] [-rd png=...]
import os

import pya

gds = globals().get("gds", "build/layout/gm_cell.gds")
png = globals().get("png", "doc/gm_cell_layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# drawing layers only: implants, markers and pins hide the devices at this scale
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 44), (67, 44), (68, 44), (69, 44),
         (68, 5), (69, 5), (70, 5)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.active_cellview().cell.dbbox()
height = 600
view.save_image(png, round(height * box.width() / box.height()), height)
print(f"{png}: {box.width():.2f} x {box.height():.2f} um from {gds}")
