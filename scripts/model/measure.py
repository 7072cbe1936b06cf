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
        time, columns = wave.read_columns(path, ["value"], header)
    except WaveError as error:
        raise MeasureError(str(error))
    return time, columns["value"]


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
    try:
        return wave.wake_time(time, values, release, period, final, tolerance)
    except WaveError as error:
        raise MeasureError(str(error))


def agreement_pct(model, spice):
    if spice == 0:
        raise MeasureError("transistor output is zero")
    return 100.0 * (model - spice) / spice
