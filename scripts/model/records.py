#!/usr/bin/env python3
# ============================================================================
# records.py -- model input sweep and pd burst records
# ============================================================================
import argparse
import os
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench    # noqa: E402
import measure  # noqa: E402
import params   # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SOURCES = ["model/apuchop_model.sv", "rtl/apuchop_seq.sv"]

PERIOD     = 5e-6
VCM        = 0.85
VICM       = 1.1
RELEASE_AT = PERIOD / 2 + 10e-9
SWEEP      = {"vfirst": -0.025, "vlast": 0.025, "vincrement": 0.0025,
              "tstart": 25e-6, "thold": 2 * PERIOD}


class RecordError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parameters and runs
# ----------------------------------------------------------------------------

def read_arguments(path):
    try:
        return params.read_arguments(path)
    except params.ParamsError as error:
        raise RecordError(str(error))


def simulate(top, arguments, work):
    sources = SOURCES + [f"benches/model/{top}.sv"]
    try:
        return bench.icarus(ROOT, work, top, sources, arguments)
    except bench.BenchError as error:
        raise RecordError(str(error))


def read_rows(path, width):
    try:
        return bench.read_rows(path, width)
    except bench.BenchError as error:
        raise RecordError(str(error))


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def fit_line(inputs, outputs):
    count = len(inputs)
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((value - mean_in) ** 2 for value in inputs)
    if spread == 0:
        raise RecordError("the sweep has a single input level")
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in


def sweep_points(time, vin, vout, start, hold, count):
    """Input and output of each level, averaged over its last whole period.

    Each level starts on a ph1 start, where the ripple-reduction loop takes in
    the step, and the square wave it leaves averages out over whole periods
    that end on an edge.
    """
    points = []
    for index in range(count):
        stop = start + (index + 1) * hold
        level = measure.held_average(time, vin, stop - PERIOD, stop)
        points.append((level, measure.held_average(time, vout, stop - PERIOD, stop)))
    return points


def sweep(values, work):
    arguments = [f"+{name}={value:.9g}" for name, value in values.items()] + [
        f"+vicm={VICM}", f"+vfirst={SWEEP['vfirst']}", f"+vlast={SWEEP['vlast']}",
        f"+vincrement={SWEEP['vincrement']}", f"+tper_ns={PERIOD * 1e9:.6g}",
        f"+trelease_ns={RELEASE_AT * 1e9:.6g}", f"+tstart_ns={SWEEP['tstart'] * 1e9:.6g}",
        f"+thold_ns={SWEEP['thold'] * 1e9:.6g}", "+out=sweep.txt"]
    simulate("model_sweep_tb", arguments, work)
    time, vin, vout, _ = read_rows(os.path.join(work, "sweep.txt"), 4)
    count = round((SWEEP["vlast"] - SWEEP["vfirst"]) / SWEEP["vincrement"]) + 1
    points = sweep_points(time, vin, vout, SWEEP["tstart"], SWEEP["thold"], count)
    slope, intercept = fit_line([point[0] for point in points], [point[1] for point in points])
    full_scale = max(abs(point[1]) for point in points)
    limit = 2 * min(values["vout_max_v"] - VCM, VCM - values["vout_min_v"])

    lines = [f"{'vin_mv':>8} {'vout_v':>10} {'fit_error_pct_fs':>17} {'clipped':>8}"]
    worst = 0.0
    for level, output in points:
        error = 100 * (output - (slope * level + intercept)) / full_scale
        worst = max(worst, abs(error))
        clipped = "yes" if abs(output) >= limit * 0.999 else "no"
        lines.append(f"{level * 1e3:+8.2f} {output:+10.6f} {error:+17.4f} {clipped:>8}")
    lines += [
        "",
        "# The swing limits (vout_min_v, vout_max_v) are the extremes of both outputs",
        "# in the model bench's DC sweep of the static-chopper loop. The model is",
        "# linear up to that limit, so the fit error shows the model's numerics only.",
        f"fit_gain = {slope:+.6f}",
        f"fit_offset_uv = {1e6 * intercept / slope:+.4f}",
        f"worst_fit_error_pct_fs = {worst:.4f}",
        f"swing_limit_diff_v = {limit:.4f}",
        f"clipping_input_mv = {1e3 * limit / slope:.2f}",
    ]
    return lines


# ----------------------------------------------------------------------------
# Burst
# ----------------------------------------------------------------------------

def intervals(time, pd, ready):
    """Spans of constant (pd, ready): sleep, wake and read."""
    spans, begin = [], 0
    for index in range(1, len(time) + 1):
        if index == len(time) or (pd[index], ready[index]) != (pd[begin], ready[begin]):
            spans.append((begin, index - 1))
            begin = index
    named = []
    for first, last in spans:
        if pd[first]:
            state = "sleep"
        elif ready[first]:
            state = "read"
        else:
            state = "wake"
        named.append((state, first, last))
    return named


def burst(values, work):
    arguments = [f"+{name}={value:.9g}" for name, value in values.items()] + ["+out=burst.txt"]
    simulate("model_burst_tb", arguments, work)
    time, vout, current, ready, pd = read_rows(os.path.join(work, "burst.txt"), 5)
    lines = [f"{'state':<6} {'from_us':>8} {'to_us':>8} {'isupply_ua':>11} {'ready':>6} {'vout_end_v':>11}"]
    for state, first, last in intervals(time, pd, ready):
        start, stop = time[first], time[last]
        mean = current[first] if stop <= start else measure.window_average(time, current, start, stop)
        lines.append(f"{state:<6} {start * 1e6:8.2f} {stop * 1e6:8.2f} {mean:11.4f} "
                     f"{int(ready[last]):>6} {vout[last]:+11.6f}")
    return lines


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["sweep", "burst"])
    parser.add_argument("arguments", help="model parameter file, one plusarg a line")
    parser.add_argument("--log", required=True)
    args = parser.parse_args()
    try:
        comments, values = read_arguments(args.arguments)
        with tempfile.TemporaryDirectory() as work:
            lines = (sweep if args.record == "sweep" else burst)(values, work)
    except (RecordError, measure.MeasureError) as error:
        sys.exit(f"records: {error}")

    title = {"sweep": "Model output for an input swept from -25 to +25 mV",
             "burst": "Model supply current and ready through pd pulses, 20 mV input"}[args.record]
    text = [f"# {title}", f"# Written by make model-{args.record} (scripts/model/records.py)",
            f"# Parameters: {args.arguments}"] + ["#   " + line.lstrip("# ") for line in comments]
    text += [""] + lines
    os.makedirs(os.path.dirname(args.log) or ".", exist_ok=True)
    with open(args.log, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print("\n".join(text))


if __name__ == "__main__":
    main()
