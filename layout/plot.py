"""Pictures of the drawn blocks for the documents: python layout/plot.py GDS_FOLDER PNG_FOLDER CELL..."""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 900
HEIGHT_PX = 700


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
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, WIDTH_PX, HEIGHT_PX)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: plot.py GDS_FOLDER PNG_FOLDER CELL...")
    source, target, cells = argv[0], argv[1], argv[2:]
    properties = layer_properties()
    os.makedirs(target, exist_ok=True)
    for cell in cells:
        gds = os.path.join(source, f"{cell}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"plot: {gds} is missing; run make layout")
        draw(gds, os.path.join(target, f"layout_{cell}.png"), properties)


if __name__ == "__main__":
    main(sys.argv[1:])
