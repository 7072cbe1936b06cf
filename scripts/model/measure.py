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


def held_average(time, values, start, stop):
    """Mean over [start, stop] of a model record, which holds each value for
    one step about its sample. Exact for a square wave whose edges fall on
    step boundaries, where interpolation would not be."""
    if stop <= start or len(time) < 2:
        raise MeasureError(f"empty window {start} to {stop}")
    step = time[1] - time[0]
    inside = [value for instant, value in zip(time, values) if start < instant < stop]
    if not inside or abs(len(inside) * step - (stop - start)) > step / 2:
        raise MeasureError(f"the record does not cover {start} to {stop} in steps of {step}")
    return sum(inside) / len(inside)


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


def ripple(time, values, stop, period, window):
    """Largest distance of a model record from the mean of the period that
    ends at stop, over the last window of each of its two halves."""
    mean = held_average(time, values, stop - period, stop)
    largest = 0.0
    for end in (stop - period / 2, stop):
        inside = [value for instant, value in zip(time, values) if end - window <= instant <= end]
        if not inside:
            raise MeasureError(f"no samples from {end - window} to {end}")
        largest = max(largest, max(inside) - mean, mean - min(inside))
    return largest


def agreement_pct(model, spice):
    if spice == 0:
        raise MeasureError("transistor output is zero")
    return 100.0 * (model - spice) / spice
