# Layout pictures of the synapse, the multiplier and row5_hold from the GDS that gds.tcl writes
#
# run: $PYTHON_EXE doc/pictures/layout.py

import os
import sys
import pya

GDS_DIR = "build/pictures"
PICTURE_DIR = "doc/pictures"
LONG_SIDE = {"synapse": 900, "multiplier": 1200, "row5_hold": 1600}
MARGIN = 8

# implants, thick-oxide marker, area and boundary layers, labels and pins
HIDDEN = {(75, 20), (93, 44), (94, 20), (95, 20), (125, 20), (235, 4)}
HIDDEN_LAYERS = {81}
HIDDEN_DATATYPES = {5, 16}


def hidden(node):
    layer, datatype = node.source_layer, node.source_datatype
    return (layer, datatype) in HIDDEN or layer in HIDDEN_LAYERS or datatype in HIDDEN_DATATYPES


def fail(message):
    print(f"pictures: {message}", file=sys.stderr)
    sys.exit(1)


def draw(cell, properties):
    source = os.path.join(GDS_DIR, f"{cell}.gds")
    target = os.path.join(PICTURE_DIR, f"layout_{cell}.png")
    if not os.path.isfile(source):
        fail(f"{source} is missing (run doc/pictures/gds.tcl in Magic)")

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(source, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    if top is None or top.bbox().empty():
        fail(f"{source} holds no shapes")
    view.load_layer_props(properties, True)

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if hidden(node):
            node.visible = False
        layers.next()

    view.max_hier()
    box = top.dbbox()
    scale = (LONG_SIDE[cell] - 2 * MARGIN) / max(box.width(), box.height())
    width = round(box.width() * scale) + 2 * MARGIN
    height = round(box.height() * scale) + 2 * MARGIN
    view.zoom_fit()
    view.save_image_with_options(target, width, height, 0, 2, 0, pya.DBox(), False)
    if not os.path.isfile(target) or os.path.getsize(target) == 0:
        fail(f"no picture written for {cell}")
    print(f"pictures: wrote {target} ({width} x {height} px, {os.path.getsize(target) // 1024} kB)")


def main():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk_root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        fail(f"{properties} is missing")
    for cell in LONG_SIDE:
        draw(cell, properties)


main()
