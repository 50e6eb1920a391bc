# ----------------------------------------------------------------------
# plot.py    PNG of a GDS with the kit's layer colours
# ----------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

source, target = sys.argv[1:3]
view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# hide implants, blocks and marker layers, which cover the devices
hidden = {"pSD", "nSD", "EXTBlock", "SalBlock", "TRANS", "HeatTrans", "HeatRes", "PolyRes",
          "RES", "Substrate", "TEXT", "EmWind", "Activ.mask", "nSD.block"}
for layer in view.each_layer():
    label = (layer.name or "").split(" ")[0]
    if label.split(".")[0] in hidden or label in hidden or label.endswith(".pin"):
        layer.visible = False

box = view.active_cellview().cell.dbbox()
height = 1400
width = int(height * box.width() / box.height())
view.zoom_box(box.enlarged(2.0, 2.0))
view.save_image(target, width, height)
