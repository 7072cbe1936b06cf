# ============================================================================
# test_clkgen_bench.py -- clkgen bench measures on ideal phases
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "clkgen_ideal.spice"

CONFIG = """\
include = "{root}/signoff/apuchop.limits.toml"
[library]
cells = ["apuchop_lshift", "apuchop_clkgen"]
[[cell]]
name = "apuchop_lshift"
schematic = "{root}/spice/lshift.spice"
[[cell]]
name = "apuchop_clkgen"
schematic = "{cell}"
[[bench]]
name = "clkgen"
deck = "benches/clkgen.sp"
"""


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def run_bench(tmp_path, cell_text):
    """Run the clkgen bench at tt on the given clkgen netlist."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the bench cannot run")

    cell = tmp_path / "clkgen_case.spice"
    cell.write_text(cell_text)
    config = tmp_path / "clkgen_case.toml"
    config.write_text(CONFIG.format(root=ROOT, cell=cell))
    out = tmp_path / "out"

    result = subprocess.run(
        ["signoff", "sim", str(config), "clkgen", "--corner", "tt", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True, timeout=600,
    )
    log = out / "spec" / "clkgen" / "tt" / "run.log"
    figures = {}
    if log.exists():
        for match in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", log.read_text(), re.M):
            figures.setdefault(match.group(1), float(match.group(2)))
    return result, figures


def swap(text, old, new):
    assert old in text, f"case file no longer holds {old!r}"
    return text.replace(old, new)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_timing(tmp_path):
    result, figures = run_bench(tmp_path, IDEAL.read_text())
    assert result.returncode == 0, result.stdout + result.stderr

    expected = {
        "ph1_ns": 2488.0,
        "ph2_ns": 2490.0,
        "phase_diff_ns": -2.0,
        "gap_ns": 10.0,
        "overlap_n_ns": 1.5,
        "overlap_p_ns": 0.5,
        "overlap_ns": 1.5,
        "overlap_min_ns": 0.5,
        "gap_margin_ns": 3.5,
        "edges": 0.0,
        "hold_errors": 0.0,
    }
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.05), name


def test_break_before_make_is_negative(tmp_path):
    # Every make and break time is exchanged, so each overlap changes sign
    text = IDEAL.read_text()
    text = swap(text, "4.5065u 0.2n 0.2n 2.4983u", "4.505u  0.2n 0.2n 2.5008u")   # c1 falls at 5, rises at 6
    text = swap(text, "pulse(0      {vdd}  4.505u  0.2n 0.2n 2.5008u",
                "pulse(0      {vdd}  4.5065u 0.2n 0.2n 2.4983u")                     # c2 rises at 6.5, falls at 5
    text = swap(text, "4.5055u 0.2n 0.2n 2.4993u", "4.505u  0.2n 0.2n 2.5003u")   # c1b rises at 5, falls at 5.5
    text = swap(text, "pulse({vdd}  0      4.505u  0.2n 0.2n 2.5003u",
                "pulse({vdd}  0      4.5055u 0.2n 0.2n 2.4993u")                     # c2b falls at 5.5, rises at 5
    result, figures = run_bench(tmp_path, text)
    assert result.returncode == 0, result.stdout + result.stderr

    assert figures["overlap_n_ns"] == pytest.approx(-1.0, abs=0.05)
    assert figures["overlap_p_ns"] == pytest.approx(-0.5, abs=0.05)
    assert figures["overlap_ns"] == pytest.approx(-0.5, abs=0.05)
    assert figures["overlap_min_ns"] == pytest.approx(-1.5, abs=0.05)
    assert figures["gap_margin_ns"] == pytest.approx(3.5, abs=0.05)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
def test_stuck_phase_fails(tmp_path):
    text = re.sub(r"^vc2b .*$", "vc2b   c2b  vss {vdd}", IDEAL.read_text(), flags=re.M)
    result, figures = run_bench(tmp_path, text)
    assert result.returncode != 0
    assert figures["edges"] == 6.0


def test_garbled_cell_fails(tmp_path):
    text = swap(IDEAL.read_text(), ".ends apuchop_clkgen", "")
    result, figures = run_bench(tmp_path, text)
    assert result.returncode != 0
    assert "gap_ns" not in figures
