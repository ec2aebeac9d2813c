#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# add_extblock.py  EXTBlock over the rppd resistors of a GDS
# ----------------------------------------------------------------------------
import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

ENCLOSURE_UM = 0.18
SPACE_UM     = 0.31


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def extblock(layout, cell):
    bodies = (region(layout, cell, POLYRES) & region(layout, cell, PSD)
              & region(layout, cell, SALBLOCK)) - region(layout, cell, NSD)
    poly = (region(layout, cell, GATPOLY) + region(layout, cell, POLYRES)).merged()
    resistors = poly.interacting(bodies)

    enclosure = round(ENCLOSURE_UM / layout.dbu)
    wanted = resistors.sized(enclosure).merged()

    # Blocks closer than the EXTBlock space are joined, as Magic's own rule
    # for this layer would do.
    half_space = round(SPACE_UM / layout.dbu / 2)
    wanted = wanted.sized(half_space).sized(-half_space).merged()
    return wanted - region(layout, cell, EXTBLOCK)


def main(argv):
    if len(argv) != 2:
        print("usage: add_extblock.py GDS", file=sys.stderr)
        return 2
    path = argv[1]
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"add_extblock: {path} has {len(tops)} top cells, not one", file=sys.stderr)
        return 1
    top = tops[0]

    missing = extblock(layout, top)
    if not missing.is_empty():
        top.shapes(layout.layer(*EXTBLOCK)).insert(missing)
        layout.write(path)
    print(f"add_extblock: {missing.count()} EXTBlock shapes added to {top.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
