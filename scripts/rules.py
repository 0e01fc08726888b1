#!/usr/bin/env python3
# LU.b and wide-line spacing of IHP SG13G2, measured on the flattened top cell of each GDS
import os
import sys

import klayout.db as db

# GDS layer and datatype
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_REACH = 20.0

# layer name, GDS layer, width and run that must be exceeded, space in um
WIDE_SPACE = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def location(box, dbu):
    return "%.3f,%.3f to %.3f,%.3f um" % (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)


def latchup(layout, top):
    dbu = layout.dbu
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)

    # N+ and P+ outside the wells
    nplus = activ - psd - flat_region(layout, top, NSD_BLOCK)
    pplus = activ & psd
    substrate = db.Region(top.bbox()) - flat_region(layout, top, NWELL) - flat_region(layout, top, PWELL_BLOCK)
    nplus_substrate = nplus & substrate
    ties = pplus & substrate

    # Every point of N+ must fall inside the ties grown by a 20 um disc. The 64-sided disc falls
    # short of the circle by up to 0.024 um on the diagonals, so a marginal N+ area is flagged, never passed.
    radius = int(round(TIE_REACH / dbu))
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    reach = ties.minkowski_sum(disc).merged()
    beyond = (nplus_substrate - reach).merged()

    lines = ["LU.b N+Activ %s beyond %g um of a substrate tie" % (location(polygon.bbox(), dbu), TIE_REACH)
             for polygon in beyond.each()]
    return lines, not nplus_substrate.is_empty()


def wide_space(layout, top):
    dbu = layout.dbu
    lines = []
    metal_found = False

    for name, layer, width, run, space in WIDE_SPACE:
        metal = flat_region(layout, top, layer)
        if metal.is_empty():
            continue
        metal_found = True

        # opening by half the width keeps only the parts wider than the width
        half = int(round(width / dbu / 2))
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Measure from the outline of the wide parts to every metal edge. A check between polygons
        # would miss two wide lines joined into one polygon, such as the arms of a U.
        outline = metal.edges()
        sides = wide.edges() & outline
        pairs = outline.separation_check(sides, int(round(space / dbu)), metrics=db.Metrics.Projection,
                                         min_projection=int(round(run / dbu)) + 1)

        # both lines wide gives one pair from each side, so overlapping markers count once
        markers = db.Region([pair.polygon(0) for pair in pairs.each()]).merged()
        for marker in markers.each():
            box = marker.bbox()
            measured = min(pair.distance() for pair in pairs.each() if box.contains(pair.bbox().center()))
            lines.append("wide-space %s %s space %.3f um, needs %g um beside a line wider than %g um"
                         " over a run above %g um" % (name, location(box, dbu), measured * dbu, space, width, run))
    return lines, metal_found


def check(path):
    name = os.path.splitext(os.path.basename(path))[0]
    if not os.path.isfile(path):
        print("%s: not checked, no file %s" % (name, path))
        return 2

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        print("%s: not checked, %s is unreadable (%s)" % (name, path, str(error).splitlines()[0]))
        return 2

    tops = layout.top_cells()
    if len(tops) != 1:
        print("%s: not checked, %s has %d top cells" % (name, path, len(tops)))
        return 2
    top = tops[0]

    latchup_lines, nplus_found = latchup(layout, top)
    space_lines, metal_found = wide_space(layout, top)
    if not nplus_found and not metal_found:
        print("%s: not checked, %s has no N+ area and no metal" % (name, path))
        return 2

    for line in latchup_lines + space_lines:
        print("%s: %s" % (name, line))
    print("%s: LU.b %d violations, wide-space %d violations" % (name, len(latchup_lines), len(space_lines)))
    return 1 if latchup_lines or space_lines else 0


def main(paths):
    if not paths:
        print("usage: rules.py CELL.gds [CELL.gds ...]")
        return 2
    return max(check(path) for path in paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
