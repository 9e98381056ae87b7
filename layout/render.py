# Picture of a GDS with the kit's layer colours: klayout -zz -r layout/render.py -rd gds=IN -rd png=OUT
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  set by -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")

# hide markers that only clutter the picture
hidden = {(51, 0), (52, 0), (63, 0), (40, 0), (8, 2), (5, 2), (31, 2), (128, 0), (28, 0), (111, 0), (32, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

box = globals().get("box")
bbox = pya.DBox(*[float(v) for v in box.split(",")]) if box else view.active_cellview().cell.dbbox().enlarged(1, 1)
view.zoom_box(bbox)
# a tall cell is drawn at most 900 pixels high
width = int(globals().get("width", "1200"))
width = min(width, int(900 * bbox.width() / bbox.height()))
view.save_image(png, width, int(width * bbox.height() / bbox.width()))  # noqa: F821
