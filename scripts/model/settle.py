#!/usr/bin/env python3
# ============================================================================
# settle.py -- model ripple settling after a first power-up
# ============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench    # noqa: E402
import measure  # noqa: E402
import ripple   # noqa: E402

RAW_OFFSET_UV = 3000.0
LIMIT_UV      = 50.0
WINDOW        = 1.5e-6

# pd falls 10 ns after the falling clk edge at T/2, as in the chain bench, so
# the first chop_clk edge E0 is the rising clk edge at 2T.
FIRST_EDGE = 2 * bench.PERIOD
PERIODS    = 20


class SettleError(bench.BenchError):
    pass


def settle_values(typical, blocks):
    """The typical parameter set with the corner's network and gears and a
    raw offset of three sigma.

    The square wave is added without the pole pair's settling, so the loop
    dynamics and swing do not move the reading.
    """
    values = dict(typical)
    values.update(bench.network(blocks))
    values.update(bench.gears(blocks))
    values["raw_offset_uv"] = RAW_OFFSET_UV
    missing = [name for name in bench.PARAMETERS if name not in values]
    if missing:
        raise bench.BenchError("the typical set lacks " + ", ".join(missing))
    return values


def period_ripples(time, vout, gain, first_edge=FIRST_EDGE, period=bench.PERIOD, window=WINDOW):
    """Ripple at the input, in uV, of every whole period from first_edge that
    the record holds."""
    step = time[1] - time[0] if len(time) > 1 else 0.0
    count = int((time[-1] + step / 2 - first_edge) / period + 1e-6)
    if count < 1:
        raise SettleError(f"the record ends at {time[-1]} s, before one whole period after E0")
    return [1e6 * measure.ripple(time, vout, first_edge + (index + 1) * period, period, window) / abs(gain)
            for index in range(count)]


def settle_time(ripples, period=bench.PERIOD, limit=LIMIT_UV):
    """E0 to the start of the first period from which every period reads
    within limit."""
    if not ripples:
        raise SettleError("no period to read")
    if ripples[-1] > limit:
        raise SettleError(f"the last period still reads {ripples[-1]:.4g} uV, above {limit:g} uV, "
                          f"{len(ripples) * period * 1e6:.4g} us after E0")
    settled = len(ripples)
    while settled > 0 and ripples[settled - 1] <= limit:
        settled -= 1
    return settled * period


def model_settle(root, directory, values, periods=PERIODS):
    """Model record from power-up at zero input and its settling figures."""
    end = FIRST_EDGE + periods * bench.PERIOD + 10e-9
    _, (time, vout, _, _, _) = bench.model_wake(root, directory, values, drop=0.0, end=end)
    measure.write_two_columns(os.path.join(directory, "settle_model.txt"), time, vout,
                              "time_s vout_diff_v")
    ripples = period_ripples(time, vout, bench.closed_loop_gain(values))
    print("ripple by period from E0, uV: " + " ".join(f"{value:.4g}" for value in ripples))
    return settle_time(ripples)


def settle_figures(root, directory, blocks):
    """The settling figure from the corner's block figures and gears, which
    the model bench has already taken."""
    values = settle_values(ripple.typical_set(root), blocks)
    return {"model_settle_us": 1e6 * model_settle(root, directory, values)}

