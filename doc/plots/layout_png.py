# ==============================================================================
# layout_png.py -- generates the picture of the drawn core
# ==============================================================================
"""Render the core's GDS files side by side into one generated PNG.

Run with KLayout's Python: layout_png.py OUT.png ota.gds boostp.gds boostn.gds
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1600
HEIGHT_PX = 900
SPACING_UM = 10.0
HIDDEN = ("areaid", "text", "label", "pin", "blockage", "boundary", "prBoundary")


def merge(paths):
    """One layout holding every file's top cell, placed left to right."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for path in paths:
        if not os.path.isfile(path):
            raise SystemExit(f"layout_png: no file {path}")
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, x - box.left, -box.center().y)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + SPACING_UM
    return layout


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: layout_png.py OUT.png GDS...")
    out, paths = argv[1], argv[2:]
    layout = merge(paths)
    view = lay.LayoutView()
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    scratch = os.path.join(os.environ.get("TMPDIR", "/tmp"), f"core_layout_{os.getpid()}.gds")
    layout.write(scratch)
    view.load_layout(scratch, True)
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    for layer in view.each_layer():
        if any(word in layer.source.lower() or word in layer.name.lower() for word in HIDDEN):
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(out, WIDTH_PX, HEIGHT_PX, 0, 0, 0, db.DBox(), False)
    os.remove(scratch)


if __name__ == "__main__":
    main(sys.argv)
