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
    "raw_offset_uv": 0.0, "rrl_fast": 0.46, "rrl_slow": 0.46, "fast_updates": 5.0,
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


# ----------------------------------------------------------------------------
# Ripple-reduction loop
# ----------------------------------------------------------------------------

def half_level(time, vout, end):
    """Output over the last 100 ns of a half that ends at end."""
    return measure.window_average(time, vout, end - 150e-9, end - 50e-9)


def remaining(values, updates):
    """r - c after each update, fast gear first."""
    errors = [values["raw_offset_uv"]]
    for count in range(1, updates + 1):
        fraction = values["rrl_fast"] if count <= values["fast_updates"] else values["rrl_slow"]
        errors.append(errors[-1] * (1 - fraction))
    return errors


def gears(fast, slow=None, count=5.0):
    return {"rrl_fast": fast, "rrl_slow": fast if slow is None else slow, "fast_updates": count}


@pytest.mark.parametrize("raw", [800.0, -800.0])
def test_square_wave_before_the_first_update(tmp_path, raw):
    values = dict(TYPICAL, raw_offset_uv=raw, **gears(0.4))
    time, vout = bench.model_step(ROOT, str(tmp_path), values, drop=0.0, end=7.6e-6)
    swing = bench.raw_gain(values) * raw * 1e-6
    assert half_level(time, vout, 2.5e-6) == pytest.approx(-swing, rel=1e-4)
    assert half_level(time, vout, 5.0e-6) == pytest.approx(swing, rel=1e-4)
    assert half_level(time, vout, 7.5e-6) == pytest.approx(-swing, rel=1e-4)


def test_updates_follow_the_loop_equation(tmp_path):
    # The clock rises at 2.5 us and the first update comes at the second
    # rising edge, 7.5 us.
    values = dict(TYPICAL, raw_offset_uv=1000.0, **gears(0.4))
    time, vout = bench.model_step(ROOT, str(tmp_path), values, drop=0.0, end=25.1e-6)
    gain = bench.raw_gain(values) * 1e-6
    errors = remaining(values, 3)
    for update, start in enumerate([7.5e-6, 12.5e-6, 17.5e-6], 1):
        assert half_level(time, vout, start + PERIOD / 2) == pytest.approx(gain * errors[update], rel=1e-3)
        assert half_level(time, vout, start + PERIOD) == pytest.approx(-gain * errors[update], rel=1e-3)
    assert errors[2] == pytest.approx(360.0)


def test_zero_fraction_keeps_the_square_wave(tmp_path):
    values = dict(TYPICAL, raw_offset_uv=500.0, **gears(0.0))
    time, vout = bench.model_step(ROOT, str(tmp_path), values, drop=0.0, end=22.6e-6)
    assert half_level(time, vout, 22.5e-6) == pytest.approx(-bench.raw_gain(values) * 500e-6, rel=1e-4)


def test_matched_part_has_no_ripple_after_a_settled_step(tmp_path):
    # The step settles before the clock starts, so the loop sees no change
    values = dict(TYPICAL, **gears(0.46))
    time, vout = bench.model_step(ROOT, str(tmp_path), values)
    kept = [value for instant, value in zip(time, vout) if instant >= 2.5e-6]
    assert max(kept) - min(kept) < 1e-6


@pytest.mark.parametrize("step_at, share", [(8e-6, 0.0), (10.5e-6, 0.5)])
def test_step_enters_through_the_settled_levels(tmp_path, step_at, share):
    # A step settled within ph1 (7.5 to 10 us) is in both levels and drops
    # out. One within ph2 (10 to 12.5 us) is in y alone, so the update at
    # 12.5 us leaves k S / 2 of ripple on the output.
    values = dict(TYPICAL, **gears(0.4))
    time, vout = bench.model_step(ROOT, str(tmp_path), values, end=17.6e-6, step_at=step_at)
    final = bench.closed_loop_gain(values) * bench.VDROP
    ripple = 0.4 * final * share
    assert half_level(time, vout, 15e-6) == pytest.approx(final + ripple, rel=1e-4)
    assert half_level(time, vout, 17.5e-6) == pytest.approx(final - ripple, rel=1e-4)


def test_loop_frozen_until_two_periods_after_E0(tmp_path):
    # pd falls at T/2 + 10 ns, so E0 is at 10 us and the reset opens at
    # 12.5 us. The first update is at E0 + 2T.
    values = dict(TYPICAL, raw_offset_uv=1000.0, **gears(0.5))
    _, (time, vout, _, _, _) = bench.model_wake(ROOT, str(tmp_path), values)
    swing = bench.raw_gain(values) * 1e-3
    for start, error in [(15e-6, 1.0), (20e-6, 0.5)]:
        difference = half_level(time, vout, start + PERIOD / 2) - half_level(time, vout, start + PERIOD)
        assert difference / 2 == pytest.approx(swing * error, rel=1e-3)


def test_raw_gain_is_the_noise_gain(tmp_path):
    log, _ = bench.model_wake(ROOT, str(tmp_path), TYPICAL)
    printed = measure.parse_figures(log, ["raw_gain"], prefix="apuchop_model: ")["raw_gain"]
    assert printed == pytest.approx(bench.raw_gain(TYPICAL), rel=1e-8)
    assert printed == pytest.approx(1 + 20 * 10000 / 10020, rel=1e-4)


@pytest.mark.parametrize("change", [{"rrl_fast": -0.1}, {"rrl_fast": 1.5}, {"rrl_slow": -0.01},
                                    {"rrl_slow": 1.2}, {"fast_updates": -1.0}, {"fast_updates": 2.5}])
def test_gear_out_of_range_stops_the_model(tmp_path, change):
    with pytest.raises(bench.BenchError):
        bench.model_step(ROOT, str(tmp_path), dict(TYPICAL, **change))


@pytest.mark.parametrize("fast, slow, count", [(0.7, 0.1, 2.0), (0.1, 0.7, 3.0), (0.6, 0.05, 0.0)])
def test_gear_changes_after_the_fast_updates(tmp_path, fast, slow, count):
    # Updates at 7.5, 12.5, 17.5 and 22.5 us; the first count of them take
    # the fast fraction
    values = dict(TYPICAL, raw_offset_uv=1000.0, **gears(fast, slow, count))
    time, vout = bench.model_step(ROOT, str(tmp_path), values, drop=0.0, end=30.1e-6)
    gain = bench.raw_gain(values) * 1e-6
    errors = remaining(values, 4)
    for update, start in enumerate([7.5e-6, 12.5e-6, 17.5e-6, 22.5e-6], 1):
        assert half_level(time, vout, start + PERIOD / 2) == pytest.approx(gain * errors[update], rel=1e-3)
    if count == 2.0:
        assert errors[4] == pytest.approx(1000.0 * 0.3 ** 2 * 0.9 ** 2)


def burst_levels(tmp_path, values):
    """Half the difference of the two half levels of the burst record's
    period that starts at a given ph1 start."""
    sources = ["model/apuchop_model.sv", "rtl/apuchop_seq.sv", "benches/model/model_burst_tb.sv"]
    arguments = bench.plusargs(values) + ["+out=burst.txt"]
    bench.icarus(ROOT, str(tmp_path), "model_burst_tb", sources, arguments)
    time, vout, _, _, _ = bench.read_rows(str(tmp_path / "burst.txt"), 5)
    return lambda start: (half_level(time, vout, start + PERIOD / 2)
                          - half_level(time, vout, start + PERIOD)) / 2


def test_later_wake_stays_in_the_slow_gear(tmp_path):
    # The first wake makes five updates (20 to 40 us) before pd rises at
    # 42.51 us. The second wake's E0 is 60 us, and its updates from 70 us
    # must take the slow fraction on the kept correction.
    values = dict(TYPICAL, raw_offset_uv=1000.0, **gears(0.5, 0.1, 5.0))
    level = burst_levels(tmp_path, values)
    gain = bench.raw_gain(values) * 1e-6
    assert level(35e-6) == pytest.approx(gain * 1000.0 * 0.5 ** 4, rel=1e-3)
    assert level(65e-6) == pytest.approx(gain * 1000.0 * 0.5 ** 5, rel=1e-3)
    assert level(70e-6) == pytest.approx(gain * 1000.0 * 0.5 ** 5 * 0.9, rel=1e-3)
    assert level(75e-6) == pytest.approx(gain * 1000.0 * 0.5 ** 5 * 0.9 ** 2, rel=1e-3)
