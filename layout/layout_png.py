import os

import pya

# klayout -zz -rd gds=... -rd png=... -r layout/layout_png.py
gds, png = globals()["gds"], globals()["png"]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# implants and markers hide the wiring at this scale
hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (81, 4), (81, 2), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    layer.next()

view.zoom_fit()
view.save_image(png, 1000, 700)
