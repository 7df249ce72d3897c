# The drawn core (amp, fvf and mirror side by side) as one small PNG, through KLayout's own layout view.
# usage: $PYTHON_EXE scripts/layout_png.py OUT.png CELL.gds ...
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_LAYERS = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: layout_png.py OUT.png CELL.gds ...")
    out, inputs = argv[1], argv[2:]

    core = db.Layout()
    top = core.create_cell("core")
    x = 0
    for path in inputs:
        block = db.Layout()
        block.read(path)
        source = block.top_cell()
        cell = core.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(10 / core.dbu)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(core, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], PDK_LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 380)


if __name__ == "__main__":
    main(sys.argv)
