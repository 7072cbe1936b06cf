# ============================================================================
# test_model_sv.py -- real-number model against its own equations
# ============================================================================
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts", "model"))

import bench    # noqa: E402
import gain     # noqa: E402
import measure  # noqa: E402
import params   # noqa: E402

PERIOD = 5e-6

TYPICAL = {
    "gain_ratio": 20.0, "r1_ohm": 10000.0, "rs_ohm": 20.0, "loop_gain_db": 100.0,
    "fc_mhz": 1.0, "pm_deg": 75.0, "offset_uv": 0.0, "iactive_ua": 619.0, "ireset_ua": 416.0,
    "ipd_ua": 0.5, "tstart_us": 0.2, "vout_min_v": 0.3, "vout_max_v": 2.9,
}


def pole_pair(fc_mhz, pm_deg):
    wc = 2 * math.pi * fc_mhz * 1e6
    p2 = wc * math.tan(math.radians(pm_deg))
    k = wc * math.sqrt(1 + (wc / p2) ** 2)
    wn = math.sqrt(k * p2)
    return wn, p2 / (2 * wn)


def run_wake(tmp_path, values):
    return bench.model_figures(ROOT, str(tmp_path), values)


def run_step(tmp_path, values):
    return bench.model_step(ROOT, str(tmp_path), values)


# ----------------------------------------------------------------------------
# Gain, offset, current and wake
# ----------------------------------------------------------------------------

def test_gain_from_ratio_source_and_loop_gain(tmp_path):
    figures = run_wake(tmp_path, TYPICAL)
    loop = 10 ** 5
    assert figures["gain"] == pytest.approx(20 * 10000 / 10020 * loop / (1 + loop), rel=1e-6)


def test_gain_follows_the_ratio(tmp_path):
    figures = run_wake(tmp_path, dict(TYPICAL, gain_ratio=10.0, rs_ohm=0.0, loop_gain_db=200.0))
    assert figures["gain"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("r2a_ohm, expected", [(200000.0, 20.0), (215000.0, 20.75)])
def test_gain_bench_on_the_typical_set(tmp_path, r2a_ohm, expected):
    # The typical set's offset, dynamics and swing must leave the settled
    # gain to the equation, with the ratio and loop gain of the corner.
    _, typical = params.read_arguments(os.path.join(ROOT, gain.TYPICAL))
    blocks = {"r1a_ohm": 10000.0, "r1b_ohm": 10000.0, "r2a_ohm": r2a_ohm, "r2b_ohm": 200000.0,
              "loop_gain_db": 60.0}
    values = gain.corner_values(typical, blocks)
    figures = run_wake(tmp_path, values)
    assert figures["gain"] == pytest.approx(expected * 10000 / 10020 * 1000 / 1001, rel=1e-6)


@pytest.mark.parametrize("offset", [30.0, -30.0])
def test_offset_at_the_input_with_its_sign(tmp_path, offset):
    figures = run_wake(tmp_path, dict(TYPICAL, offset_uv=offset))
    assert figures["offset_uv"] == pytest.approx(offset, rel=1e-4)


def test_sleep_and_active_current(tmp_path):
    figures = run_wake(tmp_path, dict(TYPICAL, ipd_ua=1.5, iactive_ua=600.0))
    assert figures["ipd_ua"] == pytest.approx(1.5)
    assert figures["iactive_ua"] == pytest.approx(600.0)


def test_wake_from_sequencer_timing(tmp_path):
    # pd falls at T/2 + 10 ns, E0 follows at 2T, the reset opens at E0 + T/2
    # and the trailing one-period average settles about one period after that.
    figures = run_wake(tmp_path, TYPICAL)
    release = PERIOD / 2 + 10e-9
    opening = 2 * PERIOD + PERIOD / 2
    assert figures["wake_us"] == pytest.approx(1e6 * (opening + PERIOD - release), abs=0.3)


def test_slow_bias_start_delays_the_wake(tmp_path):
    fast = run_wake(tmp_path, TYPICAL)["wake_us"]
    slow = run_wake(tmp_path, dict(TYPICAL, tstart_us=12.0))["wake_us"]
    assert slow - fast == pytest.approx(12.0 - 10.0 + 0.01, abs=0.3)


def test_bandwidth_of_the_pole_pair(tmp_path):
    figures = run_wake(tmp_path, TYPICAL)
    wn, zeta = pole_pair(1.0, 75.0)
    a = 1 - 2 * zeta ** 2
    assert figures["bandwidth_mhz"] == pytest.approx(wn / 2 / math.pi * math.sqrt(a + math.sqrt(a * a + 1)) / 1e6,
                                                     rel=1e-6)


# ----------------------------------------------------------------------------
# Step response
# ----------------------------------------------------------------------------

def ramp_response(time, wn, zeta, final, edge):
    """Pole-pair response to a ramp from 0 to final over edge, by summing
    step responses 1 ns apart."""
    wd = wn * math.sqrt(1 - zeta ** 2)

    def step(after):
        if after <= 0:
            return 0.0
        return 1 - math.exp(-zeta * wn * after) * (math.cos(wd * after)
                                                    + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * after))

    pieces = int(round(edge / 1e-9))
    return final * sum(step(time - (index + 0.5) * 1e-9) for index in range(pieces)) / pieces


@pytest.mark.parametrize("pm", [60.0, 75.0])
def test_step_follows_the_pole_pair(tmp_path, pm):
    # The testbench and the model both act on 10 ns ticks, so the model may
    # see the input one tick late. Each point must lie within 1 % of final of
    # the band between the on-time and the one-tick-late answer.
    values = dict(TYPICAL, pm_deg=pm, loop_gain_db=200.0, rs_ohm=0.0)
    time, vout = run_step(tmp_path, values)
    wn, zeta = pole_pair(1.0, pm)
    final = 20 * 0.02
    for delay in (100e-9, 200e-9, 400e-9):
        early = ramp_response(delay, wn, zeta, final, bench.STEP_EDGE)
        late = ramp_response(delay - 10e-9, wn, zeta, final, bench.STEP_EDGE)
        model = measure.window_average(time, vout, bench.STEP_AT + delay - 5e-9, bench.STEP_AT + delay + 5e-9)
        assert min(early, late) - 0.01 * final <= model <= max(early, late) + 0.01 * final


def test_output_clips_at_the_swing_limit(tmp_path):
    # vcm is 0.85 V, so the nearer limit leaves 50 mV each side
    time, vout = run_step(tmp_path, dict(TYPICAL, vout_min_v=0.8, vout_max_v=0.95))
    assert max(vout) == pytest.approx(0.1, abs=1e-6)


# ----------------------------------------------------------------------------
# Missing parameters
# ----------------------------------------------------------------------------

def test_missing_parameter_stops_the_model(tmp_path):
    values = dict(TYPICAL)
    del values["tstart_us"]
    original = bench.PARAMETERS
    try:
        bench.PARAMETERS = [name for name in original if name != "tstart_us"]
        with pytest.raises(bench.BenchError):
            run_wake(tmp_path, values)
    finally:
        bench.PARAMETERS = original


def test_tt_args_hold_every_parameter():
    with open(os.path.join(ROOT, "model", "tt.args")) as handle:
        lines = [line.strip() for line in handle if line.strip() and not line.startswith("#")]
    names = [line[1:].split("=")[0] for line in lines]
    assert sorted(names) == sorted(bench.PARAMETERS)


def test_model_compiles_without_warnings(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "apuchop_model", "-o",
                             str(tmp_path / "model.vvp"),
                             os.path.join(ROOT, "model", "apuchop_model.sv"),
                             os.path.join(ROOT, "rtl", "apuchop_seq.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
