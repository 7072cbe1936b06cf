# ============================================================================
# test_mm_variant.py -- netlist variants for mismatch studies
# ============================================================================
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "mm_small.spice"
sys.path.insert(0, str(ROOT / "scripts"))
import mm_variant  # noqa: E402


def instance(text, name, subckt="pair"):
    body = text.split(f".subckt {subckt} ")[1].split(".ends")[0]
    lines = [line for line in body.splitlines() if line.split()[:1] == [name]]
    assert len(lines) == 1, name
    return lines[0]


def run(tmp_path, *args, netlist=CASE):
    code = mm_variant.main([str(netlist), "--out", str(tmp_path / "out"), *args])
    path = tmp_path / "out" / netlist.name
    return code, path.read_text() if path.exists() else None


# ----------------------------------------------------------------------------
# Mismatch switch
# ----------------------------------------------------------------------------
def test_only_kept_devices_keep_their_draw(tmp_path):
    code, text = run(tmp_path, "--keep", "pair:xma")
    assert code == 0
    assert "mm_ok" not in instance(text, "xma")
    assert "$ kept in the tests" in instance(text, "xma")
    for name in ("xmb", "xld", "xr", "xc"):
        assert instance(text, name).count("mm_ok") == 1, name
        assert "mm_ok=0" in instance(text, name), name
    assert instance(text, "xmb").endswith("l=1u ng=2 mm_ok=0")
    assert "mm_ok" not in instance(text, "xw")
    assert "mm_ok" not in instance(text, "xbuf")


def test_same_name_in_other_subcircuit_is_not_kept(tmp_path):
    code, text = run(tmp_path, "--keep", "pair:xma")
    assert "mm_ok=0" in instance(text, "xma", "helper")

    code, text = run(tmp_path, "--keep", "helper:xma")
    assert "mm_ok=0" in instance(text, "xma")
    assert "mm_ok" not in instance(text, "xma", "helper")


def test_no_keep_leaves_the_draw_alone(tmp_path):
    code, text = run(tmp_path, "--shift", "pair:xmb=1m")
    assert code == 0
    assert "mm_ok=0" not in text
    assert "mm_ok=1" in instance(text, "xld")


# ----------------------------------------------------------------------------
# Gate shift
# ----------------------------------------------------------------------------
def test_shift_puts_source_on_one_gate(tmp_path):
    code, text = run(tmp_path, "--shift", "pair:xmb=1m")
    assert code == 0
    assert instance(text, "xmb").split()[:5] == ["xmb", "outn", "inn_xmb_shift", "tail", "vss"]
    assert instance(text, "vxmb_shift").split() == ["vxmb_shift", "inn_xmb_shift", "inn", "dc", "1m"]
    assert instance(text, "xma").split()[2] == "inp"


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------
def test_missing_target_fails(tmp_path):
    assert run(tmp_path, "--keep", "pair:xnone")[0] == 1
    assert run(tmp_path, "--keep", "nopair:xma")[0] == 1
    assert run(tmp_path, "--shift", "pair:xnone=1m")[0] == 1


def test_bad_arguments_fail(tmp_path):
    assert run(tmp_path, "--keep", "xma")[0] == 1
    assert run(tmp_path, "--shift", "pair:xmb")[0] == 1
    assert run(tmp_path, "--shift", "pair:xmb=one")[0] == 1
    assert run(tmp_path, "--shift", "pair:xr=1m")[0] == 1


def test_garbled_netlist_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(CASE.read_text().replace("xma outp inp tail vss", "xma outp inp tail"))
    assert run(tmp_path, "--keep", "pair:xmb", netlist=broken)[0] == 1

    broken.write_text("+ l=1u\n" + CASE.read_text())
    assert run(tmp_path, "--keep", "pair:xma", netlist=broken)[0] == 1

    assert run(tmp_path, "--keep", "pair:xma", netlist=tmp_path / "absent.spice")[0] == 1
