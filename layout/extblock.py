# Adds EXTBlock (111/0) over the rppd resistors of a Magic GDS, in place
import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d wants 0.18 um of EXTBlock round the resistor's poly, heads included, and EXTB.b
# 0.31 um between EXTBlock shapes. Pieces closer than that share one shape, as in the
# EXTBLOCK rule of the kit's Magic output style, which leaves the layer out of the GDS.
ENCLOSURE_UM = 0.18
SPACE_UM = 0.31


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"extblock: {path} has {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    bodies = region(POLYRES) & region(PSD) & region(SALBLOCK) - region(NSD)
    if bodies.is_empty():
        raise SystemExit(f"extblock: no rppd body in {path}")
    poly = (region(GATPOLY) + region(POLYRES)).merged().interacting(bodies)

    grow = round(ENCLOSURE_UM / layout.dbu)
    close = round(SPACE_UM / 2 / layout.dbu)
    block = poly.sized(grow).sized(close).sized(-close)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {bodies.count()} rppd bodies, {block.count()} EXTBlock shapes added to {top.name}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: extblock.py GDS")
    add_extblock(sys.argv[1])
