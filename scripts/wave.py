# ============================================================================
# wave.py -- waveform reading and period-averaged measurements
# ============================================================================
"""Settled averages and wake time of chopped waveforms.

Chopper ripple stays on the outputs, so every settled figure is an average
over whole chopper periods.
"""

import math


class WaveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_columns(path, names, header=False):
    """Read an ngspice wrdata file into {name: (time, values)}, after one
    header line where header is set.

    wrdata writes one time column before each vector, so a file of n vectors
    has 2n numbers on each line.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}")
    if not lines:
        raise WaveError(f"{path} is empty")
    first = 1
    if header:
        lines, first = lines[1:], 2
    width = 2 * len(names)
    time, columns = [], [[] for _ in names]
    for number, fields in enumerate(lines, first):
        if len(fields) != width:
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise WaveError(f"{path}:{number}: not a finite number")
        time.append(values[0])
        for index in range(len(names)):
            columns[index].append(values[2 * index + 1])
    if len(time) < 2:
        raise WaveError(f"{path}: fewer than two time points")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise WaveError(f"{path}: time runs backwards at {later}")
    return time, dict(zip(names, columns))


# ----------------------------------------------------------------------------
# Integrals and averages
# ----------------------------------------------------------------------------

def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveError(f"{instant} lies outside the waveform ({time[0]} to {time[-1]})")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[high]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def cumulative_integral(time, values):
    total, result = 0.0, [0.0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        total += 0.5 * step * (values[index] + values[index - 1])
        result.append(total)
    return result


def average(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if stop <= start:
        raise WaveError(f"empty window {start} to {stop}")
    integral = cumulative_integral(time, values)
    return (value_at(time, integral, stop) - value_at(time, integral, start)) / (stop - start)


def settled_average(time, values, period, periods):
    """Mean over the last whole periods of the waveform."""
    stop = time[-1]
    return average(time, values, stop - periods * period, stop)


# ----------------------------------------------------------------------------
# Edges and wake time
# ----------------------------------------------------------------------------

def crossings(time, values, level, direction):
    """Instants where the waveform crosses level, rising (+1) or falling (-1)."""
    if direction not in (1, -1):
        raise WaveError("direction is +1 or -1")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if direction * before < 0 <= direction * after:
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def wake_time(time, values, release, period, final, tolerance, step=None):
    """Time from release until every trailing one-period average stays within
    tolerance (a fraction) of final."""
    if final == 0:
        raise WaveError("final value is zero, so a relative tolerance has no meaning")
    step = step or period / 500
    integral = cumulative_integral(time, values)
    band = abs(final) * tolerance
    first = max(release, time[0] + period)
    count = int((time[-1] - first) / step)
    if count < 1:
        raise WaveError("waveform ends before one period after the release")
    last_outside = None
    for index in range(count + 1):
        end = first + index * step

        # time[0] + period - period can round below time[0]
        begin = max(end - period, time[0])
        mean = (value_at(time, integral, end) - value_at(time, integral, begin)) / period
        if abs(mean - final) > band:
            last_outside = end
    if last_outside is None:
        return first - release
    if last_outside + step > time[-1] - period:
        raise WaveError("output never settles within the waveform")
    return last_outside + step - release


def aligned_wake_time(time, values, edges, release, final, tolerance):
    """Time from release to the end of the first window between successive
    edges after release from which every later window's average stays within
    tolerance (a fraction) of final."""
    if final == 0:
        raise WaveError("final value is zero, so a relative tolerance has no meaning")
    starts = [edge for edge in edges if edge > release]
    if len(starts) < 2:
        raise WaveError("fewer than two clock edges after the release, so no aligned window")
    integral = cumulative_integral(time, values)
    band = abs(final) * tolerance
    windows = list(zip(starts, starts[1:]))
    settled = len(windows)
    for index in reversed(range(len(windows))):
        begin, end = windows[index]
        mean = (value_at(time, integral, end) - value_at(time, integral, begin)) / (end - begin)
        if abs(mean - final) > band:
            break
        settled = index

    # Settling in the last window is refused, because no later window shows
    # that it stays.
    if settled >= len(windows) - 1:
        raise WaveError("output never settles on aligned windows within the waveform")
    return windows[settled][1] - release


def largest_window_average(time, values, start, stop, window, step=None):
    """Largest magnitude of the moving average over window inside [start, stop].

    Short charge kicks (a load settling, a switch closing) average away, and a
    standing current stays.
    """
    if stop - start < window:
        raise WaveError(f"interval {start} to {stop} is shorter than the {window} window")
    step = step or window / 50
    integral = cumulative_integral(time, values)
    count = int((stop - start - window) / step)
    largest = 0.0
    for index in range(count + 1):
        end = start + window + index * step
        mean = (value_at(time, integral, end) - value_at(time, integral, end - window)) / window
        largest = max(largest, abs(mean))
    return largest
