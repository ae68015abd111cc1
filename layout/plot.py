"""Generates a layout plot from built GDS files; several files are drawn side by side."""
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

SPACING_UM = 10.0


def side_by_side(gds_files, path):
    target = db.Layout()
    target.dbu = 0.001
    top = target.create_cell("CELLS")
    x = 0
    for gds in gds_files:
        source = db.Layout()
        source.read(gds)
        if abs(source.dbu - target.dbu) > 1e-9:
            sys.exit(f"{gds} has a database unit of {source.dbu}, not {target.dbu}")
        cell = source.top_cell()
        copy = target.create_cell(cell.name)
        copy.copy_tree(cell)
        box = copy.bbox()
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(SPACING_UM / target.dbu)
    target.write(path)


def main(gds_files, png, width=900):
    with tempfile.TemporaryDirectory() as folder:
        gds = gds_files[0]
        if len(gds_files) > 1:
            gds = os.path.join(folder, "cells.gds")
            side_by_side(gds_files, gds)
        view = lay.LayoutView()
        view.load_layout(gds, 0)
        box = view.cellview(0).layout().top_cell().dbbox()
        height = int(min(800, max(300, width * 1.15 * box.height() / box.width())))
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot.py LAYOUT.gds [LAYOUT.gds ...] OUTPUT.png")
    main(sys.argv[1:-1], sys.argv[-1])
