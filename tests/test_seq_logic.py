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


# ----------------------------------------------------------------------------
# Bench and reset test on a faulty copy of the RTL
# ----------------------------------------------------------------------------
def simulate(tmp_path, rtl, bench):
    image = tmp_path / "sim.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(rtl),
                    os.path.join(ROOT, bench)], check=True)
    return subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True,
                          text=True).stdout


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
