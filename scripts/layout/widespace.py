#!/usr/bin/env python3
# ============================================================================
# widespace.py -- metal spacing beside wide lines
# ============================================================================
# A line is wide where a square wider than the limit fits in the metal (an
# opening by half the limit, as the kit's deck does), and the run is the
# projection of the two facing edges onto each other. The kit's deck checks
# all metal against the wide part, and there the wide line's own edge shields
# a second wide line, so two wide lines facing each other are never flagged.
# Narrow parts are therefore checked against wide parts, and wide parts
# against each other. Widths and runs must exceed the limits, as in the rules.

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import Layout, finish, parser  # noqa: E402

# ----------------------------------------------------------------------------
# Rules (SG13G2 Layout Rules, 5.16, 5.17 and 5.25)
# ----------------------------------------------------------------------------
RULES = [
    # layer        rule       wider   run    space
    ("Metal1",    "M1.e",     0.30,   1.0,   0.22),
    ("Metal1",    "M1.f",    10.0,   10.0,   0.60),
    ("Metal2",    "M2.e",     0.39,   1.0,   0.24),
    ("Metal2",    "M2.f",    10.0,   10.0,   0.60),
    ("Metal3",    "M3.e",     0.39,   1.0,   0.24),
    ("Metal3",    "M3.f",    10.0,   10.0,   0.60),
    ("Metal4",    "M4.e",     0.39,   1.0,   0.24),
    ("Metal4",    "M4.f",    10.0,   10.0,   0.60),
    ("Metal5",    "M5.e",     0.39,   1.0,   0.24),
    ("Metal5",    "M5.f",    10.0,   10.0,   0.60),
    ("TopMetal2", "TM2.bR",   5.0,   50.0,   5.00),
]


def check_options(layout, run):
    """Positional options of the KLayout space and separation checks after the distance."""
    return (False, db.Metrics.Euclidian, None, round(run / layout.dbu) + 1, None, True,
            db.Region.NoOppositeFilter, db.Region.NoRectFilter, False, db.Region.IgnoreProperties,
            db.Region.NeverIncludeZeroDistance)


def close_pairs(layout):
    layout.require(list(dict.fromkeys(rule[0] for rule in RULES)), every=False)

    misses = []
    for layer, name, wider, run, space in RULES:
        metal = layout.region(layer)
        if metal.is_empty():
            continue

        # Wide part
        # TM2.bR is not checked inside inductors (IND).
        half = round(wider / 2 / layout.dbu)
        core = metal - layout.region("IND") if layer == "TopMetal2" else metal
        wide = core.sized(-half).sized(half) & metal
        narrow = metal - wide

        # Narrow beside wide, then wide beside wide
        distance = round(space / layout.dbu)
        options = check_options(layout, run)
        pairs = list(narrow.separation_check(wide, distance, *options).each())
        pairs += list(wide.space_check(distance, *options).each())

        seen = set()
        for pair in sorted(pairs, key=lambda pair: (pair.bbox().bottom, pair.bbox().left)):
            key = str(pair.bbox())
            if key in seen:
                continue
            seen.add(key)
            misses.append(f"{layer} {name} {space:.2f} um: space {layout.um(pair.distance()):.3f} um "
                          f"at {layout.box(pair.bbox())}")
    return misses


def main(argv=None):
    options = parser("metal spacing beside wide lines").parse_args(argv)
    return finish(lambda: close_pairs(Layout(options.gds, options.top)), "widespace_violations")


if __name__ == "__main__":
    sys.exit(main())
