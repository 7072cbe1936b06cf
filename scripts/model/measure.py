# ============================================================================
# measure.py -- figures of the model bench
# ============================================================================
"""Reading of simulator output and the settled, wake and agreement figures."""

import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import wave  # noqa: E402

WaveError = wave.WaveError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def parse_figures(text, names, prefix=""):
    """Return {name: value} for lines 'name = number' (after prefix), each
    name exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        match = FIGURE.match(line[len(prefix):])
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        if name in found:
            raise MeasureError(f"'{name}' is printed more than once")
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"'{name}' is not a number: {field}")
        if math.isnan(value) or math.isinf(value):
            raise MeasureError(f"'{name}' is not finite: {field}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("missing: " + ", ".join(missing))
    return found


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_two_columns(path, header=False):
    """Time and value from a file of two numbers a line, after an optional
    header line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if header:
        if not lines:
            raise MeasureError(f"{path} is empty")
        lines = lines[1:]
    time, values = [], []
    for number, fields in enumerate(lines, 2 if header else 1):
        if len(fields) != 2:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 2")
        try:
            pair = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in pair):
            raise MeasureError(f"{path}:{number}: not a finite number")
        if time and pair[0] < time[-1]:
            raise MeasureError(f"{path}:{number}: time runs backwards")
        time.append(pair[0])
        values.append(pair[1])
    if len(time) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    return time, values


def write_two_columns(path, time, values, header):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for instant, value in zip(time, values):
            handle.write(f"{instant:.9e} {value:.9e}\n")


def window_average(time, values, start, stop):
    """Mean over [start, stop], which must lie inside the waveform."""
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside {time[0]} to {time[-1]}")
    try:
        return wave.average(time, values, start, stop)
    except WaveError as error:
        raise MeasureError(str(error))


def settled(time, values, period, periods=2):
    """Mean over the last whole periods of the waveform."""
    stop = time[-1]
    return window_average(time, values, stop - periods * period, stop)


def cut(time, values, stop):
    """The waveform up to stop."""
    kept = [index for index, instant in enumerate(time) if instant <= stop]
    return [time[index] for index in kept], [values[index] for index in kept]


def wake(time, values, release, period, tolerance=0.005):
    """Release to the output within tolerance of its settled value, by the
    trailing one-period average."""
    final = settled(time, values, period)

    # The first whole trailing period may end exactly one period after the
    # first sample, and rounding then puts its start before the waveform. The
    # search starts a hair later, and the result is taken back to release.
    start = max(release, time[0] + period * (1 + 1e-9))
    try:
        return wave.wake_time(time, values, start, period, final, tolerance) + start - release
    except WaveError as error:
        raise MeasureError(str(error))


def agreement_pct(model, spice):
    if spice == 0:
        raise MeasureError("transistor output is zero")
    return 100.0 * (model - spice) / spice
