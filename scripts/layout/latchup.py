#!/usr/bin/env python3
# ============================================================================
# latchup.py -- LU.b substrate tie distance of N+ areas
# ============================================================================
# Every part of an N+ Activ area in the PWell lies within 20 um of a pSD-PWell
# tie (SG13G2 Layout Rules, 7.2, rule LU.b). The kit's deck flags an N+
# polygon only when no tie comes within 20 um of any of its points, so a long
# N+ area with one tie at one end passes there. Here every point is measured.

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import Layout, finish, parser  # noqa: E402

TIE_DISTANCE  = 20.0
CIRCLE_POINTS = 256


def circle(radius):
    """Polygon with its corners on a circle, so axis-parallel distances are exact."""
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
               for k in range(CIRCLE_POINTS)]
    return db.Polygon(corners)


def far_parts(layout):
    layout.require(["Activ"])

    # Areas as the kit's deck derives them
    activ = layout.region("Activ")
    pwell = db.Region(layout.top.bbox()) - layout.region("NWell") - layout.region("PWell.block")
    nplus = (activ - layout.region("pSD") - layout.region("nSD.block")) & pwell
    ptap = (activ & layout.region("pSD")) & pwell

    # Within 20 um of a tie
    # The inscribed polygon reaches at least 20 um less 2 nm between its
    # corners, so a point that close to the limit on a diagonal is flagged.
    reach = round(TIE_DISTANCE / layout.dbu)
    covered = ptap.minkowski_sum(circle(reach)).merged() if not ptap.is_empty() else db.Region()

    found = []
    for area in nplus.each_merged():
        for part in (db.Region(area) - covered).each_merged():
            found.append((area.bbox(), part.bbox()))

    return [f"N+ area at {layout.box(area)}: part at {layout.box(part)} "
            f"is more than {TIE_DISTANCE:g} um from a ptap"
            for area, part in sorted(found, key=lambda pair: (pair[0].bottom, pair[0].left,
                                                              pair[1].bottom, pair[1].left))]


def main(argv=None):
    options = parser("LU.b substrate tie distance of N+ areas").parse_args(argv)
    return finish(lambda: far_parts(Layout(options.gds, options.top)), "latchup_violations")


if __name__ == "__main__":
    sys.exit(main())
