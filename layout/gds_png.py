# ---------------------------------------------------------------------------
# gds_png.py   Layout picture of a drawn block for the datasheet
# ---------------------------------------------------------------------------
"""Usage: $PYTHON_EXE layout/gds_png.py FILE.gds OUT.png"""

import sys

import klayout.lay as lay

# layer, datatype: fill colour
SHOWN = {
    (1, 0): 0x00c000,    # Activ
    (5, 0): 0xc00000,    # GatPoly
    (128, 0): 0xa000a0,  # PolyRes
    (8, 0): 0x4080c0,    # Metal1
    (10, 0): 0xa0a0ff,   # Metal2
    (30, 0): 0x30c0c0,   # Metal3
    (50, 0): 0xc0c030,   # Metal4
    (67, 0): 0x3060ff,   # Metal5
    (36, 0): 0x20a020,   # MIM
    (126, 0): 0xff4040,  # TopMetal1
    (134, 0): 0xffa000,  # TopMetal2
}
SOLID = {(67, 0), (126, 0), (134, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.load_layout(gds, 0)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current().dup()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        if key in SHOWN:
            props.fill_color = props.frame_color = SHOWN[key]
            props.dither_pattern = 2 if key in SOLID else 5
        view.set_layer_properties(layer, props)
        layer.next()
    view.zoom_fit()
    view.save_image(png, 1200, 830)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gds_png.py FILE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
