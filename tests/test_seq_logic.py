# ============================================================================
# test_seq_logic.py -- tests of the sequencer logic bench runner
# ============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts", "seq"))

import logic  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------
def test_passing_log():
    assert logic.read_figure(read("seq_logic_pass.log"), "failures") == 0


def test_failing_log_count():
    assert logic.read_figure(read("seq_logic_fail.log"), "failures") == 17


def test_figure_name_is_exact():
    with pytest.raises(logic.LogicError):
        logic.read_figure(read("seq_logic_pass.log"), "unknown_outputs")


def test_log_without_finish_fails():
    text = read("seq_logic_pass.log").replace("$finish called", "stopped")
    with pytest.raises(logic.LogicError, match="finish"):
        logic.read_figure(text, "failures")


def test_garbled_figure_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure("failures = many\n$finish called\n", "failures")


def test_repeated_figure_fails():
    text = read("seq_logic_pass.log") + "failures = 0\n"
    with pytest.raises(logic.LogicError):
        logic.read_figure(text, "failures")


def test_checks_are_read():
    assert logic.read_checks(read("seq_logic_pass.log")) == 506000


def test_bench_without_checks_fails():
    text = read("seq_logic_pass.log").replace("checks = 506000", "checks = 0")
    with pytest.raises(logic.LogicError, match="no checks"):
        logic.read_checks(text)


def test_missing_checks_line_fails():
    text = read("seq_logic_pass.log").replace("checks = 506000\n", "")
    with pytest.raises(logic.LogicError):
        logic.read_checks(text)


# ----------------------------------------------------------------------------
# Parameter set
# ----------------------------------------------------------------------------
def test_parameter_set():
    args = logic.read_args(read("seq_model.args"))
    assert len(args) == 13
    assert args[0] == "+gain_ratio=20"
    assert "+offset_uv=-5" in args
    assert not any(arg.startswith("#") for arg in args)


@pytest.mark.parametrize("line", ["gain_ratio=20", "+gain_ratio=", "+gain_ratio=twenty",
                                  "+gain_ratio 20", "+gain ratio=20"])
def test_garbled_parameter_fails(line):
    with pytest.raises(logic.LogicError):
        logic.read_args(read("seq_model.args") + line + "\n")


def test_repeated_parameter_fails():
    with pytest.raises(logic.LogicError, match="twice"):
        logic.read_args(read("seq_model.args") + "+fc_mhz=2\n")


def test_empty_parameter_set_fails():
    with pytest.raises(logic.LogicError, match="empty"):
        logic.read_args("# comment only\n\n")


# ----------------------------------------------------------------------------
# Bench and reset test on a faulty copy of the RTL
# ----------------------------------------------------------------------------
def simulate(tmp_path, rtl, bench, plusargs=(), model=()):
    image = tmp_path / "sim.vvp"
    sources = [str(rtl)] + [os.path.join(ROOT, name) for name in (*model, bench)]
    subprocess.run(["iverilog", "-g2012", "-o", str(image)] + sources, check=True)
    return subprocess.run(["vvp", "-n", str(image)] + list(plusargs), check=True,
                          capture_output=True, text=True).stdout


def faulty_copy(tmp_path, old, new):
    with open(os.path.join(ROOT, "rtl", "apuchop_seq.sv")) as handle:
        text = handle.read()
    assert old in text
    rtl = tmp_path / "apuchop_seq.sv"
    rtl.write_text(text.replace(old, new))
    return rtl


def test_bench_catches_early_ready(tmp_path):
    rtl = faulty_copy(tmp_path, "ready  <= settle;", "ready  <= loop_closed;")
    log = simulate(tmp_path, rtl, "tb/apuchop_seq_tb.sv")
    assert logic.read_figure(log, "failures") > 0


def test_bench_catches_late_gate(tmp_path):
    rtl = faulty_copy(tmp_path, "clk & release_fall", "clk & loop_closed")
    log = simulate(tmp_path, rtl, "tb/apuchop_seq_tb.sv")
    assert logic.read_figure(log, "failures") > 0


def test_reset_test_catches_register_without_reset(tmp_path):
    rtl = faulty_copy(tmp_path, "always_ff @(posedge clk or posedge pd)\n        if (pd) begin",
                      "always_ff @(posedge clk)\n        if (1'b0) begin")
    log = simulate(tmp_path, rtl, "tb/apuchop_seq_reset_tb.sv")
    assert logic.read_figure(log, "unknown_outputs") > 0


# ----------------------------------------------------------------------------
# Wake bench around the model
# ----------------------------------------------------------------------------
CLEAN = os.path.join(ROOT, "rtl", "apuchop_seq.sv")


# The model's own typical set, so that these tests follow its parameter names
def typical():
    with open(os.path.join(ROOT, logic.ARGS)) as handle:
        return logic.read_args(handle.read())


def wake(tmp_path, rtl, plusargs=None):
    if plusargs is None:
        plusargs = typical()
    return simulate(tmp_path, rtl, "tb/apuchop_wake_tb.sv", plusargs, [logic.MODEL])


def with_arg(name, value):
    return [f"+{name}={value}" if arg.startswith(f"+{name}=") else arg for arg in typical()]


def test_wake_bench_passes_clean_design(tmp_path):
    log = wake(tmp_path, CLEAN)
    assert logic.read_figure(log, "failures") == 0
    assert logic.read_checks(log) > 10000


def test_wake_bench_catches_early_ready(tmp_path):
    rtl = faulty_copy(tmp_path, "ready  <= settle;", "ready  <= loop_closed;")
    log = wake(tmp_path, rtl)
    assert logic.read_figure(log, "failures") > 0
    assert "ready rose" in log


def test_wake_bench_catches_ready_cleared_on_clk(tmp_path):
    rtl = faulty_copy(tmp_path, "always_ff @(posedge clk or posedge pd)\n        if (pd) begin",
                      "always_ff @(posedge clk)\n        if (pd) begin")
    log = wake(tmp_path, rtl)
    assert logic.read_figure(log, "failures") > 0
    assert "ready still high after pd rose" in log


def test_wake_bench_catches_wake_not_restarted(tmp_path):
    rtl = faulty_copy(tmp_path, "always_ff @(posedge clk or posedge pd)\n        if (pd) release_rise",
                      "always_ff @(posedge clk)\n        if (pd) release_rise")
    log = wake(tmp_path, rtl)
    assert logic.read_figure(log, "failures") > 0


def test_wake_bench_catches_ready_before_settling(tmp_path):
    # A loop fifty times slower settles over about 10 us, past ready.
    log = wake(tmp_path, CLEAN, with_arg("fc_mhz", 0.02))
    assert logic.read_figure(log, "failures") > 0
    assert "at ready, final" in log
    assert "while clk was held" in log


def test_wake_bench_catches_supply_left_on(tmp_path):
    rtl = faulty_copy(tmp_path, "assign bias_en = ~pd;", "assign bias_en = 1'b1;")
    log = wake(tmp_path, rtl)
    assert logic.read_figure(log, "failures") > 0
    assert "uA in power-down" in log


def test_wake_bench_without_a_parameter_fails(tmp_path):
    args = [arg for arg in typical() if not arg.startswith("+ipd_ua=")]
    with pytest.raises(subprocess.CalledProcessError):
        wake(tmp_path, CLEAN, args)
