# ---------------------------------------------------------------------------
# gds_post.py   Marker layers that Magic leaves out of its GDS
# ---------------------------------------------------------------------------
"""Adds EXTBlock (111/0) over every rppd body of a GDS written by Magic.

The kit's rppd PCell draws EXTBlock over the pSD and SalBlock box of each
resistor; Magic's device generator writes neither, and the DRC deck then
refuses the resistor. Usage: $PYTHON_EXE layout/gds_post.py FILE.gds
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
REACH_UM = 0.7          # pSD ends 0.61 um past the body, SalBlock 0.2 um


def layer(layout, pair):
    return layout.layer(pair[0], pair[1])


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"gds_post: {path} has no single top cell")
    bodies = db.Region(top.begin_shapes_rec(layer(layout, POLYRES))).merged()
    implant = db.Region(top.begin_shapes_rec(layer(layout, PSD))) + \
        db.Region(top.begin_shapes_rec(layer(layout, SALBLOCK)))
    reach = int(round(REACH_UM / layout.dbu))
    marker = db.Region()
    for body in bodies.each():
        window = db.Region(body.bbox().enlarged(reach, reach))
        around = (implant & window) + db.Region(body)
        marker.insert(around.bbox())
    top.shapes(layer(layout, EXTBLOCK)).insert(marker.merged())
    layout.write(path)
    print(f"gds_post: EXTBlock over {bodies.count()} rppd bodies in {path}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gds_post.py FILE.gds")
    main(sys.argv[1])
