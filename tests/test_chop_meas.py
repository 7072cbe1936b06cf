# ============================================================================
# test_chop_meas.py -- chop bench averages on known outputs
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "chop_meas.sp"

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def run_case(tmp_path, common=None, difference=None, text=None, spike=None, spiken=None):
    """Run the case deck with its level lines replaced, return the figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the measurements cannot run")

    text = CASE.read_text() if text is None else text
    if common is not None:
        text = replace(text, r"^\.param cm0=.*$",
                       ".param cm0={}  cmp={}  cmm={}".format(*common))
    if difference is not None:
        text = replace(text, r"^\.param dz=.*$",
                       ".param dz={}  dp={}  dm={}".format(*difference))
    if spike is not None:
        text = replace(text, r"^\.param spike_at=.*$",
                       ".param spike_at={}  spike_v={}".format(*spike))
    if spiken is not None:
        text = replace(text, r"^\.param spiken_at=.*$",
                       ".param spiken_at={}  spiken_v={}".format(*spiken))

    deck = tmp_path / "chop_meas_case.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for name, value in FIGURE.findall(result.stdout):
        try:
            figures.setdefault(name, float(value))
        except ValueError:
            figures.setdefault(name, value)
    return figures


def replace(text, pattern, line):
    new, count = re.subn(pattern, line, text, flags=re.M)
    assert count == 1, f"case deck no longer holds {pattern!r}"
    return new


# ----------------------------------------------------------------------------
# Offset and gain
# ----------------------------------------------------------------------------
def test_known_offset_and_gain(tmp_path):
    figures = run_case(tmp_path)
    assert figures["vzero"] == pytest.approx(2e-4, abs=1e-7)
    assert figures["gain"] == pytest.approx(19.95, abs=1e-3)
    assert figures["offset_uv"] == pytest.approx(10.025, abs=0.01)


def test_negative_offset_keeps_sign(tmp_path):
    figures = run_case(tmp_path, difference=(-0.0004, 0.4, -0.4))
    assert figures["gain"] == pytest.approx(20.0, abs=1e-3)
    assert figures["offset_uv"] == pytest.approx(-20.0, abs=0.01)


def test_swapped_steps_give_negative_gain(tmp_path):
    figures = run_case(tmp_path, difference=(0.0002, -0.4, 0.4))
    assert figures["gain"] == pytest.approx(-20.0, abs=1e-3)
    assert figures["offset_uv"] == pytest.approx(-10.0, abs=0.01)


# ----------------------------------------------------------------------------
# Worst common mode: each segment, each side of 0.85 V
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("common, worst", [
    ((0.872, 0.861, 0.835), 0.872),   # zero segment, high
    ((0.825, 0.861, 0.866), 0.825),   # zero segment, low, larger highs beside it
    ((0.858, 0.877, 0.836), 0.877),   # plus segment, high
    ((0.858, 0.823, 0.866), 0.823),   # plus segment, low
    ((0.842, 0.861, 0.879), 0.879),   # minus segment, high
    ((0.858, 0.836, 0.821), 0.821),   # minus segment, low
])
def test_worst_segment(tmp_path, common, worst):
    figures = run_case(tmp_path, common=common)
    assert figures["vocm_zero_v"] == pytest.approx(common[0], abs=1e-6)
    assert figures["vocm_plus_v"] == pytest.approx(common[1], abs=1e-6)
    assert figures["vocm_minus_v"] == pytest.approx(common[2], abs=1e-6)
    assert figures["vocm_v"] == pytest.approx(worst, abs=1e-6)


# ----------------------------------------------------------------------------
# Ripple: half the square wave, or a spike late in either half
# ----------------------------------------------------------------------------
def test_known_ripple(tmp_path):
    figures = run_case(tmp_path)
    # each output carries +/-0.5 mV in opposite senses, so the difference +/-1 mV
    assert figures["ripple_uv"] == pytest.approx(1.0e-3 / 19.95 * 1e6, rel=1e-3)


@pytest.mark.parametrize("spike, deviation", [
    (("3.35u", 0.4e-3), 1.4e-3),    # late in the first half, upwards
    (("3.85u", 0.4e-3), 1.0e-3),    # late in the second half, towards the average
    (("3.85u", -0.4e-3), 1.4e-3),   # late in the second half, downwards
    (("3.35u", -0.4e-3), 1.0e-3),   # late in the first half, towards the average
    (("3.05u", 0.8e-3), 1.0e-3),    # early in the first half, outside the window
])
def test_ripple_takes_the_late_extreme(tmp_path, spike, deviation):
    figures = run_case(tmp_path, spike=spike)
    assert figures["ripple_uv"] == pytest.approx(deviation / 19.95 * 1e6, rel=0.02)
    assert figures["step_ripple_uv"] == pytest.approx(1.0e-3 / 19.95 * 1e6, rel=1e-3)


# ----------------------------------------------------------------------------
# Step ripple: the period after each step, larger of the two
# ----------------------------------------------------------------------------
def test_known_step_ripple(tmp_path):
    figures = run_case(tmp_path)
    assert figures["step_ripple_uv"] == pytest.approx(1.0e-3 / 19.95 * 1e6, rel=1e-3)


# A spike on outp moves vdiff with its sign, one on outn against it. The plus
# window is 5 to 6 us and the minus window 7 to 8 us.
@pytest.mark.parametrize("spike, spiken", [
    (("5.35u", 0.4e-3), ("7.85u", 0.7e-3)),     # minus window larger, below
    (("5.35u", 0.7e-3), ("7.85u", 0.4e-3)),     # plus window larger, above
    (("5.85u", -0.4e-3), ("7.35u", -0.7e-3)),   # minus window larger, above
    (("5.85u", -0.7e-3), ("7.35u", -0.4e-3)),   # plus window larger, below
])
def test_step_ripple_takes_the_larger_window(tmp_path, spike, spiken):
    figures = run_case(tmp_path, spike=spike, spiken=spiken)
    assert figures["step_ripple_uv"] == pytest.approx(1.7e-3 / 19.95 * 1e6, rel=0.01)
    assert figures["ripple_uv"] == pytest.approx(1.0e-3 / 19.95 * 1e6, rel=1e-3)


# A spike inside a window still moves its average by 0.8 mV x 11 ns / 1 us.
@pytest.mark.parametrize("spike, spiken, deviation", [
    (("4.35u", 0.8e-3), ("6.85u", 0.8e-3), 1.0e-3),         # late in the step periods
    (("5.05u", 0.8e-3), ("7.55u", -0.8e-3), 1.0088e-3),     # early in a half of either window
    (("8.35u", 0.8e-3), ("3.85u", 0.8e-3), 1.0e-3),         # after the run, and in the zero window
])
def test_step_ripple_ignores_other_instants(tmp_path, spike, spiken, deviation):
    figures = run_case(tmp_path, spike=spike, spiken=spiken)
    assert figures["step_ripple_uv"] == pytest.approx(deviation / 19.95 * 1e6, rel=1e-3)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
def test_run_cut_short_fails(tmp_path):
    text = replace(CASE.read_text(), r"^\.tran .*$", ".tran 5n {tz+3*tper}")
    figures = run_case(tmp_path, text=text)
    for name in ("gain", "offset_uv", "vocm_v", "ripple_uv", "step_ripple_uv"):
        assert figures.get(name) == "failed", name


def test_missing_output_fails(tmp_path):
    text = replace(CASE.read_text(), r"^eoutn .*$", "")
    figures = run_case(tmp_path, text=text)
    for name in ("gain", "offset_uv", "vocm_v", "ripple_uv", "step_ripple_uv"):
        assert not isinstance(figures.get(name), float), name
