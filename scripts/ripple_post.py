#!/usr/bin/env python3
# ============================================================================
# ripple_post.py -- ripple of each period and settling of the chop bench
# ============================================================================
"""Ripple of every whole period of the chop bench's zero segment.

The ripple of a period is the largest distance of the differential output
from that period's average over the last part of each half period, referred
to the input. The loop settles in the first period from which every later
period of the zero segment stays within the limit.
"""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402


def zero_segment_end(time, vdiff, start, period, step_level=0.2):
    """Last period boundary before the first input step."""
    for instant, value in zip(time, vdiff):
        if instant > start and abs(value) > step_level:
            whole = int((instant - start) // period)
            if whole < 1:
                raise wave.WaveError(f"the input steps within the first period, at {instant}")
            return start + whole * period
    raise wave.WaveError("the output never steps to full scale")


def period_ripple(time, vdiff, begin, period, last):
    """Largest distance from the period's average over the last part of each half."""
    mean = wave.average(time, vdiff, begin, begin + period)
    largest = None
    for stop in (begin + period / 2, begin + period):
        inside = [value for instant, value in zip(time, vdiff) if stop - last <= instant <= stop]
        if not inside:
            raise wave.WaveError(f"no point between {stop - last} and {stop}")
        for value in inside:
            distance = abs(value - mean)
            largest = distance if largest is None else max(largest, distance)
    return largest


def measure(path, start, period, last, limit_uv, first_update, vin):
    time, data = wave.read_columns(path, ["vdiff"])
    vdiff = data["vdiff"]
    end = zero_segment_end(time, vdiff, start, period)
    # The run ends on the last window's end, which rounding can put a hair
    # past the last point.
    finish = end + 4 * period
    if finish > time[-1] and finish - time[-1] < 1e-9 * period:
        finish = time[-1]
    plus = wave.average(time, vdiff, end + period, end + 2 * period)
    minus = wave.average(time, vdiff, end + 3 * period, finish)
    gain = (plus - minus) / (2 * vin)
    if abs(gain) < 1:
        raise wave.WaveError(f"gain of {gain:.4g} from the two signal segments")

    periods = int(round((end - start) / period))
    ripple = [1e6 * period_ripple(time, vdiff, start + index * period, period, last) / abs(gain)
              for index in range(periods)]
    figures = {"ripple_first_uv": ripple[0], "ripple_last_uv": ripple[-1]}
    if ripple[-1] <= limit_uv:
        settled = periods - 1
        while settled > 0 and ripple[settled - 1] <= limit_uv:
            settled -= 1
        # The macro's first update comes first_update after E0; here it comes
        # one period after the clock starts.
        figures["ripple_settle_us"] = 1e6 * (first_update + (settled - 1) * period) if settled else 0.0
    return figures, ripple


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wavefile")
    parser.add_argument("--start", type=float, default=2.5e-6, help="first clock edge")
    parser.add_argument("--period", type=float, default=5e-6)
    parser.add_argument("--last", type=float, default=1.5e-6, help="end of each half that counts")
    parser.add_argument("--limit", type=float, default=50.0, help="ripple limit, uV at the input")
    parser.add_argument("--first-update", type=float, default=10e-6,
                        help="E0 to the loop's first update in the macro")
    parser.add_argument("--vin", type=float, default=0.02)
    args = parser.parse_args()
    path = args.wavefile
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        figures, ripple = measure(path, args.start, args.period, args.last, args.limit,
                                  args.first_update, args.vin)
    except wave.WaveError as error:
        sys.exit(f"ripple_post: {error}")
    print("ripple by period, uV: " + " ".join(f"{value:.4g}" for value in ripple))
    if "ripple_settle_us" not in figures:
        print(f"ripple_post: the last period of the zero segment is above {args.limit:g} uV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
