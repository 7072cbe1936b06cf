#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py -- parallel fingers of an extracted netlist as one device
# ============================================================================
# Magic writes every gate finger of the drawn core as a device of its own, so
# the extracted core holds 312 MOS devices where its schematic holds about 40,
# and every simulation of the amplifier spends most of its time evaluating
# them. This script writes the same netlist with the fingers that share
# drain, gate, source, bulk, model, width and length merged into one device:
#
#   w  = sum of the finger widths, ng = number of fingers
#   ad = sum of the finger areas on the merged device's drain net, and the
#        same for as, pd and ps
#
# The kit's sg13_hv models take w as the total width over ng fingers, and the
# areas as given when as is not zero, so the merged device carries the same
# channel and the same junctions. The kit draws threshold mismatch with a
# sigma over the root of the total w*l, so one device of N fingers has the
# spread of the N fingers' mean. Devices with every terminal on one net
# (shorted dummies) carry no current and no charge between nets, and are left
# out. Capacitors and every other line are copied as they are.
#
# Usage: merge_fingers.py IN OUT
import os
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
AREAS = ("ad", "as", "pd", "ps")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError("not a number: " + text)
    return float(match.group(1)) * UNITS[match.group(2)]


def parse_device(line):
    """Name, nets (d, g, s, b), model and parameters of one MOS line, or
    None for a line that is not a kit MOS device."""
    words = line.split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) != 5 or plain[4] not in MOS_MODELS:
        return None
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, _, text = word.partition("=")
            params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError("device without " + key + ": " + line.strip())
    for key in ("ng", "m"):
        if key in params and value(params[key]) != 1:
            raise MergeError("device with " + key + " other than 1: " + line.strip())
    return {"name": words[0], "nets": plain[:4], "model": plain[4], "params": params}


def number(x):
    return "%.6g" % x


def merge(lines):
    """The netlist lines with parallel fingers merged; also the counts of
    devices read and written."""
    out, groups, order = [], {}, []
    read = 0
    subckt = None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subckt = words[1] if len(words) > 1 else ""
        elif words and words[0].lower() == ".ends":
            subckt = None
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        read += 1
        d, g, s, b = device["nets"]
        if d == g == s == b:
            continue
        p = device["params"]
        key = (subckt, device["model"], g, b, tuple(sorted((d, s))), value(p["w"]), value(p["l"]))
        if key not in groups:
            groups[key] = {"first": device, "drain": d, "source": s, "n": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "slot": len(out)}
            order.append(key)
            out.append(None)
        group = groups[key]
        group["n"] += 1
        same = d == group["drain"]
        areas = {k: value(p.get(k, "0")) for k in AREAS}
        group["ad"] += areas["ad"] if same else areas["as"]
        group["as"] += areas["as"] if same else areas["ad"]
        group["pd"] += areas["pd"] if same else areas["ps"]
        group["ps"] += areas["ps"] if same else areas["pd"]
    for key in order:
        group = groups[key]
        _, model, g, b, _, w, l = key
        first = group["first"]
        extra = " ".join("%s=%s" % (k, v) for k, v in first["params"].items()
                         if k not in ("w", "l", "ng", "m") + AREAS)
        text = "%s %s %s %s %s %s w=%s l=%s ng=%d ad=%s as=%s pd=%s ps=%s %s" % (
            first["name"], group["drain"], g, group["source"], b, model,
            number(w * group["n"]), number(l), group["n"],
            number(group["ad"]), number(group["as"]), number(group["pd"]),
            number(group["ps"]), extra)
        out[group["slot"]] = text.rstrip() + "\n"
    return out, read, len(order)


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise MergeError(argv[1] + " holds no subcircuit")
        out, read, written = merge(lines)
        if read == 0:
            raise MergeError(argv[1] + " holds no kit MOS device")
    except (OSError, MergeError) as error:
        print("merge_fingers: " + str(error), file=sys.stderr)
        return 1
    head = ("* Generated by scripts/layout/merge_fingers.py from %s:\n"
            "* %d extracted MOS devices written as %d, parallel fingers merged\n"
            % (os.path.basename(argv[1]), read, written))
    with open(argv[2], "w") as handle:
        handle.write(head + "".join(out))
    print("merge_fingers: %d devices as %d" % (read, written))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
