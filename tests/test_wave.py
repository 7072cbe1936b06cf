# ============================================================================
# test_wave.py -- period averages, crossings and wake time
# ============================================================================
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wave  # noqa: E402

PERIOD = 5e-6


def square(offset, ripple, stop, step=10e-9):
    time = [index * step for index in range(int(stop / step) + 1)]
    values = [offset + (ripple if (instant % PERIOD) < PERIOD / 2 else -ripple) for instant in time]
    return time, values


def write(path, rows):
    path.write_text("".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows))


# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

def test_average_removes_chopper_ripple():
    time, values = square(0.4, 0.06, 30e-6)
    assert wave.settled_average(time, values, PERIOD, 2) == pytest.approx(0.4, abs=2e-4)


def test_average_of_ramp_is_its_midpoint():
    time = [0.0, 1.0]
    assert wave.average(time, [0.0, 2.0], 0.25, 0.75) == pytest.approx(1.0)


def test_average_keeps_sign():
    time, values = square(-0.004, 0.06, 30e-6)
    assert wave.settled_average(time, values, PERIOD, 2) == pytest.approx(-0.004, abs=2e-4)


def test_average_outside_waveform_fails():
    with pytest.raises(wave.WaveError):
        wave.average([0.0, 1.0], [0.0, 1.0], 0.5, 2.0)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossings_tell_rising_from_falling():
    time = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 0.0, 1.0]
    assert wave.crossings(time, values, 0.5, 1) == pytest.approx([0.5, 2.5])
    assert wave.crossings(time, values, 0.5, -1) == pytest.approx([1.5])


# ----------------------------------------------------------------------------
# Wake time
# ----------------------------------------------------------------------------

def step_response(delay, stop, tau=0.5e-6, final=0.4):
    step = 10e-9
    time = [index * step for index in range(int(stop / step) + 1)]
    values = [0.0 if instant < delay else final * (1 - math.exp(-(instant - delay) / tau)) for instant in time]
    return time, values


def test_wake_of_a_step_is_delay_plus_one_period():
    time, values = step_response(10e-6, 45e-6)
    wake = wave.wake_time(time, values, 2e-6, PERIOD, 0.4, 0.005)
    # the trailing one-period average is 0.4 - 0.04 exp(-(t - 15 us) / tau),
    # inside 0.5 % once t - 15 us > tau ln 20, so 16.5 us, or 14.5 us after
    # the release
    assert wake == pytest.approx(14.5e-6, abs=0.05e-6)


def test_wake_of_a_waveform_that_starts_late():
    # Samples from 5 ns on, as the model writes them: the first trailing
    # period starts at time[0] + PERIOD - PERIOD, which rounds below time[0]
    time, values = step_response(10e-6, 45e-6)
    time = [instant + 5e-9 for instant in time]
    wake = wave.wake_time(time, values, 2e-6, PERIOD, 0.4, 0.005)
    assert wake == pytest.approx(14.5e-6, abs=0.05e-6)


def test_wake_tracks_a_later_step():
    early = wave.wake_time(*step_response(6e-6, 45e-6), 2e-6, PERIOD, 0.4, 0.005)
    late = wave.wake_time(*step_response(12e-6, 45e-6), 2e-6, PERIOD, 0.4, 0.005)
    assert late - early == pytest.approx(6e-6, abs=0.1e-6)


def test_wake_of_negative_output():
    time, values = step_response(10e-6, 45e-6, final=-0.4)
    wake = wave.wake_time(time, values, 2e-6, PERIOD, -0.4, 0.005)
    assert wake == pytest.approx(14.5e-6, abs=0.05e-6)


def test_wake_fails_when_never_settled():
    time, values = step_response(10e-6, 45e-6)
    with pytest.raises(wave.WaveError):
        wave.wake_time(time, values, 2e-6, PERIOD, 0.2, 0.005)


def test_wake_fails_on_zero_final():
    time, values = step_response(10e-6, 45e-6)
    with pytest.raises(wave.WaveError):
        wave.wake_time(time, values, 2e-6, PERIOD, 0.0, 0.005)


# ----------------------------------------------------------------------------
# Wake on aligned windows
# ----------------------------------------------------------------------------
# Edges at 1 us + n x 5 us, so window n runs from 1 us + n x 5 us.
EDGES = [1e-6 + index * PERIOD for index in range(9)]


def window_levels(levels, stop=45e-6):
    """0.4 V, off by levels[n] (relative) over the window from EDGES[n]."""
    step = 10e-9
    time = [index * step for index in range(int(stop / step) + 1)]
    values = []
    for instant in time:
        index = int((instant - EDGES[0]) // PERIOD)
        values.append(0.4 * (1 + levels.get(index, 0.0)))
    return time, values


@pytest.mark.parametrize("levels, end", [
    ({2: 0.006}, 21e-6),
    ({2: -0.006}, 21e-6),
    ({2: 0.006, 3: 0.0049}, 21e-6),
    ({2: 0.0049, 3: 0.006}, 26e-6),
    ({}, 6e-6),
])
def test_aligned_wake_ends_with_the_first_settled_window(levels, end):
    time, values = window_levels(levels)
    wake = wave.aligned_wake_time(time, values, EDGES, 0.5e-6, 0.4, 0.005)
    assert wake == pytest.approx(end - 0.5e-6, abs=1e-9)


def test_aligned_wake_starts_after_the_release():
    # the window from 1 us is off, but the release comes at 2 us
    time, values = window_levels({0: 0.01})
    wake = wave.aligned_wake_time(time, values, EDGES, 2e-6, 0.4, 0.005)
    assert wake == pytest.approx(11e-6 - 2e-6, abs=1e-9)


def test_aligned_wake_refuses_the_last_window_alone():
    # the last whole window runs from 36 us to 41 us
    time, values = window_levels({6: 0.01})
    with pytest.raises(wave.WaveError):
        wave.aligned_wake_time(time, values, EDGES, 0.5e-6, 0.4, 0.005)


@pytest.mark.parametrize("edges", [[], [30e-6], [0.2e-6, 0.4e-6]])
def test_aligned_wake_fails_without_two_edges_after_release(edges):
    time, values = window_levels({})
    with pytest.raises(wave.WaveError):
        wave.aligned_wake_time(time, values, edges, 0.5e-6, 0.4, 0.005)


def test_aligned_wake_fails_on_zero_final():
    time, values = window_levels({})
    with pytest.raises(wave.WaveError):
        wave.aligned_wake_time(time, values, EDGES, 0.5e-6, 0.0, 0.005)


# ----------------------------------------------------------------------------
# Largest window average
# ----------------------------------------------------------------------------

def steps(levels, step=10e-9):
    """Piecewise-constant signal from (start, value) pairs, sampled every step."""
    stop = levels[-1][0]
    time = [index * step for index in range(int(round(stop / step)) + 1)]
    values = [next(value for start, value in reversed(levels) if instant >= start - 1e-15) for instant in time]
    return time, values


@pytest.mark.parametrize("first, second", [(3e-6, -7e-6), (-7e-6, 3e-6)])
def test_window_average_takes_largest_magnitude(first, second):
    # each level stands for 2 us, so its 1 us average is the level itself
    time, values = steps([(0, 0.0), (1e-6, first), (3e-6, 1e-6), (4e-6, second), (6e-6, 0.0), (8e-6, 0.0)])
    assert wave.largest_window_average(time, values, 0, 8e-6, 1e-6) == pytest.approx(7e-6, rel=0.01)


def test_window_average_spreads_a_short_kick():
    # 100 uA for 50 ns is 5 uA over a 1 us window, not 100 uA and not 2.5 uA
    time, values = steps([(0, 0.0), (2e-6, 100e-6), (2.05e-6, 0.0), (5e-6, 0.0)])
    assert wave.largest_window_average(time, values, 0, 5e-6, 1e-6) == pytest.approx(5e-6, rel=0.02)


def test_window_average_stays_inside_the_interval():
    # the 9 uA level lies outside [0, 4 us] and must not be seen
    time, values = steps([(0, 1e-6), (5e-6, 9e-6), (7e-6, 9e-6)])
    assert wave.largest_window_average(time, values, 0, 4e-6, 1e-6) == pytest.approx(1e-6, rel=0.01)


def test_window_average_fails_on_short_interval():
    time, values = steps([(0, 1e-6), (5e-6, 1e-6)])
    with pytest.raises(wave.WaveError):
        wave.largest_window_average(time, values, 1e-6, 1.5e-6, 1e-6)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def test_read_columns(tmp_path):
    path = tmp_path / "two.txt"
    write(path, [[0.0, 1.0, 0.0, 2.0], [1e-9, 3.0, 1e-9, 4.0]])
    time, data = wave.read_columns(path, ["a", "b"])
    assert time == [0.0, 1e-9]
    assert data["a"] == [1.0, 3.0] and data["b"] == [2.0, 4.0]


@pytest.mark.parametrize("text", [
    "",
    "0 1 0\n1e-9 2 1e-9\n",
    "0 1 0 x\n1e-9 2 1e-9 3\n",
    "0 nan 0 1\n1e-9 2 1e-9 3\n",
    "1e-9 1 1e-9 1\n0 2 0 3\n",
])
def test_read_columns_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(wave.WaveError):
        wave.read_columns(path, ["a", "b"])


def test_read_columns_missing_file(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_columns(tmp_path / "none.txt", ["a"])
