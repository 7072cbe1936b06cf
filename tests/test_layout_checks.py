# ============================================================================
# test_layout_checks.py -- finger, LU.b and wide-metal checks on drawn cases
# ============================================================================

import os
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPTS = os.path.join(ROOT, "scripts", "layout")
CASES = os.path.join(ROOT, "tests", "cases", "layout")
sys.path.insert(0, SCRIPTS)

import fingers  # noqa: E402
import latchup  # noqa: E402
import widespace  # noqa: E402

PAIR = os.path.join(CASES, "pair.spice")

# Typed from the kit's layer table, apart from the scripts' own
LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "TEXT":      (63, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Drawing:
    """A small GDS drawn with plain rectangles, in um."""

    def __init__(self, top="case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def text(self, string, x, y, cell=None):
        index = self.layout.layer(*LAYERS["TEXT"])
        (cell or self.top).shapes(index).insert(db.DText(string, db.DTrans(db.DVector(x, y))))

    def mos(self, label, x, y, count, width, length, pmos=False, cell=None, kit_mark=False):
        """One device: an Activ crossed by count poly fingers running in y."""
        space = 0.6
        right = x + space + count * (length + space)
        self.box("Activ", x, y, right, y + width, cell)
        for finger in range(count):
            left = x + space + finger * (length + space)
            self.box("GatPoly", left, y - 0.2, left + length, y + width + 0.2, cell)
        if pmos:
            self.box("pSD", x - 0.2, y - 0.4, right + 0.2, y + width + 0.4, cell)
            self.box("NWell", x - 0.6, y - 0.6, right + 0.6, y + width + 0.6, cell)
        if label:
            self.text(label, x + 0.3, y + width / 2, cell)
        if kit_mark:
            self.text((cell or self.top).name.split("$")[0], x + 0.1, y + 0.1, cell)

    def place(self, cell, x, y, rotation=0, mirror=False):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def run(module, argv, capsys):
    status = module.main(argv)
    captured = capsys.readouterr()
    return status, captured.out.splitlines(), captured.err


def garbled(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream file" * 8)
    return str(path)


# ----------------------------------------------------------------------------
# fingers.py
# ----------------------------------------------------------------------------
def pair_drawing(skip=(), **changes):
    """The pair case as drawn, with devices left out or drawn with other sizes."""
    devices = {
        "xsw":     dict(count=2, width=4.0, length=0.45),
        "xh1.xn1": dict(count=3, width=2.0, length=1.0),
        "xh1.xp1": dict(count=1, width=4.0, length=0.4, pmos=True),
        "xh2.xn1": dict(count=3, width=2.0, length=1.0),
        "xh2.xp1": dict(count=1, width=4.0, length=0.4, pmos=True),
    }
    drawing = Drawing("pair_top")
    for index, (label, size) in enumerate(devices.items()):
        if label in skip:
            continue
        size = dict(size, **changes.get(label, {}))
        drawing.mos(size.pop("label", label), 10.0 * index, 0.0, **size)
    drawing.mos("dummy", 60.0, 0.0, 1, 2.0, 1.0)
    drawing.mos("dummy", 70.0, 0.0, 1, 2.0, 1.0)
    return drawing


def fingers_run(path, capsys, schematic=(PAIR,), top="pair_top"):
    return run(fingers, ["--gds", path, "--top", top, "--schematic", *schematic], capsys)


def test_fingers_clean(tmp_path, capsys):
    status, out, _ = fingers_run(pair_drawing().write(tmp_path / "pair.gds"), capsys)
    assert out == ["fingers_mismatches = 0"]
    assert status == 0


def test_fingers_kit_cell_mark_ignored(tmp_path, capsys):
    drawing = pair_drawing(skip=("xsw",))
    cell = drawing.layout.create_cell("nmosHV$1")
    drawing.mos("xsw", 0.0, 0.0, 2, 4.0, 0.45, cell=cell, kit_mark=True)
    drawing.place(cell, 0.0, 0.0)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == ["fingers_mismatches = 0"]
    assert status == 0


@pytest.mark.parametrize("rotation, mirror", [(1, False), (2, False), (3, True), (0, True)])
def test_fingers_rotated_device_passes(tmp_path, capsys, rotation, mirror):
    drawing = pair_drawing(skip=("xh2.xn1",))
    cell = drawing.layout.create_cell("turned")
    drawing.mos("xh2.xn1", 0.0, 0.0, 3, 2.0, 1.0, cell=cell)
    drawing.place(cell, 30.0, 20.0, rotation, mirror)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == ["fingers_mismatches = 0"]
    assert status == 0


# Drawn changes to the pair case and the lines they must give
FINGER_MISSES = [
    ("same_width_other_count", (), {"xh1.xn1": dict(count=2, width=3.0)},
     ["xh1.xn1: drawn 2 fingers of 3.00 um, schematic 3 of 2.00 um"]),
    ("split_the_other_way", (), {"xsw": dict(count=4, width=2.0)},
     ["xsw: drawn 4 fingers of 2.00 um, schematic 2 of 4.00 um"]),
    ("finger_missing", (), {"xh1.xn1": dict(count=2)},
     ["xh1.xn1: drawn 2 fingers of 2.00 um, schematic 3 of 2.00 um"]),
    ("wrong_length", (), {"xh2.xp1": dict(length=0.45)},
     ["xh2.xp1: drawn length 0.45 um, schematic 0.40 um"]),
    ("wrong_type", (), {"xh1.xp1": dict(pmos=False)},
     ["xh1.xp1: drawn nMOS (outside NWell), schematic pMOS"]),
    ("missing_device", ("xh2.xn1",), {},
     ["xh2.xn1: in the schematic, no label in the GDS"]),
    ("unlabelled_device", (), {"xh2.xn1": dict(label=None)},
     ["xh2.xn1: in the schematic, no label in the GDS",
      "unlabelled Activ at (30.000, 0.000; 35.400, 2.000): 3 gate fingers under no label"]),
]


@pytest.mark.parametrize("skip, changes, expected", [case[1:] for case in FINGER_MISSES],
                         ids=[case[0] for case in FINGER_MISSES])
def test_fingers_miss(tmp_path, capsys, skip, changes, expected):
    drawing = pair_drawing(skip=skip, **changes)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == expected + [f"fingers_mismatches = {len(expected)}"]
    assert status == 1


def test_fingers_width_tolerance(tmp_path, capsys):
    inside = pair_drawing(**{"xsw": dict(width=4.001)}).write(tmp_path / "inside.gds")
    outside = pair_drawing(**{"xsw": dict(width=3.998)}).write(tmp_path / "outside.gds")
    assert fingers_run(inside, capsys)[0] == 0
    status, out, _ = fingers_run(outside, capsys)
    assert out == ["xsw: drawn 2 fingers of 3.998 um, schematic 2 of 4.00 um", "fingers_mismatches = 1"]
    assert status == 1


def test_fingers_extra_label(tmp_path, capsys):
    drawing = pair_drawing()
    drawing.mos("xh3.xn1", 80.0, 0.0, 3, 2.0, 1.0)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == ["xh3.xn1: labelled at (80.300, 1.000), no device in the schematic",
                   "fingers_mismatches = 1"]
    assert status == 1


def test_fingers_label_off_activ(tmp_path, capsys):
    drawing = pair_drawing(**{"xsw": dict(label=None)})
    drawing.text("xsw", -5.0, -5.0)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == ["xsw: label at (-5.000, -5.000) lies on no Activ",
                   "unlabelled Activ at (0.000, 0.000; 2.700, 4.000): 2 gate fingers under no label",
                   "fingers_mismatches = 2"]
    assert status == 1


def test_fingers_label_twice_and_shared_activ(tmp_path, capsys):
    drawing = pair_drawing(**{"xh1.xp1": dict(label=None)})
    drawing.text("xsw", 1.0, 1.0)
    drawing.text("xh1.xp1", 10.5, 1.0)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == ["xsw: labelled 2 times, at (0.300, 2.000), (1.000, 1.000)",
                   "xh1.xn1, xh1.xp1: labels share the Activ at (10.000, 0.000; 15.400, 2.000)",
                   "unlabelled Activ at (0.000, 0.000; 2.700, 4.000): 2 gate fingers under no label",
                   "unlabelled Activ at (10.000, 0.000; 15.400, 2.000): 3 gate fingers under no label",
                   "unlabelled Activ at (20.000, 0.000; 21.600, 4.000): 1 gate finger under no label",
                   "fingers_mismatches = 5"]
    assert status == 1


def test_fingers_gate_ending_inside_activ(tmp_path, capsys):
    drawing = pair_drawing(skip=("xsw",))
    drawing.box("Activ", 0.0, 0.0, 2.7, 4.0)
    drawing.box("GatPoly", 0.6, -0.2, 1.05, 4.2)
    drawing.box("GatPoly", 1.65, -0.2, 2.1, 3.0)
    drawing.text("xsw", 0.3, 2.0)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == ["xsw: gate at (1.650, 0.000; 2.100, 3.000) is not one rectangle across Activ",
                   "fingers_mismatches = 1"]
    assert status == 1


def test_fingers_device_across_well_edge(tmp_path, capsys):
    drawing = pair_drawing()
    drawing.box("NWell", 1.0, -1.0, 5.0, 5.0)
    status, out, _ = fingers_run(drawing.write(tmp_path / "pair.gds"), capsys)
    assert out == ["xsw: drawn across the NWell edge, schematic nMOS", "fingers_mismatches = 1"]
    assert status == 1


def test_fingers_command_line(tmp_path):
    path = pair_drawing(**{"xh1.xn1": dict(count=2, width=3.0)}).write(tmp_path / "pair.gds")
    result = subprocess.run([sys.executable, os.path.join(SCRIPTS, "fingers.py"), "--gds", path,
                             "--top", "pair_top", "--schematic", PAIR], capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1] == "fingers_mismatches = 1"


@pytest.mark.parametrize("case", ["garbled_value.spice", "garbled_line.spice", "absent.spice"])
def test_fingers_bad_schematic(tmp_path, capsys, case):
    path = pair_drawing().write(tmp_path / "pair.gds")
    status, out, err = fingers_run(path, capsys, schematic=(os.path.join(CASES, case),))
    assert status == 2
    assert out == []
    assert case in err


def test_fingers_top_subckt_missing(tmp_path, capsys):
    path = pair_drawing().write(tmp_path / "pair.gds")
    status, out, err = run(fingers, ["--gds", path, "--top", "pair_top", "--subckt", "nothere",
                                     "--schematic", PAIR], capsys)
    assert (status, out) == (2, [])
    assert "nothere" in err


# ----------------------------------------------------------------------------
# latchup.py
# ----------------------------------------------------------------------------
def tie(drawing, x1, y1, x2, y2):
    drawing.box("Activ", x1, y1, x2, y2)
    drawing.box("pSD", x1, y1, x2, y2)


def latchup_run(drawing, tmp_path, capsys):
    return run(latchup, ["--gds", drawing.write(tmp_path / "lu.gds"), "--top", "case"], capsys)


def strip(length):
    """An N+ strip running from a tie at its left end."""
    drawing = Drawing()
    tie(drawing, -1.0, 0.0, 0.0, 2.0)
    drawing.box("Activ", 0.0, 0.0, length, 2.0)
    return drawing


def test_latchup_near_strip_passes(tmp_path, capsys):
    status, out, _ = latchup_run(strip(15.0), tmp_path, capsys)
    assert (status, out) == (0, ["latchup_violations = 0"])


def test_latchup_far_part_named(tmp_path, capsys):
    status, out, _ = latchup_run(strip(25.0), tmp_path, capsys)
    assert out == ["N+ area at (0.000, 0.000; 25.000, 2.000): part at (20.000, 0.000; 25.000, 2.000) "
                   "is more than 20 um from a ptap", "latchup_violations = 1"]
    assert status == 1


def test_latchup_bound(tmp_path, capsys):
    assert latchup_run(strip(20.0), tmp_path, capsys)[0] == 0
    status, out, _ = latchup_run(strip(20.01), tmp_path, capsys)
    assert status == 1
    assert "part at (20.000, 0.000; 20.010, 2.000)" in out[0]


@pytest.mark.parametrize("offset, status", [(13.9, 0), (14.2, 1)])
def test_latchup_diagonal_is_euclidean(tmp_path, capsys, offset, status):
    drawing = Drawing()
    tie(drawing, -1.0, -1.0, 0.0, 0.0)
    drawing.box("Activ", offset, offset, offset + 0.2, offset + 0.2)
    assert latchup_run(drawing, tmp_path, capsys)[0] == status


@pytest.mark.parametrize("near_left", [True, False])
def test_latchup_nearest_tie_counts(tmp_path, capsys, near_left):
    drawing = Drawing()
    drawing.box("Activ", 0.0, 0.0, 2.0, 2.0)
    near, far = (-15.0, 27.0) if near_left else (27.0, -15.0)
    tie(drawing, near, 0.0, near + 1.0, 2.0)
    tie(drawing, far, 0.0, far + 1.0, 2.0)
    assert latchup_run(drawing, tmp_path, capsys)[1] == ["latchup_violations = 0"]


def test_latchup_well_and_ptap_ignored(tmp_path, capsys):
    drawing = strip(15.0)
    drawing.box("Activ", 40.0, 0.0, 45.0, 2.0)
    drawing.box("NWell", 39.0, -1.0, 46.0, 3.0)
    drawing.box("Activ", 40.0, 10.0, 45.0, 12.0)
    drawing.box("pSD", 39.5, 9.5, 45.5, 12.5)
    status, out, _ = latchup_run(drawing, tmp_path, capsys)
    assert (status, out) == (0, ["latchup_violations = 0"])


def test_latchup_area_half_in_well(tmp_path, capsys):
    drawing = strip(30.0)
    drawing.box("NWell", 22.0, -1.0, 31.0, 3.0)
    status, out, _ = latchup_run(drawing, tmp_path, capsys)
    assert status == 1
    assert out[0].endswith("part at (20.000, 0.000; 22.000, 2.000) is more than 20 um from a ptap")


# ----------------------------------------------------------------------------
# widespace.py
# ----------------------------------------------------------------------------
def lines(layer, width, space, run, other=0.2, narrow_first=False, length=None):
    """A line of the given width beside a narrower one, facing it over run um."""
    drawing = Drawing()
    length = length or run
    if narrow_first:
        drawing.box(layer, -space - other, 0.0, -space, run)
        drawing.box(layer, 0.0, 0.0, width, length)
    else:
        drawing.box(layer, 0.0, 0.0, width, length)
        drawing.box(layer, width + space, 0.0, width + space + other, run)
    return drawing


def widespace_run(drawing, tmp_path, capsys):
    return run(widespace, ["--gds", drawing.write(tmp_path / "ws.gds"), "--top", "case"], capsys)


@pytest.mark.parametrize("narrow_first", [False, True])
def test_widespace_metal1_fails_with_place(tmp_path, capsys, narrow_first):
    status, out, _ = widespace_run(lines("Metal1", 0.31, 0.21, 5.0, narrow_first=narrow_first),
                                   tmp_path, capsys)
    place = "(-0.210, 0.000; 0.000, 5.000)" if narrow_first else "(0.310, 0.000; 0.520, 5.000)"
    assert out == [f"Metal1 M1.e 0.22 um: space 0.210 um at {place}", "widespace_violations = 1"]
    assert status == 1


@pytest.mark.parametrize("width, space, run_length", [(0.30, 0.21, 5.0), (0.31, 0.22, 5.0),
                                                      (0.31, 0.21, 1.0), (0.31, 0.19, 0.9)])
def test_widespace_metal1_inside_bounds(tmp_path, capsys, width, space, run_length):
    drawing = lines("Metal1", width, space, run_length, length=5.0)
    assert widespace_run(drawing, tmp_path, capsys)[1] == ["widespace_violations = 0"]


def test_widespace_run_just_above_bound(tmp_path, capsys):
    status, out, _ = widespace_run(lines("Metal1", 0.31, 0.21, 1.01, length=5.0), tmp_path, capsys)
    assert status == 1
    assert out[0].startswith("Metal1 M1.e 0.22 um: space 0.210 um")


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_widespace_upper_metals(tmp_path, capsys, layer):
    rule = f"M{layer[-1]}.e"
    status, out, _ = widespace_run(lines(layer, 0.40, 0.23, 5.0), tmp_path, capsys)
    assert out == [f"{layer} {rule} 0.24 um: space 0.230 um at (0.400, 0.000; 0.630, 5.000)",
                   "widespace_violations = 1"]
    assert status == 1
    for width, space in ((0.39, 0.23), (0.40, 0.24)):
        assert widespace_run(lines(layer, width, space, 5.0), tmp_path, capsys)[0] == 0


@pytest.mark.parametrize("layer", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"])
def test_widespace_ten_micron_rule(tmp_path, capsys, layer):
    rule = f"M{layer[-1]}.f"
    status, out, _ = widespace_run(lines(layer, 10.01, 0.5, 12.0), tmp_path, capsys)
    assert out == [f"{layer} {rule} 0.60 um: space 0.500 um at (10.010, 0.000; 10.510, 12.000)",
                   "widespace_violations = 1"]
    assert status == 1
    for width, space, run_length in ((10.0, 0.5, 12.0), (10.01, 0.6, 12.0), (10.01, 0.5, 10.0)):
        drawing = lines(layer, width, space, run_length, length=12.0)
        assert widespace_run(drawing, tmp_path, capsys)[0] == 0


def test_widespace_topmetal2(tmp_path, capsys):
    status, out, _ = widespace_run(lines("TopMetal2", 5.01, 4.9, 60.0, other=2.0), tmp_path, capsys)
    assert out == ["TopMetal2 TM2.bR 5.00 um: space 4.900 um at (5.010, 0.000; 9.910, 60.000)",
                   "widespace_violations = 1"]
    assert status == 1
    for width, space, run_length in ((5.0, 4.9, 60.0), (5.01, 5.0, 60.0), (5.01, 4.9, 50.0)):
        drawing = lines("TopMetal2", width, space, run_length, other=2.0, length=60.0)
        assert widespace_run(drawing, tmp_path, capsys)[0] == 0


def test_widespace_topmetal2_inductor_exempt(tmp_path, capsys):
    drawing = lines("TopMetal2", 5.01, 4.9, 60.0, other=2.0)
    drawing.box("IND", -1.0, -1.0, 6.0, 61.0)
    assert widespace_run(drawing, tmp_path, capsys)[1] == ["widespace_violations = 0"]


def test_widespace_two_wide_lines(tmp_path, capsys):
    status, out, _ = widespace_run(lines("Metal2", 0.40, 0.23, 5.0, other=0.5), tmp_path, capsys)
    assert out == ["Metal2 M2.e 0.24 um: space 0.230 um at (0.400, 0.000; 0.630, 5.000)",
                   "widespace_violations = 1"]
    assert status == 1


def test_widespace_wide_line_alone(tmp_path, capsys):
    drawing = Drawing()
    drawing.box("Metal1", 0.0, 0.0, 12.0, 12.0)
    drawing.box("Metal1", 12.0, 5.0, 20.0, 5.2)
    assert widespace_run(drawing, tmp_path, capsys) == (0, ["widespace_violations = 0"], "")


# ----------------------------------------------------------------------------
# Inputs that must stop every script
# ----------------------------------------------------------------------------
CHECKS = {
    "fingers":   (fingers, lambda: pair_drawing(), "pair_top", ["--schematic", PAIR]),
    "latchup":   (latchup, lambda: strip(15.0), "case", []),
    "widespace": (widespace, lambda: lines("Metal1", 0.31, 0.22, 5.0), "case", []),
}


@pytest.mark.parametrize("script", sorted(CHECKS))
@pytest.mark.parametrize("case", ["absent", "garbled", "no_top", "no_shapes"])
def test_bad_layout(tmp_path, capsys, script, case):
    module, draw, top, extra = CHECKS[script]
    path = str(tmp_path / "absent.gds")
    if case == "garbled":
        path = garbled(tmp_path)
    elif case == "no_top":
        path, top = draw().write(tmp_path / "case.gds"), "other"
    elif case == "no_shapes":
        drawing = Drawing(top)
        drawing.box("NWell", 0, 0, 2, 2)
        path = drawing.write(tmp_path / "case.gds")
    status, out, err = run(module, ["--gds", path, "--top", top, *extra], capsys)
    assert (status, out) == (2, [])
    assert err.startswith("error:")
