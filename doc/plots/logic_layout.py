#!/usr/bin/env python3
"""Picture of the routed wiltap_ctrl, generated from the flow's GDS (make flow) with KLayout."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GDS = os.path.join(ROOT, "build", "flow", "results", "sky130hd", "wiltap_ctrl", "base", "6_final.gds")
OUTPUT = os.path.join(ROOT, "doc", "plots", "logic_layout.png")
WIDTH = 640
# routing metals and their vias only, so the picture shows the wiring rather than the cells
SHOWN = {"met1.drawing", "met2.drawing", "met3.drawing", "met4.drawing", "met5.drawing",
         "via.drawing", "via2.drawing", "via3.drawing", "via4.drawing"}


def main(argv):
    path = argv[1] if len(argv) > 1 else GDS
    if not os.path.isfile(path):
        sys.exit(f"no layout at {path}: run make flow first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(properties)
    layers = view.begin_layers()
    while not layers.at_end():
        entry = layers.current()
        entry.visible = entry.name.split()[0] in SHOWN
        view.set_layer_properties(layers, entry)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    extent = view.active_cellview().cell.dbbox()
    height = int(WIDTH * extent.height() / extent.width())
    view.save_image_with_options(OUTPUT, WIDTH, height, 0, 1, 0, extent.enlarged(1.0, 1.0), False)
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)} from {os.path.relpath(path, ROOT)}")


if __name__ == "__main__":
    main(sys.argv)
