"""Picture of the routed control logic for the documents: python flow/plot.py GDS PNG"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 700
HEIGHT_PX = 700

# Only the routing is drawn, because the cells' own layers at this scale turn into noise
# and a PNG of several hundred kB.
SHOWN = {"met1", "met2", "met3", "met4", "met5", "prBoundary"}


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(path):
        sys.exit(f"plot: no layer properties at {path}")
    return path


def draw(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    shown = 0
    for layer in view.each_layer():
        visible = layer.name.split(".")[0].split(" ")[0] in SHOWN
        layer.visible = visible
        shown += visible
    if shown == 0:
        sys.exit("plot: the layer properties name none of the routing layers")
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: plot.py GDS PNG")
    gds, png = argv
    if not os.path.isfile(gds):
        sys.exit(f"plot: {gds} is missing; the flow bench of a whole signoff run writes it")
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    draw(gds, png, layer_properties())


if __name__ == "__main__":
    main(sys.argv[1:])
