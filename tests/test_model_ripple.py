# ============================================================================
# test_model_ripple.py -- model ripple bench and its block figures
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts", "model"))

import bench    # noqa: E402
import measure  # noqa: E402
import ripple   # noqa: E402

PERIOD = 5e-6
STEP = 10e-9

NETWORK = {"r1a_ohm": 10000.0, "r1b_ohm": 10000.0, "r2a_ohm": 200000.0, "r2b_ohm": 200000.0}
TYPICAL = {
    "gain_ratio": 20.0, "r1_ohm": 10000.0, "rs_ohm": 20.0, "loop_gain_db": 200.0,
    "fc_mhz": 1.0, "pm_deg": 75.0, "offset_uv": 0.0, "iactive_ua": 619.0, "ireset_ua": 416.0,
    "ipd_ua": 0.5, "tstart_us": 0.2, "vout_min_v": 0.3, "vout_max_v": 2.9,
    "raw_offset_uv": 0.0, "rrl_fast": 0.46, "rrl_slow": 0.46, "fast_updates": 5.0,
}
RAW_GAIN = 1 + 20 * 10000 / 10020


def square(level, swing, stop, spikes=()):
    """Mid-step samples of level +swing in the first half of each period and
    -swing in the second, with (time, extra) spikes of one step."""
    time, values = [], []
    for index in range(int(round(stop / STEP))):
        instant = (index + 0.5) * STEP
        first = (instant % PERIOD) < PERIOD / 2
        value = level + (swing if first else -swing)
        for at, extra in spikes:
            if abs(instant - at) < STEP / 2:
                value += extra
        time.append(instant)
        values.append(value)
    return time, values


# ----------------------------------------------------------------------------
# Ripple measurement
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("swing", [1e-3, 2e-3])
def test_ripple_of_a_known_square_wave(swing):
    time, values = square(0.4, swing, 20e-6)
    assert measure.ripple(time, values, 15e-6, PERIOD, 1.5e-6) == pytest.approx(swing, rel=1e-6)


def test_ripple_is_taken_about_the_mean():
    # A constant level adds nothing, and a negative swing reads the same
    time, values = square(-0.3, -1e-3, 20e-6)
    assert measure.ripple(time, values, 15e-6, PERIOD, 1.5e-6) == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("spikes, expected", [
    ([(12.005e-6, 0.5e-3), (14.505e-6, -0.2e-3)], 1.5e-3),   # late in ph1, the larger
    ([(12.005e-6, 0.2e-3), (14.505e-6, -0.5e-3)], 1.5e-3),   # late in ph2, the larger
    ([(12.005e-6, -0.5e-3)], 1.0e-3),                         # towards the mean
    ([(10.505e-6, 0.9e-3)], 1.0e-3),                          # early in ph1, outside the window
])
def test_ripple_takes_the_larger_half(spikes, expected):
    time, values = square(0.0, 1e-3, 20e-6, spikes)
    assert measure.ripple(time, values, 15e-6, PERIOD, 1.5e-6) == pytest.approx(expected, rel=0.01)


def test_ripple_past_the_waveform_fails():
    time, values = square(0.0, 1e-3, 14e-6)
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, values, 15e-6, PERIOD, 1.5e-6)


def test_ripple_window_without_samples_fails():
    time = [0.0, 5e-6, 10e-6, 15e-6]
    with pytest.raises(measure.MeasureError):
        measure.ripple(time, [0.0, 1.0, 0.0, 1.0], 15e-6, PERIOD, 1.5e-6)


@pytest.mark.parametrize("gain", [20.0, -20.0])
def test_ripple_referred_to_the_input(gain):
    time, values = square(0.0, 2e-3, ripple.ZERO_END)
    assert ripple.ripple_uv(time, values, gain) == pytest.approx(100.0, rel=1e-6)


# ----------------------------------------------------------------------------
# Raw offset and fraction
# ----------------------------------------------------------------------------

def test_raw_gain_known_answer():
    assert bench.raw_gain(TYPICAL) == pytest.approx(RAW_GAIN, rel=1e-9)
    assert bench.raw_gain(dict(TYPICAL, loop_gain_db=20.0)) == pytest.approx((RAW_GAIN) * 10 / 11)


GEARS = {"rrl_fast": 0.7, "rrl_slow": 0.008, "fast_updates": 5.0}


@pytest.mark.parametrize("static, raw", [(RAW_GAIN * 1e-3, 1000.0), (-RAW_GAIN * 2e-3, -2000.0)])
def test_raw_offset_from_the_static_output(static, raw):
    figures = bench.loop_figures(TYPICAL, dict(GEARS, vstatic_v=static))
    assert figures["raw_offset_uv"] == pytest.approx(raw, rel=1e-9)
    assert figures["rrl_fast"] == 0.7
    assert figures["rrl_slow"] == 0.008
    assert figures["fast_updates"] == 5.0


@pytest.mark.parametrize("change", [{"rrl_fast": -0.01}, {"rrl_fast": 1.2}, {"rrl_slow": -0.001},
                                    {"rrl_slow": 1.01}, {"fast_updates": -1.0}, {"fast_updates": 4.6}])
def test_gear_out_of_range_fails(change):
    with pytest.raises(bench.BenchError):
        bench.loop_figures(TYPICAL, dict(GEARS, vstatic_v=0.0, **change))


def test_fast_updates_printed_with_rounding_is_whole():
    assert bench.gears(dict(GEARS, fast_updates=4.9999999))["fast_updates"] == 5.0


def test_sample_values_take_the_sample_figures():
    blocks = {**NETWORK, **GEARS, "r2a_ohm": 215000.0, "vstatic_v": 0.021, "rrl_fast": 0.6}
    values = ripple.sample_values(dict(TYPICAL, raw_offset_uv=5.0, rrl_fast=0.5), blocks)
    assert values["gain_ratio"] == pytest.approx(20.75)
    assert values["raw_offset_uv"] == pytest.approx(1e6 * 0.021 / bench.raw_gain(values))
    assert values["rrl_fast"] == 0.6
    assert values["rrl_slow"] == 0.008
    assert values["fc_mhz"] == 1.0


def test_sample_values_incomplete_typical_set_fails():
    typical = dict(TYPICAL)
    del typical["pm_deg"]
    with pytest.raises(bench.BenchError):
        ripple.sample_values(typical, dict(NETWORK, **GEARS, vstatic_v=0.0))


@pytest.mark.parametrize("name", ["vstatic_v", "rrl_fast", "rrl_slow", "fast_updates", "r2b_ohm"])
def test_sample_values_missing_block_figure_fails(name):
    blocks = dict(NETWORK, **GEARS, vstatic_v=0.0)
    del blocks[name]
    with pytest.raises(KeyError):
        ripple.sample_values(TYPICAL, blocks)


LOOP_LOG = """hold_cm_v           =  1.302000e+00
rrl_fast            =  7.012000e-01
rrl_slow            =  7.800000e-03
fast_updates        =  5.000000e+00
"""


def test_gear_lines_of_the_loop_deck():
    assert measure.parse_figures(LOOP_LOG, bench.GEARS) == {
        "rrl_fast": pytest.approx(0.7012), "rrl_slow": pytest.approx(0.0078), "fast_updates": 5.0}


@pytest.mark.parametrize("broken", [
    LOOP_LOG.replace("7.800000e-03", "failed"),
    LOOP_LOG.replace("fast_updates", "fast_update"),
    LOOP_LOG + "rrl_fast            =  7.012000e-01\n",
])
def test_garbled_gear_lines_fail(broken):
    with pytest.raises(measure.MeasureError):
        measure.parse_figures(broken, bench.GEARS)


def test_bench_decks_are_ratio_and_raw_offset():
    assert [deck[0] for deck in ripple.DECKS] == ["ratio", "raw_offset"]
    assert os.path.exists(os.path.join(ROOT, bench.LOOP_DECK))


# ----------------------------------------------------------------------------
# Composed bench deck
# ----------------------------------------------------------------------------

def project(tmp_path, deck):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "drawn.spice").write_text(".subckt cell_a a b\n.ends cell_a\n")
    (tmp_path / "spice" / "above.spice").write_text(".subckt cell_b a b\nx1 a b cell_a\n.ends cell_b\n")
    (tmp_path / "benches" / "deck.sp").write_text(deck)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt cell_a a b\n* extracted\n.ends cell_a\n")
    return str(netlist)


def test_compose_bench_drops_title_and_drawn_cells(tmp_path):
    netlist = project(tmp_path, "deck title line\n.include spice/drawn.spice\n"
                                ".include spice/above.spice\nx2 p q cell_b\n.end\n")
    text = bench.compose_bench(str(tmp_path), "benches/deck.sp", "header.spice", netlist)
    lines = text.splitlines()
    assert lines[0] == "apuchop model bench -- deck"
    assert lines[1:3] == [".include header.spice", f".include {netlist}"]
    assert "deck title line" not in text
    assert ".include" not in "\n".join(lines[3:])
    assert text.count(".subckt cell_a") == 0
    assert ".subckt cell_b" in text
    assert text.index(".subckt cell_b") < text.index("x2 p q cell_b")


def test_compose_bench_of_the_loop_deck(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt apuchop_core a b\n.ends apuchop_core\n"
                       ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n.subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    text = bench.compose_bench(ROOT, bench.LOOP_DECK, "header.spice", str(netlist))
    assert "per-period fraction" not in text.splitlines()[0]
    assert "apuchop_chop_in" not in text
    assert "apuchop_rrl" in text


def test_compose_bench_missing_include_fails(tmp_path):
    netlist = project(tmp_path, "title\n.include spice/none.spice\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.compose_bench(str(tmp_path), "benches/deck.sp", "header.spice", netlist)


def test_compose_bench_missing_deck_fails(tmp_path):
    netlist = project(tmp_path, "title\n.end\n")
    with pytest.raises(bench.BenchError):
        bench.compose_bench(str(tmp_path), "benches/none.sp", "header.spice", netlist)


# ----------------------------------------------------------------------------
# Model run of the bench
# ----------------------------------------------------------------------------

def remaining(fast, slow, count, updates):
    kept = min(count, updates)
    return (1.0 - fast) ** kept * (1.0 - slow) ** (updates - kept)


@pytest.mark.parametrize("raw, fast, slow, count", [
    (1000.0, 0.46, 0.46, 5), (-2000.0, 0.39, 0.01, 5), (1000.0, 0.0, 0.0, 5),
    (1000.0, 0.7, 0.008, 3), (1000.0, 0.008, 0.7, 3)])
def test_model_ripple_after_six_updates(tmp_path, raw, fast, slow, count):
    # Updates at 7.5 to 32.5 us leave r - c of the sixth over the last period
    values = dict(TYPICAL, raw_offset_uv=raw, rrl_fast=fast, rrl_slow=slow, fast_updates=float(count))
    time, vout = bench.model_step(ROOT, str(tmp_path), values, drop=0.0, end=ripple.ZERO_END)
    gain = bench.closed_loop_gain(values)
    expected = RAW_GAIN / gain * abs(raw) * remaining(fast, slow, count, 6)
    assert ripple.ripple_uv(time, vout, gain) == pytest.approx(expected, rel=1e-4)

