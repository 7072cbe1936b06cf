#!/usr/bin/env python3
# ============================================================================
# chain_post.py -- reading, common mode, wake and current of the chain bench
# ============================================================================
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

COLUMNS = ["vout", "vocm", "pd", "rst", "ivcm", "isupply", "clk"]


def measure(path, period, vin, gain, dvdd, settle, window=1e-6, wake_name="wake", aligned=False):
    time, data = wave.read_columns(path, COLUMNS)

    releases = wave.crossings(time, data["pd"], dvdd / 2, -1)
    if not releases:
        raise wave.WaveError("pd never falls")
    release = releases[-1]

    final = wave.settled_average(time, data["vout"], period, 1)
    ideal = vin * gain
    figures = {
        "read_error_pct": 100.0 * (final / ideal - 1.0),
        "vocm_v": wave.settled_average(time, data["vocm"], period, 1),
        f"{wake_name}_us": 1e6 * wave.wake_time(time, data["vout"], release, period, final, 0.005),
        "iactive_ma": -1e3 * wave.settled_average(time, data["isupply"], period, 1),
    }
    if aligned:
        edges = wave.crossings(time, data["clk"], dvdd / 2, 1)
        figures[f"{wake_name}_aligned_us"] = 1e6 * wave.aligned_wake_time(
            time, data["vout"], edges, release, final, 0.005)

    rises = wave.crossings(time, data["rst"], dvdd / 2, 1)
    falls = wave.crossings(time, data["rst"], dvdd / 2, -1)
    windows = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        if later and later[0] > rise + settle:
            windows.append((rise + settle, later[0]))
    if not windows:
        raise wave.WaveError("out_rst shows no reset interval longer than the settling time")
    figures["ivcm_reset_ua"] = 1e6 * max(
        wave.largest_window_average(time, data["ivcm"], start, stop, window) for start, stop in windows)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wavefile")
    parser.add_argument("--period", type=float, default=5e-6)
    parser.add_argument("--vin", type=float, default=0.02)
    parser.add_argument("--gain", type=float, default=20.0)
    parser.add_argument("--settle", type=float, default=1e-6,
                        help="time after the reset closes before the vcm current counts")
    parser.add_argument("--aligned", action="store_true",
                        help="also read the wake on one-period windows from each rising clk edge")
    parser.add_argument("--wake-name", default="wake",
                        help="stem of the two wake figures, NAME_us and NAME_aligned_us")
    args = parser.parse_args()
    try:
        dvdd = float(os.environ["SIGNOFF_DVDD"])
    except (KeyError, ValueError):
        sys.exit("chain_post: SIGNOFF_DVDD must be set")
    path = args.wavefile
    if not os.path.isabs(path) and "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        figures = measure(path, args.period, args.vin, args.gain, dvdd, args.settle,
                          wake_name=args.wake_name, aligned=args.aligned)
    except wave.WaveError as error:
        sys.exit(f"chain_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
