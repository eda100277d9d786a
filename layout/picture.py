#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

KIT_LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(source, target, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(str(KIT_LAYERS))
    view.max_hier()

    # The stock flow's metal fill covers the whole die and hides the design under it.
    cellview = view.active_cellview()
    for cell in cellview.layout().each_cell():
        if cell.name.endswith("_DEF_FILL"):
            view.hide_cell(cell.cell_index(), cellview.index())
    # The view's own box after zoom_fit keeps the window's shape, so the cell's box sets it.
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(target, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
