#!/usr/bin/env python3
# ============================================================================
# mm_variant.py -- netlist variants for mismatch and threshold studies
# ============================================================================
"""Copy leaf netlists with kit devices taken out of the mismatch draw, or
with a voltage source in series with one device's gate."""

import argparse
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Kit devices with a mismatch switch
# ----------------------------------------------------------------------------
MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim"}
KIT = MOS | PASSIVES


class VariantError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------------
def logical_lines(text):
    """Join '+' continuation lines, keeping comment and blank lines apart."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines or lines[-1].startswith("*") or not lines[-1].strip():
                raise VariantError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def split_instance(line):
    """Return (tokens, comment) of an instance line."""
    body, _, comment = line.partition("$")
    return body.split(), comment.strip()


def device_of(tokens):
    """Index and name of the subcircuit that an x line instantiates."""
    for index, token in enumerate(tokens[1:], start=1):
        if "=" in token:
            return index - 1, tokens[index - 1]
    return len(tokens) - 1, tokens[-1]


def parse_target(text):
    """'SUBCKT:INSTANCE' into a lower-case pair."""
    subckt, sep, instance = text.partition(":")
    if not sep or not subckt or not instance:
        raise VariantError(f"expected SUBCKT:INSTANCE, got {text!r}")
    return subckt.lower(), instance.lower()


# ----------------------------------------------------------------------------
# Rewriting
# ----------------------------------------------------------------------------
def rewrite(text, keep=None, shift=None):
    """Rewrite one netlist.

    keep:  None leaves the mismatch draw alone; otherwise a set of
           (subckt, instance) pairs that keep it, every other kit device
           gets mm_ok=0.
    shift: None, or ((subckt, instance), volts) to put a source in series
           with that MOS gate.
    Returns the new text and the set of (subckt, instance) pairs seen.
    """
    out = []
    seen = set()
    subckt = None
    for line in logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            parts = stripped.split()
            if len(parts) < 2:
                raise VariantError(f"subcircuit without a name: {line!r}")
            subckt = parts[1].lower()
        elif lower.startswith(".ends"):
            subckt = None

        if not lower.startswith("x"):
            out.append(line)
            continue

        tokens, comment = split_instance(stripped)
        position, device = device_of(tokens)
        if device.lower() not in KIT:
            out.append(line)
            continue
        name = tokens[0].lower()
        seen.add((subckt, name))
        if device.lower() in MOS and position != 5:
            raise VariantError(f"MOS instance without four nodes: {line!r}")

        nodes = tokens[1:position]
        params = tokens[position + 1:]
        extra = []

        if keep is not None and (subckt, name) not in keep:
            params = [token for token in params if not token.lower().startswith("mm_ok=")]
            params.append("mm_ok=0")

        if shift is not None and (subckt, name) == shift[0]:
            if device.lower() not in MOS:
                raise VariantError(f"{tokens[0]} is not a MOS device")
            gate = nodes[1]
            nodes[1] = f"{gate}_{tokens[0]}_shift"
            extra.append(f"v{tokens[0]}_shift {nodes[1]} {gate} dc {shift[1]}")

        new = " ".join([tokens[0], *nodes, device, *params])
        if comment:
            new += "  $ " + comment
        out.append(new)
        out.extend(extra)
    return "\n".join(out) + "\n", seen


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", nargs="+", type=Path)
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--keep", action="append", metavar="SUBCKT:INSTANCE",
                        help="kit devices that keep their mismatch; all others get mm_ok=0")
    parser.add_argument("--shift", metavar="SUBCKT:INSTANCE=VOLTS",
                        help="source in series with this MOS gate, positive raises the gate")
    args = parser.parse_args(argv)

    try:
        keep = None
        if args.keep is not None:
            keep = {parse_target(item) for item in args.keep}
        shift = None
        if args.shift is not None:
            target, sep, volts = args.shift.partition("=")
            if not sep or not re.fullmatch(r"[-+]?[0-9.]+(e[-+]?[0-9]+)?[a-z]*", volts, re.I):
                raise VariantError(f"expected SUBCKT:INSTANCE=VOLTS, got {args.shift!r}")
            shift = (parse_target(target), volts)

        args.out.mkdir(parents=True, exist_ok=True)
        seen = set()
        for netlist in args.netlists:
            text, found = rewrite(netlist.read_text(), keep, shift)
            seen |= found
            banner = (f"* generated by scripts/mm_variant.py from {netlist}, do not edit\n")
            (args.out / netlist.name).write_text(banner + text)

        wanted = set(keep or ())
        if shift is not None:
            wanted.add(shift[0])
        missing = sorted(f"{subckt}:{name}" for subckt, name in wanted - seen)
        if missing:
            raise VariantError("no such kit device: " + ", ".join(missing))
    except (OSError, VariantError) as error:
        print(f"mm_variant: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
