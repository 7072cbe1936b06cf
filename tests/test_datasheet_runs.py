# ============================================================================
# test_datasheet_runs.py -- run-folder readers of the datasheet plots
# ============================================================================
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import datasheet_runs as runs  # noqa: E402

CASES = os.path.join(HERE, "cases")
CONFIGS = [os.path.join(CASES, "datasheet_case.limits.toml"), os.path.join(CASES, "datasheet_case.toml")]


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("folder, corner, parameters", [
    ("tt", "tt", {}),
    ("ss_cold_vicm_0.6", "ss_cold", {"vicm": "0.6"}),
    ("ff_hot_duty_0.5_vdd_3.0_vicm_1.1_sample_3", "ff_hot",
     {"duty": "0.5", "vdd": "3.0", "vicm": "1.1", "sample": "3"}),
])
def test_split_condition(folder, corner, parameters):
    assert runs.split_condition(folder) == (corner, parameters)


@pytest.mark.parametrize("folder", ["nokit_vicm_0.6", "tt_vicm", "ttx", "ss_vicm_0.6"])
def test_split_condition_garbled(folder):
    with pytest.raises(runs.RunError):
        runs.split_condition(folder)


def test_netlist_kind(tmp_path):
    for name in ["apuchop_core.spice", "apuchop_bias.schematic.spice"]:
        write(tmp_path / "extracted" / "netlists" / name, "")
    write(tmp_path / "schematic" / "netlists" / "apuchop_core.schematic.spice", "")
    write(tmp_path / "schematic" / "netlists" / "apuchop_bias.schematic.spice", "")
    assert runs.netlist_kind(str(tmp_path / "extracted")).startswith("extracted core")
    assert runs.netlist_kind(str(tmp_path / "schematic")) == "schematic"


def test_netlist_kind_unknown(tmp_path):
    write(tmp_path / "mixed" / "netlists" / "apuchop_bias.spice", "")
    with pytest.raises(runs.RunError):
        runs.netlist_kind(str(tmp_path / "mixed"))
    with pytest.raises(runs.RunError):
        runs.netlist_kind(str(tmp_path / "missing"))


def test_bench_runs_in_corner_order(tmp_path):
    for folder in ["ff_hot_vicm_1.1", "tt_vicm_1.1", "tt_vicm_0.6", "ss_cold_vicm_0.6"]:
        write(tmp_path / "spec" / "loop" / folder / "loop_dm.txt", "")
    found = runs.bench_runs(str(tmp_path), "loop", "loop_dm.txt")
    assert [(corner, parameters["vicm"]) for corner, parameters, _ in found] == [
        ("tt", "0.6"), ("tt", "1.1"), ("ss_cold", "0.6"), ("ff_hot", "1.1")]


def test_bench_runs_numbers_by_value(tmp_path):
    for folder in ["tt_temp_27", "tt_temp_125", "tt_temp_-40"]:
        write(tmp_path / "spec" / "noise" / folder / "noise.txt", "")
    found = runs.bench_runs(str(tmp_path), "noise", "noise.txt")
    assert [parameters["temp"] for _, parameters, _ in found] == ["-40", "27", "125"]


def test_bench_runs_missing_file_fails(tmp_path):
    write(tmp_path / "spec" / "loop" / "tt_vicm_0.6" / "loop_dm.txt", "")
    (tmp_path / "spec" / "loop" / "ff_hot_vicm_0.6").mkdir()
    with pytest.raises(runs.RunError, match="ff_hot_vicm_0.6"):
        runs.bench_runs(str(tmp_path), "loop", "loop_dm.txt")
    with pytest.raises(runs.RunError):
        runs.bench_runs(str(tmp_path), "noise", "noise.txt")


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------
LOOP = """ 1.0e-02  1.09e+02  1.0e-02 -1.8e-01
 1.0e+06 -2.0e+00  1.0e+06 -1.05e+02
 1.0e+07 -3.0e+01  1.0e+07 -1.70e+02
"""


def test_read_loop(tmp_path):
    frequency, gain, phase = runs.read_loop(write(tmp_path / "loop_dm.txt", LOOP))
    assert frequency == [1e-2, 1e6, 1e7]
    assert gain == [109.0, -2.0, -30.0]
    assert phase == [-0.18, -105.0, -170.0]


@pytest.mark.parametrize("text", [
    "",                                                      # empty
    " 1.0e-02  1.09e+02  1.0e-02\n 1.0e+06 -2.0 1.0e+06 -105\n",   # three fields
    " 1.0e-02  high  1.0e-02 -0.18\n 1.0e+06 -2.0 1.0e+06 -105\n",  # not a number
    " 1.0e+06 -2.0 1.0e+06 -105\n 1.0e-02 109 1.0e-02 -0.18\n",     # frequency falls
    " 0 109 0 -0.18\n 1.0e+06 -2.0 1.0e+06 -105\n",                 # zero frequency
])
def test_read_loop_garbled(tmp_path, text):
    with pytest.raises(runs.RunError):
        runs.read_loop(write(tmp_path / "loop_dm.txt", text))


def test_read_loop_missing(tmp_path):
    with pytest.raises(runs.RunError):
        runs.read_loop(str(tmp_path / "loop_dm.txt"))


def test_read_points_one_point(tmp_path):
    assert runs.read_points(write(tmp_path / "noise.txt", " 2.0e+05  2.468e+01 \n")) == [(2e5, 24.68)]


@pytest.mark.parametrize("text", ["", " 2.0e+05\n", " 2.0e+05 nan\n", " 2.0e+05 24.68 1\n", " 200k 24.68\n"])
def test_read_points_garbled(tmp_path, text):
    with pytest.raises(runs.RunError):
        runs.read_points(write(tmp_path / "noise.txt", text))


@pytest.mark.parametrize("header", ["time_s vout_v", "time_s vout_diff_v"])
def test_read_step(tmp_path, header):
    path = write(tmp_path / "step_model.txt", header + "\n0 0\n1e-6 0.2\n5e-6 0.399\n")
    assert runs.read_step(path) == ([0.0, 1e-6, 5e-6], [0.0, 0.2, 0.399])


@pytest.mark.parametrize("text", [
    "0 0\n1e-6 0.2\n",                          # no header
    "vout_v time_s\n0 0\n1e-6 0.2\n",           # swapped header
    "time_s vout_v vocm_v\n0 0\n1e-6 0.2\n",    # a third name
    "time_s vout_v\n0 0\n",                     # one point
    "time_s vout_v\n0 0\n0 0.2\n",              # time stands still
    "time_s vout_v\n0 0\n1e-6 0.2 0.3\n",       # three fields
    "time_s vout_v\n0 0\n1e-6 x\n",             # not a number
])
def test_read_step_garbled(tmp_path, text):
    with pytest.raises(runs.RunError):
        runs.read_step(write(tmp_path / "step_spice.txt", text))


def test_read_step_missing(tmp_path):
    with pytest.raises(runs.RunError):
        runs.read_step(str(tmp_path / "step_model.txt"))


# ----------------------------------------------------------------------------
# Printed figures and samples
# ----------------------------------------------------------------------------
def test_read_printed(tmp_path):
    log = "Circuit: model\nfc_dm               =  8.658023e+05\ngain = 19.96\noffset_uv = -3.5\nnote: x = y z\n"
    figures = runs.read_printed(write(tmp_path / "command.log", log))
    assert figures == {"fc_dm": 865802.3, "gain": 19.96, "offset_uv": -3.5}


@pytest.mark.parametrize("log", ["no figures here\n", "gain = nan\n", "gain = 19.96\nwake_us = soon\n"])
def test_read_printed_garbled(tmp_path, log):
    with pytest.raises(runs.RunError):
        runs.read_printed(write(tmp_path / "command.log", log))


def test_read_samples_keeps_sign_and_rows_of_the_figure():
    groups = runs.read_samples(os.path.join(CASES, "datasheet_values.csv"), "chop.offset_uv", CONFIGS)
    assert groups == {
        ("offset_mismatch", "tt vicm=0.6"): {1: -12.5, 2: 7.25},
        ("offset_mismatch", "tt vicm=1.1"): {1: 3.0},
        ("offset_duty", "tt duty=0.4985 vicm=0.6"): {1: -20.0},
    }


@pytest.mark.parametrize("text", [
    "row,where,value\noffset_mismatch,tt sample 1,minus\n",                 # not a number
    "row,where,value\noffset_mismatch,tt sample 1\n",                       # short line
    "row,corner,figure\noffset_mismatch,tt sample 1,1\n",                   # wrong columns
    "row,where,value\noffset_mismatch,tt sample 1,1\noffset_mismatch,tt sample 1,2\n",  # repeated sample
    "row,where,value\noffset_mismatch,tt vicm=0.6,1\n",                     # no samples
    "row,where,value\ngain,tt sample 1,19.9\n",                             # no row of the figure
])
def test_read_samples_garbled(tmp_path, text):
    with pytest.raises(runs.RunError):
        runs.read_samples(write(tmp_path / "values.csv", text), "chop.offset_uv", CONFIGS)


def test_read_samples_missing(tmp_path):
    with pytest.raises(runs.RunError):
        runs.read_samples(str(tmp_path / "values.csv"), "chop.offset_uv", CONFIGS)


# ----------------------------------------------------------------------------
# Whole periods around the chop bench's steps
# ----------------------------------------------------------------------------
STEP_CASE = os.path.join(CASES, "step_run")
STEP_FOLDER = os.path.join("spec", "chop", "tt_vicm_1.1")


def step_copy(tmp_path, wave_change=None, log_change=None):
    """The step case in tmp_path, its chop.txt and run.log passed through the changes."""
    folder = tmp_path / "run" / STEP_FOLDER
    for name, change in (("chop.txt", wave_change), ("run.log", log_change)):
        text = open(os.path.join(STEP_CASE, STEP_FOLDER, name)).read()
        if change is not None:
            text = change(text)
        if text is not None:
            write(folder / name, text)
    return str(tmp_path / "run")


def test_step_run_known_steps():
    step = runs.read_step_run(STEP_CASE)
    assert (step["gain"], step["step_ripple_uv"]) == (20.0, 40.0)
    periods = step["periods"]
    assert [entry["begin"] for entry in periods] == pytest.approx([32.5e-6, 37.5e-6, 42.5e-6, 47.5e-6, 52.5e-6])
    assert [entry["mean"] for entry in periods] == pytest.approx([0.0, 0.4, 0.4, -0.4, -0.4], abs=1e-4)
    assert [entry["ripple_uv"] for entry in periods] == pytest.approx([30, 2000, 40, 1500, 20], rel=1e-2)
    assert [entry["read"] for entry in periods] == [False, False, True, False, True]


def test_step_run_deviation_keeps_its_sign():
    periods = runs.read_step_run(STEP_CASE)["periods"]
    read = periods[2]
    by_time = dict(zip(read["time"], read["deviation_uv"]))
    early = [value for instant, value in by_time.items() if 43.0e-6 < instant < 44.5e-6]
    late = [value for instant, value in by_time.items() if 45.5e-6 < instant < 47.0e-6]
    assert early and late
    assert all(value == pytest.approx(40, rel=1e-2) for value in early)
    assert all(value == pytest.approx(-40, rel=1e-2) for value in late)


def test_aligned_periods_refer_to_the_input():
    path = os.path.join(STEP_CASE, STEP_FOLDER, "chop.txt")
    _, _, periods = runs.aligned_periods(path, 40.0, 42.5e-6, 5e-6, 1)
    assert periods[0]["ripple_uv"] == pytest.approx(20, rel=1e-2)
    assert max(periods[0]["deviation_uv"]) == pytest.approx(20, rel=1e-2)


@pytest.mark.parametrize("gain", [0.5, -20.0, float("nan")])
def test_aligned_periods_refuse_a_gain(gain):
    with pytest.raises(runs.RunError):
        runs.aligned_periods(os.path.join(STEP_CASE, STEP_FOLDER, "chop.txt"), gain, 42.5e-6, 5e-6, 1)


def replace_line(number, new):
    def change(text):
        lines = text.splitlines(keepends=True)
        lines[number] = new
        return "".join(lines)
    return change


@pytest.mark.parametrize("wave_change, log_change", [
    (lambda text: None, None),                                                 # no chop.txt
    (None, lambda text: None),                                                 # no run.log
    (None, lambda text: text.replace("gain    ", "gains   ")),                 # no gain
    (None, lambda text: text.replace("step_ripple_uv", "ripple_step_uv")),     # no step ripple
    (None, lambda text: text.replace("2.000000e+01", "-2.000000e+01")),        # negative gain
    (None, lambda text: text.replace("4.000000e+01", "8.000000e+01")),         # not the run's figure
    (None, lambda text: text.replace("4.000000e+01", "2.000000e+01")),         # the smaller period
    (replace_line(400, " 4.000000e-05  4.4e-01  1.0e+00\n"), None),            # two vectors
    (replace_line(400, " 4.000000e-05  high\n"), None),                        # not a number
    (replace_line(400, " 4.000000e-05  nan\n"), None),                         # not finite
    (lambda text: "".join(text.splitlines(keepends=True)[:-40]), None),        # cut short
    (lambda text: "".join(text.splitlines(keepends=True)[150:]), None),        # starts late
    (lambda text: "", None),                                                   # empty
])
def test_step_run_garbled(tmp_path, wave_change, log_change):
    with pytest.raises(runs.RunError):
        runs.read_step_run(step_copy(tmp_path, wave_change, log_change))


def test_step_run_copy_reads_as_the_case(tmp_path):
    assert runs.read_step_run(step_copy(tmp_path))["periods"][2]["ripple_uv"] == pytest.approx(40, rel=1e-2)


@pytest.mark.parametrize("ripples, largest", [([30, 2000, 40, 1500, 20], 40), ([30, 2000, 20, 1500, 40], 40)])
def test_step_ripple_is_the_larger_read_period(ripples, largest):
    periods = [{"ripple_uv": value, "read": index in (2, 4)} for index, value in enumerate(ripples)]
    assert runs.largest_read_ripple(periods) == largest


def test_step_ripple_without_read_periods_fails():
    with pytest.raises(runs.RunError):
        runs.largest_read_ripple([{"ripple_uv": 40, "read": False}])
