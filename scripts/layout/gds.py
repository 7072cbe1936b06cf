# ============================================================================
# gds.py -- GDS reading and report form of the layout checks
# ============================================================================

import argparse
import os
import sys

import klayout.db as db

# ----------------------------------------------------------------------------
# SG13G2 layers (GDS layer, datatype)
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "TEXT":        (63, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}


class LayoutError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
class Layout:
    """One GDS file, seen flat from its top cell."""

    def __init__(self, path, top):
        if not os.path.isfile(path):
            raise LayoutError(f"{path}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"{path}: not a readable layout ({error})")
        if not self.layout.has_cell(top):
            raise LayoutError(f"{path}: no cell named {top}")
        self.path = path
        self.top = self.layout.cell(top)
        self.dbu = self.layout.dbu

    def index(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.find_layer(layer, datatype)

    def region(self, name):
        """Merged polygons of one layer, in the top cell's coordinates."""
        index = self.index(name)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def shapes(self, name, flags):
        """(shape, transformation to the top, holding cell) for every shape of a layer."""
        index = self.index(name)
        if index is None:
            return
        shapes = self.top.begin_shapes_rec(index)
        shapes.shape_flags = flags
        while not shapes.at_end():
            yield shapes.shape(), shapes.trans(), shapes.cell()
            shapes.next()

    def polygons(self, name):
        """Every polygon of one layer as drawn, unmerged, in top coordinates."""
        flags = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
        return [shape.polygon.transformed(trans) for shape, trans, _ in self.shapes(name, flags)]

    def texts(self, name):
        """(string, point, name of the holding cell) for every text of a layer."""
        return [(shape.text.string, trans * db.Point(shape.text.x, shape.text.y), cell.name)
                for shape, trans, cell in self.shapes(name, db.Shapes.STexts)]

    def holds(self, name):
        return bool(self.polygons(name) or self.texts(name))

    def require(self, names, every=True):
        """Fail when the layers needed are empty, all of them or, with every=False, any one."""
        empty = [name for name in names if not self.holds(name)]
        if empty and (every or len(empty) == len(names)):
            raise LayoutError(f"{self.path}: cell {self.top.name} has no shapes on {', '.join(empty)}")

    # ------------------------------------------------------------------------
    # Places in um
    # ------------------------------------------------------------------------
    def um(self, value):
        return value * self.dbu

    def point(self, point):
        return f"({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})"

    def box(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}; "
                f"{box.right * self.dbu:.3f}, {box.top * self.dbu:.3f})")


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------
def parser(description):
    """Command line with the GDS file and its top cell."""
    options = argparse.ArgumentParser(description=description)
    options.add_argument("--gds", required=True)
    options.add_argument("--top", required=True)
    return options


def finish(check, figure):
    """Run a check that returns its miss lines, print them and the figure, give the exit status."""
    try:
        misses = check()
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in misses:
        print(line)
    print(f"{figure} = {len(misses)}")
    return 1 if misses else 0
