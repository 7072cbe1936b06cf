#!/usr/bin/env python3
# ============================================================================
# mismatch_summary.py -- mean, sigma and worst sample of a mismatch run
# ============================================================================
"""Summarise the sampled rows of a chop mismatch run from signoff's
spec/values.csv. Exits 1 when the file cannot be read or the three-sigma
offset misses its limit."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Rows and their centre values
# ----------------------------------------------------------------------------
ROWS = [
    ("offset_mismatch",    "offset", 0.0),
    ("gain_mismatch",      "gain",   20.0),
    ("vocm_chop_mismatch", "vocm",   0.85),
]
OFFSET_LIMIT_UV = 50.0

SAMPLE = re.compile(r"^(?P<where>.*\S)\s+sample\s+(?P<sample>\d+)$")
HEADER = ["row", "where", "value", "unit", "netlist"]


class SummaryError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def read_samples(path):
    """Sampled values by (row, condition), each a dict of sample -> value."""
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != HEADER:
            raise SummaryError(f"{path}: header is {header}, expected {HEADER}")
        groups = {}
        units = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(HEADER):
                raise SummaryError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
            row, where, value, unit, _ = fields
            match = SAMPLE.match(where)
            if not match:
                continue
            try:
                value = float(value)
            except ValueError:
                raise SummaryError(f"{path}:{number}: value {value!r} is not a number") from None
            if not math.isfinite(value):
                raise SummaryError(f"{path}:{number}: value {value!r} is not finite")
            samples = groups.setdefault((row, match["where"]), {})
            sample = int(match["sample"])
            if sample in samples:
                raise SummaryError(f"{path}:{number}: sample {sample} of {row} repeats")
            samples[sample] = value
            units[row] = unit
    return groups, units


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------
def summarise(samples, centre):
    """Mean, sample sigma and the sample farthest from centre, sign kept."""
    values = list(samples.values())
    if len(values) < 2:
        raise SummaryError("a sigma needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(sorted(samples), key=lambda sample: abs(samples[sample] - centre))
    return mean, sigma, worst, samples[worst]


def report(groups, units):
    lines = []
    missed = []
    width = max([len("condition")] + [len(where) for _, where in groups])
    header = (f"{'figure':<8} {'condition':<{width}} {'n':>3} {'mean':>12} {'sigma':>12} "
              f"{'worst':>12} {'sample':>6}  unit")
    lines.append(header)
    lines.append("-" * len(header))
    offsets = []
    for row, label, centre in ROWS:
        conditions = sorted(where for name, where in groups if name == row)
        if not conditions:
            raise SummaryError(f"no sampled values of row {row}")
        for where in conditions:
            samples = groups[(row, where)]
            mean, sigma, worst, value = summarise(samples, centre)
            lines.append(f"{label:<8} {where:<{width}} {len(samples):>3} {mean:>12.6g} {sigma:>12.6g} "
                         f"{value:>12.6g} {worst:>6}  {units[row]}")
            if row == "offset_mismatch":
                offsets.append((where, abs(mean) + 3 * sigma))

    lines.append("")
    for where, three_sigma in offsets:
        status = "met" if three_sigma <= OFFSET_LIMIT_UV else "missed"
        lines.append(f"three-sigma offset at {where}: {three_sigma:.4g} uV (|mean| + 3 sigma), "
                     f"limit {OFFSET_LIMIT_UV:g} uV, {status}")
        if status == "missed":
            missed.append(where)
    return "\n".join(lines), missed


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    args = parser.parse_args(argv)
    try:
        groups, units = read_samples(args.values)
        text, missed = report(groups, units)
    except (OSError, SummaryError) as error:
        print(f"mismatch_summary: {error}", file=sys.stderr)
        return 1
    print(text)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
