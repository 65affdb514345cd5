# A GDS file as a PNG in the kit's colours (klayout -zz -rd gds=FILE -rd png=FILE -r layout/picture.py)
import os

import pya

pixels = int(globals().get("width", "900"))
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide marker and text layers that clutter a small picture
hidden = {(63, 0), (51, 0), (40, 0), (129, 0)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    iterator.next()

# the longer side gets the pixels, so a tall cell stays a small file
box = view.active_cellview().layout().top_cell().dbbox()
scale = pixels / max(box.width(), box.height())
view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.01))
view.save_image(png, max(1, int(box.width() * scale)), max(1, int(box.height() * scale)))
