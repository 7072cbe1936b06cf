#!/usr/bin/env python3
# ============================================================================
# gain.py -- model gain from the gain network and loop gain
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench   # noqa: E402
import params  # noqa: E402

TYPICAL = "model/tt.args"
DECKS = [deck for deck in bench.DECKS if deck[0] in ("ratio", "loop_static")]
GAIN_PARAMETERS = ["gain_ratio", "r1_ohm", "rs_ohm", "loop_gain_db"]


def corner_values(typical, blocks):
    """The typical parameter set with the gain equation's terms of the corner.

    The other parameters shape the wake and the ripple only. The offset
    cancels between the +20 mV and -20 mV readings.
    """
    values = dict(typical)
    values.update(bench.network(blocks))
    values["loop_gain_db"] = blocks["loop_gain_db"]
    missing = [name for name in bench.PARAMETERS if name not in values]
    if missing:
        raise bench.BenchError("the typical set lacks " + ", ".join(missing))
    return values


def run():
    root = os.getcwd()
    directory, header, netlist = bench.environment()
    blocks = bench.block_figures(root, directory, header, netlist, DECKS)
    try:
        _, typical = params.read_arguments(os.path.join(root, TYPICAL))
    except params.ParamsError as error:
        raise bench.BenchError(str(error))
    values = corner_values(typical, blocks)

    figures = {"gain": bench.model_figures(root, directory, values)["gain"]}
    figures.update({"param_" + name: values[name] for name in GAIN_PARAMETERS})
    return figures


if __name__ == "__main__":
    bench.report("model gain bench", run)
