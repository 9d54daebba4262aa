"""Pictures of the array layout: klayout -zz -r layout/render.py -rd gds=FILE -rd folder=DIR

Needs KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout for the kit's layer colours.
"""

import os

import pya

gds = globals().get("gds", "build/layout/twinport_array.gds")
folder = globals().get("folder", "doc")
colours = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(colours)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

layout = view.active_cellview().layout()
for name, width, height in [("twinport_bitcell", 560, 280), ("twinport_array", 720, 370)]:
    view.active_cellview().cell = layout.cell(name)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(folder, f"{name}_layout.png"), width, height)
