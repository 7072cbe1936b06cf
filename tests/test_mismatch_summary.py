# ============================================================================
# test_mismatch_summary.py -- statistics of a mismatch run
# ============================================================================
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mismatch_values.csv"
sys.path.insert(0, str(ROOT / "scripts"))
import mismatch_summary  # noqa: E402


def run(path, capsys):
    code = mismatch_summary.main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def table(out):
    """Printed rows by (figure, condition): n, mean, sigma, worst, sample."""
    rows = {}
    for line in out.split("\n\n")[0].splitlines()[2:]:
        words = line.split()
        key = (words[0], words[1] + " " + words[2])
        rows[key] = (int(words[3]), float(words[4]), float(words[5]), float(words[6]), int(words[7]))
    return rows


def variant(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_known_statistics(capsys):
    code, out, err = run(CASE, capsys)
    assert code == 0, err
    rows = table(out)
    assert len(rows) == 6

    n, mean, sigma, worst, sample = rows[("offset", "tt vicm=0.6")]
    assert (n, sample) == (5, 5)
    assert mean == pytest.approx(0.8)
    assert sigma == pytest.approx(math.sqrt(15.7), rel=1e-5)
    assert worst == -6.0

    n, mean, sigma, worst, sample = rows[("offset", "tt vicm=1.1")]
    assert mean == pytest.approx(1.6)
    assert sigma == pytest.approx(math.sqrt(9.3), rel=1e-5)
    assert (worst, sample) == (6.0, 1)

    assert rows[("gain", "tt vicm=0.6")][3:] == (19.95, 1)
    assert rows[("gain", "tt vicm=1.1")][3:] == (20.06, 3)
    assert rows[("gain", "tt vicm=0.6")][1] == pytest.approx(19.994)
    assert rows[("vocm", "tt vicm=0.6")][3:] == (0.837, 4)
    assert rows[("vocm", "tt vicm=1.1")][3:] == (0.871, 2)


def test_three_sigma_offset(capsys):
    code, out, err = run(CASE, capsys)
    assert f"offset at tt vicm=0.6: {0.8 + 3 * math.sqrt(15.7):.4g} uV" in out
    assert f"offset at tt vicm=1.1: {1.6 + 3 * math.sqrt(9.3):.4g} uV" in out
    assert out.count(", met") == 2


def test_three_sigma_miss_fails(tmp_path, capsys):
    text = CASE.read_text().replace("tt vicm=1.1 sample 2,-2.0", "tt vicm=1.1 sample 2,-40.0")
    code, out, err = run(variant(tmp_path, text), capsys)
    assert code == 1
    assert f"offset at tt vicm=1.1: {6.0 + 3 * math.sqrt(1466.0 / 4):.4g} uV" in out
    assert out.count(", missed") == 1
    assert table(out)[("offset", "tt vicm=1.1")][3:] == (-40.0, 2)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value"),                        # header
    ("tt vicm=0.6 sample 3,3.0,uV", "tt vicm=0.6 sample 3,three,uV"),           # value
    ("tt vicm=0.6 sample 3,3.0,uV", "tt vicm=0.6 sample 3,nan,uV"),             # value
    ("tt vicm=0.6 sample 3,3.0,uV,schematic", "tt vicm=0.6 sample 3,3.0"),      # fields
    ("tt vicm=0.6 sample 3,3.0", "tt vicm=0.6 sample 2,3.0"),                   # repeat
])
def test_garbled_values_fail(tmp_path, capsys, old, new):
    text = CASE.read_text()
    assert old in text
    code, out, err = run(variant(tmp_path, text.replace(old, new)), capsys)
    assert code == 1
    assert "mismatch_summary:" in err


def test_missing_row_fails(tmp_path, capsys):
    text = "".join(line + "\n" for line in CASE.read_text().splitlines()
                   if not line.startswith("gain_mismatch"))
    code, out, err = run(variant(tmp_path, text), capsys)
    assert code == 1
    assert "gain_mismatch" in err


def test_single_sample_fails(tmp_path, capsys):
    text = "".join(line + "\n" for line in CASE.read_text().splitlines()
                   if "vicm=1.1 sample" not in line or "sample 1," in line)
    code, out, err = run(variant(tmp_path, text), capsys)
    assert code == 1


def test_missing_file_fails(tmp_path, capsys):
    code, out, err = run(tmp_path / "absent.csv", capsys)
    assert code == 1
