# ============================================================================
# test_model_settle.py -- model ripple settling bench
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts", "model"))

import bench    # noqa: E402
import settle   # noqa: E402

PERIOD = 5e-6
STEP = 10e-9
E0 = 10e-6

NETWORK = {"r1a_ohm": 10000.0, "r1b_ohm": 10000.0, "r2a_ohm": 200000.0, "r2b_ohm": 200000.0}
GEARS = {"rrl_fast": 0.7, "rrl_slow": 0.008, "fast_updates": 5.0}
TYPICAL = {
    "gain_ratio": 20.0, "r1_ohm": 10000.0, "rs_ohm": 20.0, "loop_gain_db": 200.0,
    "fc_mhz": 1.0, "pm_deg": 75.0, "offset_uv": 0.0, "iactive_ua": 619.0, "ireset_ua": 416.0,
    "ipd_ua": 0.5, "tstart_us": 0.2, "vout_min_v": 0.3, "vout_max_v": 2.9,
    "raw_offset_uv": 0.0, "rrl_fast": 0.5, "rrl_slow": 0.5, "fast_updates": 1.0,
}
RAW_GAIN = 1 + 20 * 10000 / 10020


def record(swings, level=0.0, spikes=()):
    """Mid-step samples, zero before E0, then level +swing in ph1 and -swing
    in ph2 of each period, with (time, extra) spikes of one step."""
    time, values = [], []
    stop = E0 + len(swings) * PERIOD
    for index in range(int(round(stop / STEP))):
        instant = (index + 0.5) * STEP
        value = 0.0
        if instant > E0:
            period = int((instant - E0) // PERIOD)
            first = (instant - E0) % PERIOD < PERIOD / 2
            value = level + (swings[period] if first else -swings[period])
        for at, extra in spikes:
            if abs(instant - at) < STEP / 2:
                value += extra
        time.append(instant)
        values.append(value)
    return time, values


# ----------------------------------------------------------------------------
# Ripple of each period
# ----------------------------------------------------------------------------

def test_period_ripples_of_a_known_record():
    swings = [2e-3, 1e-3, 0.5e-3, 0.2e-3]
    time, values = record(swings, level=0.4)
    ripples = settle.period_ripples(time, values, 20.0)
    assert ripples == pytest.approx([100.0, 50.0, 25.0, 10.0], rel=1e-6)


@pytest.mark.parametrize("gain", [20.0, -20.0])
def test_period_ripples_referred_to_the_input(gain):
    time, values = record([1e-3, 1e-3])
    assert settle.period_ripples(time, values, gain) == pytest.approx([50.0, 50.0], rel=1e-6)


@pytest.mark.parametrize("spikes", [
    [(E0 + PERIOD + 2.005e-6, 0.6e-3), (E0 + PERIOD + 4.505e-6, -0.3e-3)],
    [(E0 + PERIOD + 2.005e-6, 0.3e-3), (E0 + PERIOD + 4.505e-6, -0.6e-3)],
])
def test_period_ripples_take_the_larger_half(spikes):
    time, values = record([1e-3, 1e-3, 1e-3], spikes=spikes)
    ripples = settle.period_ripples(time, values, 20.0)
    assert ripples[1] == pytest.approx(80.0, rel=0.01)
    assert ripples[0] == pytest.approx(50.0, rel=1e-6)
    assert ripples[2] == pytest.approx(50.0, rel=1e-6)


def test_period_ripples_start_at_E0():
    # The first chop_clk edge follows the chain bench's pd release
    assert settle.FIRST_EDGE == pytest.approx(bench.RELEASE_AT - 10e-9 + 7.5e-6)


def test_period_ripples_of_a_short_record_fail():
    time, values = record([1e-3])
    with pytest.raises(bench.BenchError):
        settle.period_ripples(time[:len(time) // 2], values[:len(time) // 2], 20.0)


# ----------------------------------------------------------------------------
# Settling time
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ripples, expected", [
    ([3000.0, 900.0, 270.0, 81.0, 24.0, 7.0], 20e-6),
    ([3000.0, 1500.0, 750.0, 375.0, 187.0, 94.0, 47.0, 23.0], 30e-6),
    ([3000.0, 40.0, 60.0, 30.0, 20.0], 15e-6),
    ([30.0, 20.0], 0.0),
])
def test_settle_time_known_answer(ripples, expected):
    assert settle.settle_time(ripples) == pytest.approx(expected)


def test_settle_time_limit_is_inclusive():
    assert settle.settle_time([80.0, 50.0, 50.0]) == pytest.approx(5e-6)


@pytest.mark.parametrize("ripples", [[3000.0, 900.0, 270.0, 81.0], [20.0, 30.0, 51.0], []])
def test_settle_that_never_happens_fails(ripples):
    with pytest.raises(settle.SettleError):
        settle.settle_time(ripples)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

def test_settle_values_take_the_corner_figures():
    blocks = dict(NETWORK, **GEARS, r2a_ohm=215000.0)
    values = settle.settle_values(dict(TYPICAL, raw_offset_uv=5.0), blocks)
    assert values["raw_offset_uv"] == 3000.0
    assert values["gain_ratio"] == pytest.approx(20.75)
    assert (values["rrl_fast"], values["rrl_slow"], values["fast_updates"]) == (0.7, 0.008, 5.0)
    assert values["fc_mhz"] == 1.0


@pytest.mark.parametrize("change", [{"fast_updates": 2.5}, {"rrl_fast": 1.3}, {"rrl_slow": -0.1}])
def test_settle_values_out_of_range_gear_fails(change):
    with pytest.raises(bench.BenchError):
        settle.settle_values(TYPICAL, {**NETWORK, **GEARS, **change})


@pytest.mark.parametrize("name", ["rrl_fast", "rrl_slow", "fast_updates", "r1a_ohm"])
def test_settle_values_missing_figure_fails(name):
    blocks = dict(NETWORK, **GEARS)
    del blocks[name]
    with pytest.raises(KeyError):
        settle.settle_values(TYPICAL, blocks)


def test_settle_values_incomplete_typical_set_fails():
    typical = dict(TYPICAL)
    del typical["tstart_us"]
    with pytest.raises(bench.BenchError):
        settle.settle_values(typical, dict(NETWORK, **GEARS))


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("raw, fast, slow, count, expected", [
    # The period from E0 + n T holds r (1 - k)^(n - 1) after the first update
    # at E0 + 2T: 3150, 945, 284, 85, 25.5 uV at the input
    (3000.0, 0.7, 0.008, 5.0, 25e-6),
    (-3000.0, 0.7, 0.008, 5.0, 25e-6),
    # 3150 uV halved in every period is 49.2 uV from E0 + 7T
    (3000.0, 0.5, 0.01, 10.0, 35e-6),
])
def test_model_settle_known_answer(tmp_path, raw, fast, slow, count, expected):
    values = dict(TYPICAL, raw_offset_uv=raw, rrl_fast=fast, rrl_slow=slow, fast_updates=count)
    assert settle.model_settle(ROOT, str(tmp_path), values) == pytest.approx(expected, abs=1e-9)


def test_model_settle_in_the_slow_gear_fails(tmp_path):
    # Two fast updates leave 284 uV, which 1/125 per period does not bring
    # within 50 uV in the record's 100 us
    values = dict(TYPICAL, raw_offset_uv=3000.0, rrl_fast=0.7, rrl_slow=0.008, fast_updates=2.0)
    with pytest.raises(settle.SettleError):
        settle.model_settle(ROOT, str(tmp_path), values)


def test_model_settle_record_is_written(tmp_path):
    values = dict(TYPICAL, raw_offset_uv=3000.0, **GEARS)
    assert settle.model_settle(ROOT, str(tmp_path), values, periods=8) == pytest.approx(25e-6, abs=1e-9)
    with open(tmp_path / "settle_model.txt") as handle:
        assert handle.readline().split() == ["time_s", "vout_diff_v"]
        last = handle.readlines()[-1].split()
    assert float(last[0]) == pytest.approx(E0 + 8 * PERIOD, abs=20e-9)


def test_settle_figures_without_the_typical_set_fail(tmp_path):
    # The model bench passes its own root; a root without model/tt.args fails
    with pytest.raises(bench.BenchError):
        settle.settle_figures(str(tmp_path), str(tmp_path), dict(NETWORK, **GEARS))
