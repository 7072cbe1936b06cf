# ============================================================================
# core.py -- layout of apuchop_core from the kit's HV cells
# ============================================================================
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import pya                 # noqa: E402
import sg13g2_pycell_lib   # noqa: E402,F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "apuchop_core.gds")

# ----------------------------------------------------------------------------
# Devices, as in spice/chop_in.spice (xch1) and spice/stage1.spice (xst1)
# ----------------------------------------------------------------------------
#  name      label         type  w   l     ng  drain   gate    source
DEVICES = [
    ("xn1",    "xch1.xn1",    "n",  2, 0.45,  1, "sump", "ph1",  "gp"),
    ("xn2",    "xch1.xn2",    "n",  2, 0.45,  1, "sumn", "ph1",  "gn"),
    ("xn3",    "xch1.xn3",    "n",  2, 0.45,  1, "sump", "ph2",  "gn"),
    ("xn4",    "xch1.xn4",    "n",  2, 0.45,  1, "sumn", "ph2",  "gp"),
    ("xp1",    "xch1.xp1",    "p",  2, 0.4,   1, "sump", "ph1b", "gp"),
    ("xp2",    "xch1.xp2",    "p",  2, 0.4,   1, "sumn", "ph1b", "gn"),
    ("xp3",    "xch1.xp3",    "p",  2, 0.4,   1, "sump", "ph2b", "gn"),
    ("xp4",    "xch1.xp4",    "p",  2, 0.4,   1, "sumn", "ph2b", "gp"),
    ("xtail",  "xst1.xtail",  "p", 128, 4,   32, "s",    "vbp",  "avdd"),
    ("xina1",  "xst1.xina1",  "p", 48, 2,     8, "xa",   "gp",   "s"),
    ("xinb1",  "xst1.xinb1",  "p", 48, 2,     8, "xb",   "gn",   "s"),
    ("xinb2",  "xst1.xinb2",  "p", 48, 2,     8, "xb",   "gn",   "s"),
    ("xina2",  "xst1.xina2",  "p", 48, 2,     8, "xa",   "gp",   "s"),
    ("xsnka",  "xst1.xsnka",  "n", 96, 8,    24, "ya",   "vbs",  "vss"),
    ("xsnkb",  "xst1.xsnkb",  "n", 96, 8,    24, "yb",   "vbs",  "vss"),
    ("xscsa",  "xst1.xscsa",  "n", 24, 1,    12, "xa",   "vbnc", "ya"),
    ("xscsb",  "xst1.xscsb",  "n", 24, 1,    12, "xb",   "vbnc", "yb"),
    ("xrefp",  "xst1.xrefp",  "p", 64, 4,    16, "rp",   "vbp",  "avdd"),
    ("xrefpc", "xst1.xrefpc", "p", 32, 1,     8, "vbs",  "vbpc", "rp"),
    ("xrefc",  "xst1.xrefc",  "n", 16, 1,     8, "vbs",  "vbnc", "rn"),
    ("xrefn",  "xst1.xrefn",  "n", 62.24, 8, 16, "rn",   "vbs",  "vss"),
    ("xc2n1",  "xst1.xc2n1",  "n",  8, 0.45,  2, "xa",   "c1",   "fa"),
    ("xc2n2",  "xst1.xc2n2",  "n",  8, 0.45,  2, "xb",   "c1",   "fb"),
    ("xc2n3",  "xst1.xc2n3",  "n",  8, 0.45,  2, "xa",   "c2",   "fb"),
    ("xc2n4",  "xst1.xc2n4",  "n",  8, 0.45,  2, "xb",   "c2",   "fa"),
    ("xfca",   "xst1.xfca",   "n", 24, 4,     4, "o1p",  "vbnf", "fa"),
    ("xfcb",   "xst1.xfcb",   "n", 24, 4,     4, "o1n",  "vbnf", "fb"),
    ("xlda",   "xst1.xlda",   "p", 32, 2,     8, "la",   "cmc",  "avdd"),
    ("xldb",   "xst1.xldb",   "p", 32, 2,     8, "lb",   "cmc",  "avdd"),
    ("xc2p1",  "xst1.xc2p1",  "p", 16, 0.4,   4, "la",   "c1b",  "ka"),
    ("xc2p2",  "xst1.xc2p2",  "p", 16, 0.4,   4, "lb",   "c1b",  "kb"),
    ("xc2p3",  "xst1.xc2p3",  "p", 16, 0.4,   4, "la",   "c2b",  "kb"),
    ("xc2p4",  "xst1.xc2p4",  "p", 16, 0.4,   4, "lb",   "c2b",  "ka"),
    ("xpca",   "xst1.xpca",   "p", 64, 4,    16, "o1p",  "vbpc", "ka"),
    ("xpcb",   "xst1.xpcb",   "p", 64, 4,    16, "o1n",  "vbpc", "kb"),
    ("xg4ta",  "xst1.xg4ta",  "p", 2.8, 4,    1, "s4",   "vbp",  "avdd"),
    ("xg4tb",  "xst1.xg4tb",  "p", 2.8, 4,    1, "s4",   "vbp",  "avdd"),
    ("xg4a1",  "xst1.xg4a1",  "p", 3.3, 4,    1, "xa",   "ia",   "s4"),
    ("xg4b1",  "xst1.xg4b1",  "p", 3.3, 4,    1, "xb",   "ib",   "s4"),
    ("xg4b2",  "xst1.xg4b2",  "p", 3.3, 4,    1, "xb",   "ib",   "s4"),
    ("xg4a2",  "xst1.xg4a2",  "p", 3.3, 4,    1, "xa",   "ia",   "s4"),
    ("dum1",   "dummy",       "p", 48, 2,     8, "avdd", "avdd", "avdd"),
    ("dum2",   "dummy",       "p", 48, 2,     8, "avdd", "avdd", "avdd"),
    ("dum3",   "dummy",       "p", 48, 2,     8, "avdd", "avdd", "avdd"),
    ("dum4",   "dummy",       "p", 48, 2,     8, "avdd", "avdd", "avdd"),
    ("dum5",   "dummy",       "p", 3.3, 4,    1, "s4",   "s4",   "s4"),
    ("dum6",   "dummy",       "p", 3.3, 4,    1, "s4",   "s4",   "s4"),
]

# Gm4's pair sits in wells of its own, tied to its source s4
BODY = {name: "s4" for name in ("xg4a1", "xg4b1", "xg4b2", "xg4a2", "dum5", "dum6")}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Rows from the top, units from the left, symmetric about x = 0. "~xtail" is
# a gap as wide as xtail, so each CH1 nMOS sits straight above its pMOS twin.
# The sinks are too long to share a row and are stacked in the same
# orientation with xrefn between them. Gm4's pair needs wells apart from the
# avdd well, so it sits at the centre of n1 as A B B A between dummies, with
# its tail split over the ends of p6, so that s4 stays in c6. Flipped units
# have their source strap on top.
ROWS = [
    ("n0", ["xn1", "xn3", "~xtail", "xn4", "xn2"]),
    ("p1", ["xp1", "xp3", "xtail", "xp4", "xp2"]),
    ("p2", ["dum1", "xina1", "xinb1", "dum2"]),
    ("p3", ["dum3", "xinb2", "xina2", "dum4"]),
    ("p4", ["xrefp"]),
    ("p5", ["xlda", "xrefpc", "xldb"]),
    ("p6", ["xg4ta", "xpca", "xc2p1", "xc2p3", "xc2p4", "xc2p2", "xpcb", "xg4tb"]),
    ("n1", ["xfca", "xc2n1", "xc2n3", "dum5", "xg4a1", "xg4b1", "xg4b2", "xg4a2", "dum6",
            "xc2n4", "xc2n2", "xfcb"]),
    ("n2", ["xscsa", "xrefc", "xscsb"]),
    ("n3", ["xsnka"]),
    ("n4", ["xrefn"]),
    ("n5", ["xsnkb"]),
]
FLIPPED = {"dum1", "dum2", "xina1", "xinb1", "xlda", "xldb", "xrefpc"}

# Side b mirrors side a about x = 0
MIRROR = {
    "xn1": "xn2", "xn3": "xn4", "xp1": "xp2", "xp3": "xp4",
    "xina1": "xinb1", "xinb2": "xina2", "xlda": "xldb", "xpca": "xpcb",
    "xc2p1": "xc2p2", "xc2p3": "xc2p4", "xfca": "xfcb", "xc2n1": "xc2n2",
    "xc2n3": "xc2n4", "xscsa": "xscsb", "xg4ta": "xg4tb",
    "xg4a1": "xg4a2", "xg4b1": "xg4b2", "dum5": "dum6",
}
MIRROR_NET = {"sump": "sumn", "gp": "gn", "xa": "xb", "ya": "yb", "fa": "fb",
              "ka": "kb", "la": "lb", "o1p": "o1n", "ia": "ib"}

# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
# Channels between rows hold Metal3 tracks, listed from the top. Nets that
# share a line run on opposite sides of the axis. A pair that needs two lines
# (gp and gn, xa and xb) sits symmetric about the lines between them, and
# clocks run in channels without gp or gn, so both sides couple alike.
TRACKS = {
    "ct": ["ph1", "ph2"],
    "c0": ["sump sumn", "ph1b", "ph2b", "vbp"],
    "c1": ["gp", "s", "gn"],
    "c2": ["gp", "xa", "xb", "gn"],
    "c3": ["s", "vbp"],
    "c4": ["rp"],
    "c5": ["cmc", "vbs", "la lb", "vbpc", "c1b", "c2b", "vbp"],
    "c6": ["ka", "kb", "o1p o1n", "ia", "ib", "s4", "vbnf", "c1", "c2"],
    "c7": ["fa", "xa", "xb", "fb", "vbs", "vbnc"],
    "c8": ["ya yb", "rn", "vbs"],
    "c9": ["vbs"],
    "c10": ["yb", "vbs"],
}
CHANNEL_ABOVE = {"n0": "ct", "p1": "c0", "p2": "c1", "p3": "c2", "p4": "c3",
                 "p5": "c4", "p6": "c5", "n1": "c6", "n2": "c7", "n3": "c8",
                 "n4": "c9", "n5": "c10"}

# Metal2 drops from a strap to its track: unit, terminal, x from the unit's
# centre, channel. Side-b partners are added by mirroring.
DROPS = [
    ("xn1",    "g",  0.0, "ct"), ("xn1",   "d", -0.7, "c0"), ("xn1",   "s", -1.4, "c1"),
    ("xn3",    "g",  0.0, "ct"), ("xn3",   "d", -0.7, "c0"), ("xn3",   "s", -1.4, "c1"),
    ("xp1",    "g", -0.7, "c0"), ("xp1",   "d",  0.7, "c0"), ("xp1",   "s",  0.0, "c1"),
    ("xp3",    "g", -0.7, "c0"), ("xp3",   "d",  0.7, "c0"), ("xp3",   "s",  0.0, "c1"),
    ("xtail",  "d",  0.0, "c1"), ("xtail", "g", -3.0, "c0"), ("xtail", "g",  3.0, "c0"),
    ("xina1",  "s",  0.0, "c1"), ("xina1", "d", -4.5, "c2"), ("xina1", "g",  4.5, "c2"),
    ("xinb2",  "d", -6.5, "c2"), ("xinb2", "g",  6.5, "c2"), ("xinb2", "s",  0.0, "c3"),
    ("xrefp",  "g", -2.0, "c3"), ("xrefp", "d",  2.0, "c4"),
    ("xrefpc", "s",  0.0, "c4"), ("xrefpc", "g", -2.0, "c5"), ("xrefpc", "d", 2.0, "c5"),
    ("xlda",   "d",  6.0, "c5"), ("xlda",  "g", -6.0, "c5"),
    ("xpca",   "g", 20.0, "c5"), ("xpca",  "d", 25.0, "c6"), ("xpca",  "s", 30.0, "c6"),
    ("xc2p1",  "d", -0.7, "c5"), ("xc2p1", "g",  0.7, "c5"), ("xc2p1", "s",  0.0, "c6"),
    ("xc2p3",  "d", -0.7, "c5"), ("xc2p3", "g",  0.7, "c5"), ("xc2p3", "s",  0.0, "c6"),
    ("xfca",   "d", -3.0, "c6"), ("xfca",  "g",  3.0, "c6"), ("xfca",  "s",  0.0, "c7"),
    ("xc2n1",  "g",  0.0, "c6"), ("xc2n1", "d", -0.7, "c7"), ("xc2n1", "s",  0.7, "c7"),
    ("xc2n3",  "g",  0.0, "c6"), ("xc2n3", "d", -0.7, "c7"), ("xc2n3", "s",  0.7, "c7"),
    ("xg4ta",  "g",  1.0, "c5"), ("xg4ta", "d", -1.0, "c6"),
    ("xg4a1",  "g",  1.4, "c6"), ("xg4a1", "s",  0.0, "c6"), ("xg4a1", "d", -1.4, "c7"),
    ("xg4b1",  "g",  1.4, "c6"), ("xg4b1", "s",  0.0, "c6"), ("xg4b1", "d", -1.4, "c7"),
    ("dum5",   "s",  0.0, "c6"),
    ("xscsa",  "d",  3.0, "c7"), ("xscsa", "g", -4.0, "c7"), ("xscsa", "s",  0.0, "c8"),
    ("xrefc",  "d",  0.0, "c7"), ("xrefc", "g", -1.5, "c7"), ("xrefc", "s",  1.5, "c8"),
    ("xsnka",  "d", -19.0, "c8"), ("xsnka", "g", 10.0, "c8"),
    ("xrefn",  "d", -1.0, "c8"), ("xrefn", "g", 10.0, "c9"),
    ("xsnkb",  "d", 19.0, "c10"), ("xsnkb", "g", 10.0, "c10"),
]

# Metal2 risers between channels: net, x, first and last channel. Each x
# lies in a gap between units or clear of their drops; "left" and "right" are
# the columns outside the widest row.
RISERS = [
    ("gp",  -22.46, "c1", "c2"),
    ("gn",   22.46, "c1", "c2"),
    ("s",     0.0,  "c1", "c3"),
    ("vbp", -45.3,  "c0", "c5"),
    ("xa",  "left",  "c2", "c7"),
    ("xb",  "right", "c2", "c7"),
    ("yb",  "right", "c8", "c10"),
    ("vbs",   0.0,  "c5", "c7"),
    ("vbs",   7.23, "c7", "c10"),
]

# Ports on Metal3 at the left or right edge
PORTS = [
    ("ph1", "ct", "left"), ("ph2", "ct", "right"),
    ("sump", "c0", "left"), ("sumn", "c0", "right"),
    ("ph1b", "c0", "left"), ("ph2b", "c0", "right"),
    ("vbp", "c0", "left"),
    ("cmc", "c5", "left"), ("vbpc", "c5", "left"),
    ("c1b", "c5", "left"), ("c2b", "c5", "right"),
    ("o1p", "c6", "left"), ("o1n", "c6", "right"), ("vbnf", "c6", "right"),
    ("ia", "c6", "left"), ("ib", "c6", "right"),
    ("c1", "c6", "left"), ("c2", "c6", "right"),
    ("vbnc", "c7", "right"),
]

# ----------------------------------------------------------------------------
# Layers and dimensions (um)
# ----------------------------------------------------------------------------
ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
PSD, NWELL, THICKOX, TEXT = (14, 0), (31, 0), (44, 0), (63, 0)
PIN = {METAL2: (10, 2), METAL3: (30, 2)}
PIN_TEXT = {METAL2: (10, 25), METAL3: (30, 25)}

STRAP       = 0.30   # Metal1 straps
RING_GAP    = 0.60   # strap box to tap ring
RING_WIDTH  = 0.36
UNIT_GAP    = 0.60   # ring to ring in a row
ISLAND_GAP  = 2.40   # between two wells of their own (NW.b 0.62)
ISLAND_EDGE = 1.60   # from such a well to an nMOS ring (NW.d1 0.62)
MIN_INNER   = 4.00   # strap length of the smallest devices
WIRE        = 0.30   # Metal2 and Metal3
VIA         = 0.19
CONTACT     = 0.16
TRACK_PITCH = 0.80
WELL_OVER   = 0.80   # NWell over the ntap rings
SPINE       = 1.50   # supply spines, Metal2
BELOW       = 1.56   # ring bottom to Activ: ring, gap, source strap
ABOVE       = 1.25   # Activ to the top of the gate bar


def um(value):
    return int(round(value * 1000))


def box(x0, y0, x1, y1):
    return pya.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("apuchop_core")
        self.nets = {}

    def shapes(self, layer):
        return self.top.shapes(self.layout.layer(*layer))

    def rect(self, layer, x0, y0, x1, y1, net=None):
        shape = box(x0, y0, x1, y1)
        self.shapes(layer).insert(shape)
        if net:
            self.nets.setdefault((layer, net), pya.Region()).insert(shape)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.shapes(layer).insert(pya.Text(name, pya.Trans(um(x), um(y))))

    def wire(self, layer, x0, y0, x1, y1, net):
        """A Metal2 or Metal3 wire between two via centres."""
        half = WIRE / 2
        self.rect(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


# ----------------------------------------------------------------------------
# One device: PCell, straps, gate bar and tap ring
# ----------------------------------------------------------------------------
class Unit:
    def __init__(self, drawing, name, label, kind, w, l, ng, drain, gate, source):
        self.name, self.label, self.kind = name, label, kind
        self.nets = {"d": drain, "g": gate, "s": source}
        self.drawing = drawing
        layout = drawing.layout
        params = {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}
        self.cell = layout.create_cell("nmosHV" if kind == "n" else "pmosHV", "SG13_dev", params)
        activ = self.cell.dbbox_per_layer(layout.layer(*ACTIV))
        if self.cell.is_empty() or activ.empty():
            raise SystemExit(f"core.py: the PCell of {name} came out empty")
        self.width, self.height = activ.width(), activ.height()
        strips = sorted(s.dbox.left for s in self.cell.each_shape(layout.layer(*METAL1)))
        fingers = sorted((s.dbox.left, s.dbox.right) for s in self.cell.each_shape(layout.layer(*GATPOLY)))
        if len(fingers) != ng or len(strips) != ng + 1:
            raise SystemExit(f"core.py: {name} drew {len(fingers)} fingers and {len(strips)} strips")
        self.strips, self.fingers = strips, fingers
        self.flip = name in FLIPPED
        self.inner = max(MIN_INNER, self.width + 0.6)
        self.outer = self.inner + 2 * (RING_GAP + RING_WIDTH)
        self.tall = BELOW + self.height + ABOVE + RING_GAP + RING_WIDTH

    def y(self, local):
        """Top-cell y of a height above the ring's bottom, upside down when flipped."""
        return self.y0 + (self.tall - local if self.flip else local)

    def place(self, center, bottom):
        self.cx, self.y0 = center, bottom
        self.x0, self.x1 = center - self.outer / 2, center + self.outer / 2
        self.y1 = bottom + self.tall
        self.ax = center - self.width / 2
        h = self.height
        self.strap_y = {"s": self.y(BELOW - 0.45), "d": self.y(BELOW + h + 0.45), "g": self.y(BELOW + h + 1.05)}

    def draw(self):
        d, ax, h, y = self.drawing, self.ax, self.height, self.y
        if self.flip:
            trans = pya.Trans(pya.Trans.M0, um(ax), um(y(BELOW)))
        else:
            trans = pya.Trans(um(ax), um(y(BELOW)))
        d.top.insert(pya.CellInstArray(self.cell.cell_index(), trans))
        ix0, ix1 = self.cx - self.inner / 2, self.cx + self.inner / 2
        bottom = BELOW

        # source and drain straps
        for index, x in enumerate(self.strips):
            if index % 2 == 0:
                d.rect(METAL1, ax + x, y(bottom - 0.45), ax + x + 0.16, y(bottom + 0.05))
            else:
                d.rect(METAL1, ax + x, y(bottom + h - 0.05), ax + x + 0.16, y(bottom + h + 0.45))
        for term in "sdg":
            d.rect(METAL1, ix0, self.strap_y[term] - STRAP / 2, ix1, self.strap_y[term] + STRAP / 2)

        # gate bar
        for left, right in self.fingers:
            d.rect(GATPOLY, ax + left, y(bottom + h + 0.10), ax + right, y(bottom + h + 0.90))
            d.square(CONT, ax + (left + right) / 2, self.strap_y["g"], CONTACT)
        d.rect(GATPOLY, ax + self.fingers[0][0], y(bottom + h + 0.85), ax + self.fingers[-1][1], y(bottom + h + 1.25))

        # tap ring
        r0x, r0y, r1x, r1y = self.x0, self.y0, self.x1, self.y1
        for layer in (ACTIV, METAL1):
            d.rect(layer, r0x, r0y, r1x, r0y + RING_WIDTH)
            d.rect(layer, r0x, r1y - RING_WIDTH, r1x, r1y)
            d.rect(layer, r0x, r0y, r0x + RING_WIDTH, r1y)
            d.rect(layer, r1x - RING_WIDTH, r0y, r1x, r1y)
        half = RING_WIDTH / 2
        for x in spaced(r0x + half, r1x - half):
            d.square(CONT, x, r0y + half, CONTACT)
            d.square(CONT, x, r1y - half, CONTACT)
        for yc in spaced(r0y + half + 0.36, r1y - half - 0.36):
            d.square(CONT, r0x + half, yc, CONTACT)
            d.square(CONT, r1x - half, yc, CONTACT)
        if self.kind == "n":
            outer = pya.Region(box(r0x - 0.03, r0y - 0.03, r1x + 0.03, r1y + 0.03))
            inner = pya.Region(box(r0x + RING_WIDTH + 0.03, r0y + RING_WIDTH + 0.03,
                                   r1x - RING_WIDTH - 0.03, r1y - RING_WIDTH - 0.03))
            d.shapes(PSD).insert(outer - inner)

        # supply terminals tied to the ring
        for term, net in self.nets.items():
            if net == self.supply():
                yc = self.strap_y[term]
                d.rect(METAL1, r0x + half, yc - STRAP / 2, ix0 + 0.1, yc + STRAP / 2)
                d.rect(METAL1, ix1 - 0.1, yc - STRAP / 2, r1x - half, yc + STRAP / 2)

        # A long source strap would drop millivolts towards its middle, so it
        # is also tied to the ring side next to it every few um.
        if self.nets["s"] == self.supply():
            for x in spaced(ix0 + 1.0, ix1 - 1.0, 5.0):
                d.rect(METAL1, x - STRAP / 2, y(RING_WIDTH - 0.05), x + STRAP / 2, self.strap_y["s"])

        d.text(TEXT, self.label, ax + self.width / 2, y(bottom + h / 2))

    def supply(self):
        return BODY.get(self.name, "vss" if self.kind == "n" else "avdd")

    @property
    def island(self):
        return self.name in BODY


def spaced(start, end, pitch=0.36):
    """Contact centres from start to end, centred, at most pitch apart."""
    count = int((end - start) / pitch + 1e-6) + 1
    offset = (end - start - (count - 1) * pitch) / 2
    return [round(start + offset + i * pitch, 3) for i in range(count)]


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
def floorplan(units):
    """Places the rows bottom up, and returns rows and channel spans."""
    rows, channels, y = {}, {}, 0.0
    for name, members in reversed(ROWS):
        placed, gaps = [], []
        for member in members:
            if member.startswith("~"):
                gaps[-1] = units[member[1:]].outer + 2 * UNIT_GAP
            else:
                placed.append(units[member])
                gaps.append(UNIT_GAP)
        for index, (left, right) in enumerate(zip(placed, placed[1:])):
            if left.island and right.island:
                gaps[index] = max(gaps[index], ISLAND_GAP)
            elif left.island or right.island:
                gaps[index] = max(gaps[index], ISLAND_EDGE)
        total = sum(u.outer for u in placed) + sum(gaps[:-1])
        x = -total / 2
        for unit, gap in zip(placed, gaps):
            unit.place(round(x + unit.outer / 2, 3), y)
            x += unit.outer + gap
        height = max(u.tall for u in placed)
        rows[name] = (y, y + height, placed)
        channel = CHANNEL_ABOVE[name]
        span = max(len(TRACKS[channel]) + 1, 3) * TRACK_PITCH
        channels[channel] = (y + height, y + height + span)
        y += height + span
    return rows, channels


def track_y(channels, channel, net):
    for index, entry in enumerate(TRACKS[channel]):
        if net in entry.split():
            return round(channels[channel][1] - (index + 1) * TRACK_PITCH, 3)
    raise SystemExit(f"core.py: net {net} has no track in {channel}")


def mirrored_drops():
    drops = list(DROPS)
    for name, term, dx, channel in DROPS:
        if name in MIRROR:
            drops.append((MIRROR[name], term, -dx, channel))
    return drops


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------
def build():
    drawing = Drawing()
    units = {row[0]: Unit(drawing, *row) for row in DEVICES}
    rows, channels = floorplan(units)
    for unit in units.values():
        unit.draw()

    # outline: riser column, avdd spine, vss spine on each side
    reach = max(u.x1 for u in units.values())
    side = round(reach + 1.2, 3)
    avdd_x = (side + 1.0, side + 1.0 + SPINE)
    vss_x = (avdd_x[1] + 0.6, avdd_x[1] + 0.6 + SPINE)
    edge = vss_x[1]
    bottom, top = 0.0, max(c[1] for c in channels.values())

    # wells and thick oxide
    pmos = [u for u in units.values() if u.kind == "p" and not u.island]
    drawing.rect(NWELL, min(u.x0 for u in pmos) - WELL_OVER, min(u.y0 for u in pmos) - WELL_OVER,
                 max(u.x1 for u in pmos) + WELL_OVER, max(u.y1 for u in pmos) + WELL_OVER)
    for unit in units.values():
        if unit.island:
            drawing.rect(NWELL, unit.x0 - WELL_OVER, unit.y0 - WELL_OVER, unit.x1 + WELL_OVER, unit.y1 + WELL_OVER)
    every = units.values()
    drawing.rect(THICKOX, min(u.x0 for u in every) - 0.5, min(u.y0 for u in every) - 0.5,
                 max(u.x1 for u in every) + 0.5, max(u.y1 for u in every) + 0.5)

    # supplies: rings bridged along each row, rows out to the spines, rings
    # on s4 left out
    for sign in (-1, 1):
        for net, (near, far) in (("avdd", avdd_x), ("vss", vss_x)):
            drawing.rect(METAL2, sign * near, bottom, sign * far, top, net)
    for name, (y0, y1, placed) in rows.items():
        net = placed[0].supply()
        near, far = avdd_x if net == "avdd" else vss_x
        band = (y0, y0 + RING_WIDTH)
        for left, right in zip(placed, placed[1:]):
            if left.island or right.island:
                continue
            drawing.rect(METAL1, left.x1 - 0.1, band[0], right.x0 + 0.1, band[1])
        drawing.rect(METAL1, -far, band[0], placed[0].x0 + 0.1, band[1])
        drawing.rect(METAL1, placed[-1].x1 - 0.1, band[0], far, band[1])
        for sign in (-1, 1):
            for x in spaced(near + 0.2, far - 0.2, 0.45):
                drawing.square(VIA1, sign * x, y0 + RING_WIDTH / 2, VIA)

    # drops from straps to tracks
    points = {}
    for name, term, dx, channel in mirrored_drops():
        unit = units[name]
        net, x = unit.nets[term], round(unit.cx + dx, 3)
        if abs(dx) > unit.inner / 2 - 0.3:
            raise SystemExit(f"core.py: drop of {name} {term} at {dx:+} um lies off its strap")
        ys, yt = unit.strap_y[term], track_y(channels, channel, net)
        drawing.square(VIA1, x, ys, VIA)
        drawing.wire(METAL2, x, ys, x, yt, net)
        drawing.square(VIA2, x, yt, VIA)
        points.setdefault((channel, net), []).append(x)

    # risers between channels
    order = list(CHANNEL_ABOVE.values())
    for net, x, first, last in RISERS:
        if x in ("left", "right"):
            x = -side if x == "left" else side
        passed = order[order.index(first):order.index(last) + 1]
        levels = [track_y(channels, c, net) for c in passed if any(net in e.split() for e in TRACKS[c])]
        drawing.wire(METAL2, x, min(levels), x, max(levels), net)
        for channel in passed:
            if any(net in e.split() for e in TRACKS[channel]):
                drawing.square(VIA2, x, track_y(channels, channel, net), VIA)
                points.setdefault((channel, net), []).append(x)

    # ports out to the edge, both edges for nets on the axis to keep couplings even
    paired = set(MIRROR_NET) | set(MIRROR_NET.values())
    for net, channel, where in PORTS:
        ends = [-edge if where == "left" else edge] if net in paired else [-edge, edge]
        points.setdefault((channel, net), []).extend(ends)

    # tracks
    for (channel, net), xs in points.items():
        yt = track_y(channels, channel, net)
        x0, x1 = min(xs), max(xs)
        if x1 - x0 < 0.5:
            raise SystemExit(f"core.py: track of {net} in {channel} is too short")
        half = WIRE / 2
        drawing.rect(METAL3, max(x0 - half, -edge), yt - half, min(x1 + half, edge), yt + half, net)

    # port pins and labels
    for net, channel, where in PORTS:
        yt = track_y(channels, channel, net)
        x0 = -edge if where == "left" else edge - 1.0
        pin(drawing, METAL3, net, x0, yt - WIRE / 2, x0 + 1.0, yt + WIRE / 2)
    for net, (near, far) in (("avdd", avdd_x), ("vss", vss_x)):
        pin(drawing, METAL2, net, -far, top - 2.0, -near, top)

    check(drawing)
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    drawing.layout.write(OUT)
    size = drawing.top.dbbox()
    print(f"core.py: wrote {OUT}, {size.width():.2f} x {size.height():.2f} um")


def pin(drawing, layer, net, x0, y0, x1, y1):
    drawing.rect(PIN[layer], x0, y0, x1, y1)
    for text_layer in (PIN[layer], PIN_TEXT[layer]):
        drawing.text(text_layer, net, (x0 + x1) / 2, (y0 + y1) / 2)


def check(drawing):
    """Stops when wires of two nets on one layer come closer than 0.21 um."""
    for layer in (METAL2, METAL3):
        nets = {net: region.merged() for (lay, net), region in drawing.nets.items() if lay == layer}
        names = sorted(nets)
        for i, first in enumerate(names):
            grown = nets[first].sized(um(0.105))
            for second in names[i + 1:]:
                touch = grown & nets[second].sized(um(0.105))
                if not touch.is_empty():
                    where = touch.bbox()
                    raise SystemExit(f"core.py: {first} and {second} meet on {layer} near "
                                     f"({where.center().x / 1000:.2f}, {where.center().y / 1000:.2f})")


if __name__ == "__main__":
    build()
