# ---------------------------------------------------------------------------
# plot_layout.py   PNG view of a drawn block's GDS
# ---------------------------------------------------------------------------
"""Writes a PNG of a GDS with the kit's layer colours.

Usage: $PYTHON_EXE layout/plot_layout.py build/layout/enf_gilbert.gds doc/plots/enf_gilbert_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    cell = view.active_cellview().layout().top_cell()
    box = cell.dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH_PX * box.height() / box.width())
    view.resize(WIDTH_PX, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH_PX, height)
    print(f"plot_layout: {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py FILE.gds FILE.png")
    main(*sys.argv[1:])
