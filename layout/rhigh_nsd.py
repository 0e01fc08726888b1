#!/usr/bin/env python3
# Adds nSD (7/0) to the rhigh cells of a GDS written by Magic, in place.
#
# Magic's output rules give nSD to rhigh by a bloat-all over the resistor, but in Magic 8.3
# a bloat-all leaves the resistor tiles marked, so only the first such rule of a cell (pSD)
# comes out and nSD and EXTBlock never do. EXTBlock takes mask hints and is set from the Tcl
# script. nSD takes none, so we draw it here the way the tech file means it: the resistor's
# poly grown by 0.18 um.
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
GROW = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    nsd = layout.layer(*NSD)
    grow = int(round(GROW / layout.dbu))
    changed = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rhigh"):
            continue
        if not cell.shapes(nsd).is_empty():
            continue
        poly = db.Region()
        for layer in (POLY, POLYRES):
            index = layout.find_layer(*layer)
            if index is not None:
                poly += db.Region(cell.shapes(index))
        if poly.is_empty():
            continue
        cell.shapes(nsd).insert(poly.merged().sized(grow))
        changed += 1
    if changed:
        layout.write(path)
    print("%s: nSD added to %d rhigh cells" % (path, changed))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: rhigh_nsd.py CELL.gds")
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
