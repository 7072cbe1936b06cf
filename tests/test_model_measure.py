# ============================================================================
# test_model_measure.py -- figures and parameters of the model bench
# ============================================================================
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts", "model"))

import bench     # noqa: E402
import gain      # noqa: E402
import measure   # noqa: E402
import params    # noqa: E402
import records   # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
PERIOD = 5e-6


def chopped(level, ripple, stop, step=10e-9, start=0.0):
    """A settled output with square chopper ripple of whole periods."""
    time, values = [], []
    count = int(round((stop - start) / step))
    for index in range(count + 1):
        instant = start + index * step
        phase = (index % round(PERIOD / step)) < round(PERIOD / step / 2)
        time.append(instant)
        values.append(level + (ripple if phase else -ripple))
    return time, values


# ----------------------------------------------------------------------------
# Printed figures
# ----------------------------------------------------------------------------

def test_parse_known_lines():
    text = "Note: x\npm_deg = 75.5646\nfc_dm               =  8.745874e+05\nloop_gain_db = 109.7\n"
    figures = measure.parse_figures(text, ["pm_deg", "loop_gain_db"])
    assert figures == {"pm_deg": 75.5646, "loop_gain_db": 109.7}


def test_parse_prefix_keeps_other_lines_out():
    text = "bandwidth_mhz = 9\napuchop_model: bandwidth_mhz = 1.36\n"
    assert measure.parse_figures(text, ["bandwidth_mhz"], prefix="apuchop_model: ") == {"bandwidth_mhz": 1.36}


@pytest.mark.parametrize("text", [
    "pm_deg = 75\n",
    "pm_deg = 75\nfc_mhz = \n",
    "pm_deg = 75\nfc_mhz = abc\n",
    "pm_deg = 75\nfc_mhz = nan\n",
    "pm_deg = 75\nfc_mhz = 1\nfc_mhz = 1\n",
    "",
])
def test_parse_missing_garbled_or_repeated_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.parse_figures(text, ["pm_deg", "fc_mhz"])


def test_parse_ngspice_log_case():
    with open(os.path.join(CASES, "model_loop_static.log")) as handle:
        figures = measure.parse_figures(handle.read(), ["pm_deg", "fc_mhz", "loop_gain_db", "ireset_ua"])
    assert figures["pm_deg"] == pytest.approx(75.5646)
    assert figures["fc_mhz"] == pytest.approx(0.874587)


# ----------------------------------------------------------------------------
# Averages, wake and agreement
# ----------------------------------------------------------------------------

def test_settled_average_removes_ripple():
    time, values = chopped(0.4, 0.05, 12.5e-6)
    assert measure.settled(time, values, PERIOD) == pytest.approx(0.4, abs=1e-4)


def test_settled_average_uses_the_end():
    time, values = chopped(0.2, 0.0, 20e-6)
    values = [0.2 if instant < 10e-6 else 0.4 for instant in time]
    assert measure.settled(time, values, PERIOD) == pytest.approx(0.4)


def test_window_outside_waveform_fails():
    time, values = chopped(0.4, 0.0, 5e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, values, 0.0, 10e-6)


def test_wake_of_a_delayed_step():
    # Output jumps from 0 to 0.4 V at 12.5 us. The trailing one-period average
    # enters the 0.5 % band just under one period later.
    time = [index * 10e-9 for index in range(4001)]
    values = [0.4 if instant >= 12.5e-6 else 0.0 for instant in time]
    wake = measure.wake(time, values, 2.51e-6, PERIOD)
    assert wake == pytest.approx(12.5e-6 + PERIOD - 2.51e-6, abs=0.05e-6)


def test_wake_counts_from_the_release():
    time = [index * 10e-9 for index in range(4001)]
    values = [0.4 if instant >= 12.5e-6 else 0.0 for instant in time]
    early = measure.wake(time, values, 2.0e-6, PERIOD)
    late = measure.wake(time, values, 3.0e-6, PERIOD)
    assert early - late == pytest.approx(1e-6, abs=1e-9)


def test_wake_never_settled_fails():
    time = [index * 10e-9 for index in range(4001)]
    values = [0.4 * (1 + 0.1 * ((index // 100) % 2)) for index in range(4001)]
    values[-600:] = [0.0] * 600
    with pytest.raises(measure.MeasureError):
        measure.wake(time, values, 2.51e-6, PERIOD)


def held_square(level, swing, stop, step=10e-9):
    """Mid-step samples of a square wave of whole periods, first half high."""
    time = [(index + 0.5) * step for index in range(int(round(stop / step)))]
    return time, [level + (swing if instant % PERIOD < PERIOD / 2 else -swing) for instant in time]


def test_held_average_of_whole_periods_is_the_level():
    time, values = held_square(0.25, 0.05, 20e-6)
    assert measure.held_average(time, values, 5e-6, 15e-6) == pytest.approx(0.25, abs=1e-12)
    assert measure.held_average(time, values, 5e-6, 7.5e-6) == pytest.approx(0.3, abs=1e-12)


def test_held_average_keeps_each_step_whole():
    # Interpolation across the edge at the window's end reads the next half in
    time, values = held_square(0.0, 1.0, 20e-6)
    assert measure.held_average(time, values, 7.5e-6, 10e-6) == pytest.approx(-1.0)
    assert measure.window_average(time, values, 7.5e-6, 10e-6) != pytest.approx(-1.0, abs=1e-4)


@pytest.mark.parametrize("start, stop", [(15e-6, 25e-6), (-1e-6, 5e-6), (5e-6, 5e-6), (6e-6, 5e-6)])
def test_held_average_outside_the_record_fails(start, stop):
    time, values = held_square(0.0, 1.0, 20e-6)
    with pytest.raises(measure.MeasureError):
        measure.held_average(time, values, start, stop)


def test_agreement_sign_and_order():
    assert measure.agreement_pct(0.402, 0.400) == pytest.approx(0.5)
    assert measure.agreement_pct(0.400, 0.402) == pytest.approx(-0.497512, rel=1e-5)


def test_agreement_zero_transistor_output_fails():
    with pytest.raises(measure.MeasureError):
        measure.agreement_pct(0.4, 0.0)


# ----------------------------------------------------------------------------
# Two-column files
# ----------------------------------------------------------------------------

def test_two_columns_round_trip(tmp_path):
    path = tmp_path / "step.txt"
    measure.write_two_columns(str(path), [0.0, 1e-6], [0.0, 0.4], "time_s vout_diff_v")
    assert measure.read_two_columns(str(path), header=True) == ([0.0, 1e-6], [0.0, 0.4])


def test_wrdata_case():
    time, values = measure.read_two_columns(os.path.join(CASES, "model_wrdata.txt"))
    assert time[0] == 0.0
    assert values[-1] == pytest.approx(0.3992)


@pytest.mark.parametrize("content", [
    "0 0\n1e-6 0.4 7\n",
    "0 0\n1e-6 x\n",
    "0 0\n1e-6 inf\n",
    "1e-6 0\n0 0.4\n",
    "0 0\n",
    "",
])
def test_two_columns_garbled_fails(tmp_path, content):
    path = tmp_path / "bad.txt"
    path.write_text(content)
    with pytest.raises(measure.MeasureError):
        measure.read_two_columns(str(path))


def test_two_columns_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_two_columns(str(tmp_path / "none.txt"))


# ----------------------------------------------------------------------------
# Parameters from block figures
# ----------------------------------------------------------------------------

BLOCKS = {
    "r1a_ohm": 10000.0, "r1b_ohm": 10000.0, "r2a_ohm": 200000.0, "r2b_ohm": 200000.0,
    "loop_gain_db": 200.0, "fc_mhz": 0.9, "pm_deg": 75.0, "vzero_uv": 199.6,
    "iactive_ua": 619.0, "ireset_ua": 416.0, "ipd_ua": 0.5, "tstart_us": 0.2,
    "outp_max_v": 3.2, "outn_max_v": 3.1, "outp_min_v": 0.02, "outn_min_v": 0.01,
    "vstatic_v": 0.021, "rrl_fast": 0.7, "rrl_slow": 0.008, "fast_updates": 5.0,
}


def test_parameters_known_answer():
    values = bench.parameters(BLOCKS)
    assert values["gain_ratio"] == pytest.approx(20.0)
    assert values["r1_ohm"] == pytest.approx(10000.0)
    assert values["offset_uv"] == pytest.approx(199.6 / (20 * 10000 / 10020), rel=1e-6)
    assert values["vout_max_v"] == pytest.approx(3.1)
    assert values["vout_min_v"] == pytest.approx(0.02)


def test_parameters_ratio_is_the_mean_in_either_order():
    one = dict(BLOCKS, r2a_ohm=215000.0)
    other = dict(BLOCKS, r2b_ohm=215000.0)
    assert bench.parameters(one)["gain_ratio"] == pytest.approx(20.75)
    assert bench.parameters(other)["gain_ratio"] == pytest.approx(20.75)


def test_parameters_swing_in_either_order():
    swapped = dict(BLOCKS, outp_max_v=3.1, outn_max_v=3.2, outp_min_v=0.01, outn_min_v=0.02)
    assert bench.parameters(swapped)["vout_max_v"] == pytest.approx(3.1)
    assert bench.parameters(swapped)["vout_min_v"] == pytest.approx(0.02)


def test_parameters_offset_keeps_its_sign():
    assert bench.parameters(dict(BLOCKS, vzero_uv=-199.6))["offset_uv"] < 0


@pytest.mark.parametrize("change", [{"pm_deg": 95.0}, {"pm_deg": -5.0}, {"fc_mhz": 0.0},
                                    {"r1a_ohm": 0.0}, {"tstart_us": -1.0}])
def test_parameters_out_of_range_fail(change):
    with pytest.raises(bench.BenchError):
        bench.parameters(dict(BLOCKS, **change))


def test_parameters_missing_block_figure_fails():
    blocks = dict(BLOCKS)
    del blocks["ipd_ua"]
    with pytest.raises(KeyError):
        bench.parameters(blocks)


def test_network_known_answer():
    values = bench.network(dict(BLOCKS, r1a_ohm=9900.0, r1b_ohm=10100.0))
    assert values["gain_ratio"] == pytest.approx((200000 / 9900 + 200000 / 10100) / 2)
    assert values["r1_ohm"] == pytest.approx(10000.0)
    assert values["rs_ohm"] == bench.RS_OHM


def test_network_negative_resistance_fails():
    with pytest.raises(bench.BenchError):
        bench.network(dict(BLOCKS, r2b_ohm=-200000.0))


def test_closed_loop_gain_known_answer():
    values = {"gain_ratio": 20.0, "r1_ohm": 10000.0, "rs_ohm": 20.0, "loop_gain_db": 20.0}
    assert bench.closed_loop_gain(values) == pytest.approx(20 * 10000 / 10020 * 10 / 11)


def test_closed_loop_gain_rises_with_loop_gain():
    values = {"gain_ratio": 20.0, "r1_ohm": 10000.0, "rs_ohm": 0.0, "loop_gain_db": 40.0}
    low = bench.closed_loop_gain(values)
    high = bench.closed_loop_gain(dict(values, loop_gain_db=80.0))
    assert low == pytest.approx(20 * 100 / 101)
    assert high == pytest.approx(20 * 1e4 / (1 + 1e4))


# ----------------------------------------------------------------------------
# Gain bench
# ----------------------------------------------------------------------------

TYPICAL_SET = {name: 1.0 for name in bench.PARAMETERS}


def test_corner_values_take_the_gain_terms_of_the_corner():
    blocks = dict(BLOCKS, r2a_ohm=215000.0, loop_gain_db=91.0)
    values = gain.corner_values(TYPICAL_SET, blocks)
    assert values["gain_ratio"] == pytest.approx(20.75)
    assert values["r1_ohm"] == pytest.approx(10000.0)
    assert values["rs_ohm"] == bench.RS_OHM
    assert values["loop_gain_db"] == 91.0
    assert values["fc_mhz"] == 1.0
    assert values["offset_uv"] == 1.0


def test_corner_values_leave_the_typical_set_alone():
    typical = dict(TYPICAL_SET)
    gain.corner_values(typical, BLOCKS)
    assert typical == TYPICAL_SET


def test_corner_values_incomplete_typical_set_fails():
    typical = dict(TYPICAL_SET)
    del typical["pm_deg"]
    with pytest.raises(bench.BenchError):
        gain.corner_values(typical, BLOCKS)


def test_corner_values_missing_loop_gain_fails():
    blocks = dict(BLOCKS)
    del blocks["loop_gain_db"]
    with pytest.raises(KeyError):
        gain.corner_values(TYPICAL_SET, blocks)


def test_gain_bench_decks_are_ratio_and_loop():
    assert [deck[0] for deck in gain.DECKS] == ["ratio", "loop_static"]
    names = [name for deck in gain.DECKS for name in deck[2]]
    assert {"r1a_ohm", "r1b_ohm", "r2a_ohm", "r2b_ohm", "loop_gain_db"} <= set(names)


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(bench.BenchError):
        bench.environment()


def test_report_prints_signed_figures(capsys):
    bench.report("bench", lambda: {"gain": 19.96, "offset_uv": -0.01})
    assert capsys.readouterr().out == "gain = +19.96\noffset_uv = -0.01\n"


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_report_non_finite_figure_fails(capsys, value):
    with pytest.raises(SystemExit) as stop:
        bench.report("bench", lambda: {"gain": 19.96, "offset_uv": value})
    assert stop.value.code != 0
    assert capsys.readouterr().out == ""


def test_report_bench_error_fails():
    def broken():
        raise bench.BenchError("ngspice ratio exited with 1")
    with pytest.raises(SystemExit) as stop:
        bench.report("bench", broken)
    assert "ratio" in str(stop.value.code)


def test_kit_cells_only_those_missing():
    deck = "xbclk chop_clk clks drv 0 sg13g2_buf_1\nxiclk a b dvdd 0 sg13g2_inv_1\n"
    netlist = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    text = bench.kit_cells(deck, netlist)
    assert ".subckt sg13g2_buf_1" in text
    assert "sg13g2_inv_1" not in text


def test_kit_cells_unknown_cell_fails():
    with pytest.raises(bench.BenchError):
        bench.kit_cells("x1 a b c d sg13g2_nokit_9\n", "")


# ----------------------------------------------------------------------------
# Typical argument file
# ----------------------------------------------------------------------------

def test_arguments_text_from_bench_log():
    log = "".join(f"param_{name} = {index + 1}\n" for index, name in enumerate(bench.PARAMETERS))
    text = params.arguments_text(log, "signoff sim CONFIG model --corner tt")
    lines = text.splitlines()
    assert lines[0].startswith("# Generated by make model-params")
    assert lines[1] == "+gain_ratio=1"
    assert len(lines) == len(bench.PARAMETERS) + 1


def test_arguments_text_carries_the_gears():
    gears = {"rrl_fast": 0.7, "rrl_slow": 0.008, "fast_updates": 5}
    log = "".join(f"param_{name} = {gears.get(name, 1)}\n" for name in bench.PARAMETERS)
    lines = params.arguments_text(log, "run").splitlines()
    assert "+rrl_fast=0.7" in lines
    assert "+rrl_slow=0.008" in lines
    assert "+fast_updates=5" in lines
    assert not any(line.startswith("+rrl_fraction") for line in lines)


def test_arguments_text_missing_parameter_fails():
    log = "".join(f"param_{name} = 1\n" for name in bench.PARAMETERS[1:])
    with pytest.raises(measure.MeasureError):
        params.arguments_text(log, "run")


def test_read_arguments_values_and_comments(tmp_path):
    path = tmp_path / "set.args"
    path.write_text("# typical\n+gain_ratio=20\n\n+loop_gain_db=-3.5e1\n")
    comments, values = params.read_arguments(str(path))
    assert comments == ["# typical"]
    assert values == {"gain_ratio": 20.0, "loop_gain_db": -35.0}


def test_read_arguments_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read_arguments(str(tmp_path / "none.args"))


def test_tt_args_read_as_a_typical_set():
    _, values = params.read_arguments(os.path.join(ROOT, gain.TYPICAL))
    assert set(values) == set(bench.PARAMETERS)


def test_read_arguments_garbled_fails(tmp_path):
    path = tmp_path / "bad.args"
    path.write_text("# comment\n+gain_ratio=20\n+rs_ohm=twenty\n")
    with pytest.raises(records.RecordError):
        records.read_arguments(str(path))


# ----------------------------------------------------------------------------
# Record helpers
# ----------------------------------------------------------------------------

def test_fit_line_known_slope():
    slope, intercept = records.fit_line([-0.02, 0.0, 0.02], [-0.399, 0.001, 0.401])
    assert slope == pytest.approx(20.0)
    assert intercept == pytest.approx(0.001)


def test_intervals_name_sleep_wake_read():
    time = [0, 1, 2, 3, 4, 5, 6]
    pd = [1, 1, 0, 0, 0, 1, 1]
    ready = [0, 0, 0, 1, 1, 0, 0]
    names = [(state, first, last) for state, first, last in records.intervals(time, pd, ready)]
    assert names == [("sleep", 0, 1), ("wake", 2, 2), ("read", 3, 4), ("sleep", 5, 6)]
    assert math.isclose(time[names[2][1]], 3)


def test_sweep_points_average_out_a_changing_square_wave():
    # Each level holds 10 us from 25 us, and the ripple changes its amplitude
    # at every period start, as the loop's correction does
    time = [(index + 0.5) * 10e-9 for index in range(4500)]
    vin = [-0.01 if instant < 35e-6 else 0.01 for instant in time]
    vout = []
    for instant, level in zip(time, vin):
        swing = 0.05 / (1 + int(instant // PERIOD))
        vout.append(20 * level + (swing if instant % PERIOD < PERIOD / 2 else -swing))
    points = records.sweep_points(time, vin, vout, 25e-6, 10e-6, 2)
    assert points[0] == (pytest.approx(-0.01), pytest.approx(-0.2, abs=1e-12))
    assert points[1] == (pytest.approx(0.01), pytest.approx(0.2, abs=1e-12))


def test_sweep_points_past_the_record_fail():
    time = [(index + 0.5) * 10e-9 for index in range(4000)]
    with pytest.raises(measure.MeasureError):
        records.sweep_points(time, [0.0] * 4000, [0.0] * 4000, 25e-6, 10e-6, 2)
