#!/usr/bin/env python3
"""Picture of the drawn strobe-path cells, generated from build/layout/*.gds with KLayout."""

import glob
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OUTPUT = os.path.join(ROOT, "doc", "plots", "strobe_layout.png")
WIDTH = 1600
GAP_UM = 6.0


def main():
    paths = sorted(glob.glob(os.path.join(ROOT, "build", "layout", "*.gds")))
    if not paths:
        sys.exit("no layout in build/layout: run make layout first")
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

    # stack the cells at one scale, widest at the bottom
    layout = db.Layout()
    tops = []
    for path in paths:
        name = os.path.splitext(os.path.basename(path))[0]
        layout.read(path)
        cell = layout.cell(name)
        if cell is None:
            sys.exit(f"{path} holds no cell {name}")
        tops.append(cell)
    tops.sort(key=lambda cell: -cell.dbbox().width())
    sheet = layout.create_cell("strobe_path_cells")
    y = 0.0
    for cell in tops:
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, -box.left, y - box.bottom)
        sheet.insert(db.DCellInstArray(cell.cell_index(), shift))
        y += box.height() + GAP_UM

    staged = OUTPUT + ".gds"
    layout.write(staged, db.SaveLayoutOptions())
    try:
        view = lay.LayoutView()
        view.load_layout(staged, True)
        view.load_layer_props(properties)
        view.max_hier()
        view.zoom_fit()
        extent = sheet.dbbox()
        height = int(WIDTH * extent.height() / extent.width()) + 40
        view.save_image_with_options(OUTPUT, WIDTH, height, 0, 1, 0, extent.enlarged(1.0, 1.0), False)
    finally:
        os.remove(staged)
    print(f"wrote {os.path.relpath(OUTPUT, ROOT)} from {', '.join(os.path.relpath(p, ROOT) for p in paths)}")


if __name__ == "__main__":
    main()
