#!/usr/bin/env python3
"""Renders the drawn DAC and decoupling array side by side into a small PNG."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")


def main(dac_path, decap_path, png_path):
    layout = db.Layout()
    layout.read(dac_path)
    dac = layout.top_cells()[0]
    decap_layout = db.Layout()
    decap_layout.read(decap_path)
    decap_source = decap_layout.top_cells()[0]

    core = layout.create_cell("core")
    core.insert(db.CellInstArray(dac.cell_index(), db.Trans()))
    decap = layout.create_cell("decap")
    decap.copy_tree(decap_source)
    gap = int(20 / layout.dbu)
    shift = dac.bbox().right + gap - decap.bbox().left
    core.insert(db.CellInstArray(decap.cell_index(), db.Trans(db.Vector(shift, dac.bbox().bottom - decap.bbox().bottom))))

    merged = png_path + ".gds"
    layout.write(merged)
    view = lay.LayoutView()
    view.load_layout(merged, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.cellview(0).set_cell_name("core")
    view.zoom_fit()
    view.save_image(png_path, 1100, 360)
    os.remove(merged)
    print(f"{png_path}: {os.path.getsize(png_path) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:4])
