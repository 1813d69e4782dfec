import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "build", "layout", "notch_core.gds")
TARGET = os.path.join(ROOT, "doc", "notch_core_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# Only the layers that show the floorplan; via arrays and implants would hide it.
SHOWN = {"64/20", "65/20", "66/20", "68/20", "69/20", "70/20", "71/20", "72/20", "89/44", "86/20"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(sys.argv[1] if len(sys.argv) > 1 else SOURCE, True)
view.load_layer_props(PROPERTIES)
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    source = node.source.split("@")[0]
    node.visible = source in SHOWN
    layers.next()
view.max_hier()
view.zoom_fit()
view.save_image(sys.argv[2] if len(sys.argv) > 2 else TARGET, 1000, 1000)
