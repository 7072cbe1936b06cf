# ============================================================================
# test_merge_fingers.py -- parallel fingers of an extracted netlist merged
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "layout" / "fingers_small.spice"
sys.path.insert(0, str(ROOT / "scripts" / "layout"))
import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            params = dict(word.split("=") for word in words[6:])
            del params["pre_layout"]
            found[words[0]] = (words[1:5], {k: merge_fingers.value(v) for k, v in params.items()})
    return found


def run(tmp_path, source=CASE):
    out = tmp_path / "merged.spice"
    code = merge_fingers.main(["merge_fingers.py", str(source), str(out)])
    return code, out.read_text() if out.exists() else None


def test_two_fingers_become_one_device_with_summed_width(tmp_path):
    code, text = run(tmp_path)
    assert code == 0
    nets, p = devices(text)["X0"]
    assert nets == ["d1", "g1", "s1", "b1"]
    assert p["w"] == pytest.approx(4e-6)
    assert p["l"] == pytest.approx(1e-6)
    assert p["ng"] == 2


def test_areas_follow_the_nets_of_a_swapped_finger(tmp_path):
    # X1 has drain and source swapped: its as (5p) lies on d1, its ad (3p) on s1
    _, text = run(tmp_path)
    _, p = devices(text)["X0"]
    assert p["ad"] == pytest.approx(1e-12 + 5e-12)
    assert p["as"] == pytest.approx(2e-12 + 3e-12)
    assert p["pd"] == pytest.approx(4e-6 + 10e-6)
    assert p["ps"] == pytest.approx(6e-6 + 8e-6)


def test_other_length_and_dummy_on_a_signal_net_stay(tmp_path):
    _, text = run(tmp_path)
    found = devices(text)
    assert set(found) == {"X0", "X2", "X4"}
    assert found["X2"][1]["l"] == pytest.approx(2e-6)
    assert found["X2"][1]["ng"] == 1
    assert found["X4"][0] == ["d1", "vdd", "vdd", "vdd"]


def test_shorted_dummy_is_left_out_and_capacitor_kept(tmp_path):
    _, text = run(tmp_path)
    assert "X3 " not in text
    assert "C0 d1 b1 1.5f" in text
    assert "312" not in text and "5 extracted MOS devices written as 3" in text


def test_garbled_number_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("w=2u l=2u", "w=2x l=2u"))
    code, _ = run(tmp_path, bad)
    assert code == 1


def test_device_with_fingers_already_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(CASE.read_text().replace("w=2u l=2u pre", "w=2u l=2u ng=2 pre"))
    code, _ = run(tmp_path, bad)
    assert code == 1


def test_missing_or_empty_input_fails(tmp_path):
    code, _ = run(tmp_path, tmp_path / "none.spice")
    assert code == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt pair a b\nC0 a b 1f\n.ends pair\n")
    code, _ = run(tmp_path, empty)
    assert code == 1


def test_fingers_of_two_subcircuits_stay_apart(tmp_path):
    # The same nets and sizes in two subcircuits are two devices
    two = tmp_path / "two.spice"
    two.write_text(CASE.read_text() + CASE.read_text().replace("pair", "copy"))
    code, text = run(tmp_path, two)
    assert code == 0
    first, second = text.split(".ends pair")
    assert "X0 d1 g1 s1 b1" in first and "X0 d1 g1 s1 b1" in second
    assert "10 extracted MOS devices written as 6" in text
