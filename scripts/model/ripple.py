#!/usr/bin/env python3
# ============================================================================
# ripple.py -- model ripple at zero input on a mismatch sample
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench    # noqa: E402
import measure  # noqa: E402
import params   # noqa: E402

TYPICAL = "model/tt.args"
DECKS = [deck for deck in bench.DECKS if deck[0] in ("ratio", "raw_offset")]

# Zero segment of the chop bench: clock from 2.5 us, no output reset, read
# over the last period before 37.5 us, the last 1.5 us of each half
ZERO_END = 37.5e-6
WINDOW   = 1.5e-6


def sample_values(typical, blocks):
    """The typical parameter set with the sample's network, raw offset and
    loop gears.

    The pole pair, swing and bias start only shape the edges, which have
    settled in the last 1.5 us of each half.
    """
    values = dict(typical)
    values.update(bench.network(blocks))
    values.update(bench.loop_figures(values, blocks))
    missing = [name for name in bench.PARAMETERS if name not in values]
    if missing:
        raise bench.BenchError("the typical set lacks " + ", ".join(missing))
    return values


def ripple_uv(time, vout, gain):
    """Ripple of the last period before ZERO_END, referred to the input."""
    return 1e6 * measure.ripple(time, vout, ZERO_END, bench.PERIOD, WINDOW) / abs(gain)


def loop_inputs(root, decks):
    """Run folder, block figures with the loop's gears, and the typical set."""
    directory, header, netlist = bench.environment()
    blocks = bench.block_figures(root, directory, header, netlist, decks)
    blocks.update(bench.gear_figures(root, directory, header, netlist))
    return directory, blocks, typical_set(root)


def typical_set(root):
    """The model's typical parameter set."""
    try:
        _, typical = params.read_arguments(os.path.join(root, TYPICAL))
    except params.ParamsError as error:
        raise bench.BenchError(str(error))
    return typical


def run():
    root = os.getcwd()
    directory, blocks, typical = loop_inputs(root, DECKS)
    values = sample_values(typical, blocks)

    time, vout = bench.model_step(root, directory, values, drop=0.0, end=ZERO_END)
    measure.write_two_columns(os.path.join(directory, "ripple_model.txt"), time, vout,
                              "time_s vout_diff_v")
    figures = {"model_ripple_uv": ripple_uv(time, vout, bench.closed_loop_gain(values)),
               "raw_offset_uv":   values["raw_offset_uv"]}
    figures.update({name: values[name] for name in bench.GEARS})
    return figures


if __name__ == "__main__":
    bench.report("model ripple bench", run)
