#!/usr/bin/env python3
# ============================================================================
# fingers.py -- schematic w, l and ng against the drawn gate fingers
# ============================================================================
# Each drawn device carries a TEXT label with its instance path inside its own
# Activ rectangle. A finger is one piece of GatPoly over Activ. Its length is
# measured along the two edges that lie on the Activ border, its width along
# the two poly edges, so any orientation in steps of 90 degrees reads alike.

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds import Layout, LayoutError, finish, parser  # noqa: E402

MOS       = {"sg13_hv_nmos": "nMOS", "sg13_hv_pmos": "pMOS"}
NOT_MOS   = {"cparasitic", "rparasitic", "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim",
             "dantenna", "dpantenna", "ptap1", "ntap1"}
KIT_MARKS = {"nmoshv", "pmoshv", "nmos", "pmos"}
DUMMY     = "dummy"
TOLERANCE = 0.001
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER    = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)$")


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------
def si_value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise LayoutError(f"{where}: cannot read the value '{text}'")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(path):
    """(line number, text) with continuations joined and comments removed."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            text = re.sub(r"(^|\s)\$.*", "", raw).strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+"):
                if not lines:
                    raise LayoutError(f"{path}:{number}: continuation with nothing to continue")
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))
    return lines


def read_schematic(paths):
    """{subckt: (ports, [(instance, nodes, model, parameters, where)])} from every file."""
    circuits = {}
    for path in paths:
        current = None
        for number, text in logical_lines(path):
            where = f"{path}:{number}"
            words = text.lower().split()
            if words[0] == ".subckt":
                if current is not None or len(words) < 2 or any("=" in word for word in words):
                    raise LayoutError(f"{where}: cannot read the .subckt line")
                if words[1] in circuits:
                    raise LayoutError(f"{where}: subckt {words[1]} defined twice")
                current = words[1]
                circuits[current] = (words[2:], [])
            elif words[0] == ".ends":
                if current is None:
                    raise LayoutError(f"{where}: .ends outside a subckt")
                current = None
            elif words[0] == ".end" and current is None:
                break
            elif words[0].startswith("x") and current is not None:
                first = next((k for k, word in enumerate(words) if "=" in word), len(words))
                positional, parameters = words[1:first], {}
                for word in words[first:]:
                    key, _, value = word.partition("=")
                    if not key or not value or key in parameters:
                        raise LayoutError(f"{where}: cannot read the parameter '{word}'")
                    parameters[key] = value
                if not positional:
                    raise LayoutError(f"{where}: instance without a subckt name")
                circuits[current][1].append((words[0], positional[:-1], positional[-1], parameters, where))
            else:
                raise LayoutError(f"{where}: cannot read '{text}'")
        if current is not None:
            raise LayoutError(f"{path}: subckt {current} has no .ends")
    return circuits


def mos_size(nodes, model, parameters, where):
    if len(nodes) != 4:
        raise LayoutError(f"{where}: {model} needs 4 nodes, has {len(nodes)}")
    for key in ("w", "l"):
        if key not in parameters:
            raise LayoutError(f"{where}: {model} has no {key}=")
    if si_value(parameters.get("m", "1"), where) != 1:
        raise LayoutError(f"{where}: m= on a MOS cannot be compared with fingers")
    fingers = si_value(parameters.get("ng", "1"), where)
    if fingers < 1 or fingers != int(fingers):
        raise LayoutError(f"{where}: ng={parameters['ng']} is not a whole number of fingers")
    return {"type": MOS[model], "w": si_value(parameters["w"], where) * 1e6,
            "l": si_value(parameters["l"], where) * 1e6, "ng": int(fingers)}


def flatten(circuits, top):
    """{instance path: MOS size} from the top subckt down."""
    if top not in circuits:
        raise LayoutError(f"subckt {top} is in none of the schematic files")
    devices = {}

    def visit(name, prefix, stack):
        for instance, nodes, model, parameters, where in circuits[name][1]:
            path = prefix + instance
            if model in MOS:
                devices[path] = mos_size(nodes, model, parameters, where)
            elif model in NOT_MOS:
                continue
            elif model in circuits:
                if model in stack:
                    raise LayoutError(f"{where}: subckt {model} instantiates itself")
                if parameters:
                    raise LayoutError(f"{where}: parameters on subckt {model} are not read")
                if len(nodes) != len(circuits[model][0]):
                    raise LayoutError(f"{where}: {len(nodes)} nodes on {model}, "
                                      f"which has {len(circuits[model][0])} ports")
                visit(model, path + ".", stack + [model])
            else:
                raise LayoutError(f"{where}: unknown device or subckt {model}")

    visit(top, "", [top])
    return devices


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
def finger_size(gate, activ_edges):
    """(width, length) in dbu of one gate rectangle, or None when it is not one."""
    if not gate.is_box():
        return None
    box = gate.bbox()
    border = db.Edges(gate) & activ_edges
    across = sum(edge.length() for edge in border.each() if edge.dy() == 0)
    along = sum(edge.length() for edge in border.each() if edge.dx() == 0)
    if across == 2 * box.width() and along == 0:
        return box.height(), box.width()
    if along == 2 * box.height() and across == 0:
        return box.width(), box.height()
    return None


def is_kit_mark(string, cell):
    """The kit's MOS cells write their own name on TEXT."""
    return string.lower() in KIT_MARKS or string == cell.split("$")[0]


def number(value):
    text = f"{value:.3f}"
    return text[:-1] if text.endswith("0") else text


def device_misses(layout, path, size, shape, fingers, activ_edges, nwell):
    """Miss lines of one labelled device: fingers, length and type."""
    misses = []
    sizes = []
    for gate in fingers:
        measured = finger_size(gate, activ_edges)
        if measured is None:
            misses.append(f"{path}: gate at {layout.box(gate.bbox())} is not one rectangle across Activ")
        else:
            sizes.append((layout.um(measured[0]), layout.um(measured[1])))

    finger_width = size["w"] / size["ng"]
    widths = sorted(width for width, _ in sizes)
    if len(fingers) != size["ng"] or any(abs(width - finger_width) > TOLERANCE + 1e-9 for width in widths):
        if not widths:
            shown = f"{len(fingers)} fingers"
        elif widths[0] == widths[-1]:
            shown = f"{len(fingers)} fingers of {number(widths[0])} um"
        else:
            shown = f"{len(fingers)} fingers of {number(widths[0])} to {number(widths[-1])} um"
        misses.append(f"{path}: drawn {shown}, schematic {size['ng']} of {number(finger_width)} um")

    lengths = sorted(length for _, length in sizes)
    if any(abs(length - size["l"]) > TOLERANCE + 1e-9 for length in lengths):
        shown = number(lengths[0]) if lengths[0] == lengths[-1] else f"{number(lengths[0])} to {number(lengths[-1])}"
        misses.append(f"{path}: drawn length {shown} um, schematic {number(size['l'])} um")

    inside = (db.Region(shape) - nwell).is_empty()
    outside = (db.Region(shape) & nwell).is_empty()
    kind = "pMOS" if inside else "nMOS" if outside else None
    if kind != size["type"]:
        shown = f"{kind} ({'inside' if inside else 'outside'} NWell)" if kind else "across the NWell edge"
        misses.append(f"{path}: drawn {shown}, schematic {size['type']}")
    return misses


def compare(layout, devices):
    layout.require(["Activ", "GatPoly", "TEXT"])
    activ = layout.region("Activ")
    activ_edges = activ.edges()
    nwell = layout.region("NWell")
    shapes = layout.polygons("Activ")
    gates = list((layout.region("GatPoly") & activ).each_merged())
    misses = []

    def activ_under(point):
        holding = [shape for shape in shapes if shape.inside(point)]
        return max(holding, key=lambda shape: shape.area()) if holding else None

    # Labels and their Activ
    labels = {}
    for string, point, cell in layout.texts("TEXT"):
        if not is_kit_mark(string, cell):
            labels.setdefault(string.lower(), []).append(point)

    owners = []
    for name, points in sorted(labels.items()):
        if name != DUMMY and len(points) > 1:
            misses.append(f"{name}: labelled {len(points)} times, at "
                          + ", ".join(layout.point(point) for point in points))
            continue
        for point in points:
            shape = activ_under(point)
            if shape is None:
                misses.append(f"{name}: label at {layout.point(point)} lies on no Activ")
            else:
                owners.append((name, shape))

    sharing = {}
    for name, shape in owners:
        sharing.setdefault(str(shape), [shape]).append(name)
    for shape, *names in sharing.values():
        if len(names) > 1:
            misses.append(f"{', '.join(names)}: labels share the Activ at {layout.box(shape.bbox())}")

    # Fingers of each labelled Activ
    claimed = set()
    drawn = {}
    for name, shape in owners:
        if len(sharing[str(shape)]) > 2:
            continue
        fingers = []
        for index, gate in enumerate(gates):
            if index not in claimed and all(shape.inside(corner) for corner in gate.each_point_hull()):
                claimed.add(index)
                fingers.append(gate)
        drawn[name] = (shape, fingers)

    # Schematic against drawing
    for path, size in sorted(devices.items()):
        if path not in labels:
            misses.append(f"{path}: in the schematic, no label in the GDS")
        elif path in drawn:
            misses += device_misses(layout, path, size, *drawn[path], activ_edges, nwell)

    # Labels without a device, fingers without a label
    for name in sorted(labels):
        if name != DUMMY and name not in devices:
            misses.append(f"{name}: labelled at {layout.point(labels[name][0])}, no device in the schematic")

    loose = {}
    for index, gate in enumerate(gates):
        if index not in claimed:
            shape = activ_under(gate.bbox().center())
            place = shape.bbox() if shape is not None else gate.bbox()
            loose.setdefault(str(place), [place, 0])[1] += 1
    for place, count in sorted(loose.values(), key=lambda entry: (entry[0].bottom, entry[0].left)):
        fingers = "gate finger" if count == 1 else "gate fingers"
        misses.append(f"unlabelled Activ at {layout.box(place)}: {count} {fingers} under no label")
    return misses


def main(argv=None):
    command = parser("schematic w, l and ng against the drawn gate fingers")
    command.add_argument("--subckt", help="top subckt, when it differs from the top cell")
    command.add_argument("--schematic", nargs="+", required=True)
    options = command.parse_args(argv)

    def check():
        devices = flatten(read_schematic(options.schematic), (options.subckt or options.top).lower())
        return compare(Layout(options.gds, options.top), devices)

    return finish(check, "fingers_mismatches")


if __name__ == "__main__":
    sys.exit(main())
