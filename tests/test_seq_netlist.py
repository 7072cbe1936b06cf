# ============================================================================
# test_seq_netlist.py -- tests of the sequencer SPICE netlist writer
# ============================================================================

import copy
import json
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts", "seq"))

import spice_netlist  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture
def small():
    with open(case("seq_small.json")) as handle:
        return json.load(handle)


@pytest.fixture
def pins():
    with open(case("seq_small.cdl")) as handle:
        return spice_netlist.read_cdl_pins(handle.read())


def convert(netlist, pins, ports="a b y vdd vss"):
    return spice_netlist.convert(netlist, pins, "pair", ports.split(), "vdd", "vss",
                                 "scripts/seq/spice_netlist.py")


# ----------------------------------------------------------------------------
# Known case
# ----------------------------------------------------------------------------
def test_cdl_pin_order_and_continuation(pins):
    assert pins["sg13g2_inv_1"] == ["Y", "A", "VDD", "VSS"]
    assert pins["sg13g2_nand2_1"] == ["Y", "A", "B", "VDD", "VSS"]


def test_small_case_matches_reference(small, pins):
    with open(case("seq_small.spice")) as handle:
        assert convert(small, pins) == handle.read()


def test_command_line_writes_file(tmp_path):
    output = tmp_path / "pair.spice"
    status = spice_netlist.main([case("seq_small.json"), case("seq_small.cdl"), str(output),
                                 "--top", "pair", "--ports", "a b y vdd vss",
                                 "--power", "vdd", "--ground", "vss"])
    assert status == 0
    with open(case("seq_small.spice")) as handle:
        assert output.read_text() == handle.read()


def test_swapped_pins_change_the_line(small, pins):
    swapped = copy.deepcopy(small)
    connections = swapped["modules"]["pair"]["cells"]["_2_"]["connections"]
    connections["A"], connections["B"] = connections["B"], connections["A"]
    assert "X_2_ both n5 a vdd vss sg13g2_nand2_1" in convert(swapped, pins)


def test_constant_zero_goes_to_ground(small, pins):
    low = copy.deepcopy(small)
    low["modules"]["pair"]["cells"]["_3_"]["connections"]["A"] = ["0"]
    assert "X_3_ n5 vss vdd vss sg13g2_inv_1" in convert(low, pins)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_garbled_json_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pair": {"ports": ')
    status = spice_netlist.main([str(garbled), case("seq_small.cdl"), str(tmp_path / "out.spice"),
                                 "--top", "pair", "--ports", "a b y vdd vss"])
    assert status == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_input_fails(tmp_path):
    status = spice_netlist.main([str(tmp_path / "none.json"), case("seq_small.cdl"),
                                 str(tmp_path / "out.spice"), "--top", "pair",
                                 "--ports", "a b y vdd vss"])
    assert status == 1


def test_cell_outside_the_kit_fails(small, pins):
    foreign = copy.deepcopy(small)
    foreign["modules"]["pair"]["cells"]["_1_"]["type"] = "$_NOT_"
    with pytest.raises(spice_netlist.NetlistError, match="not a kit cell"):
        convert(foreign, pins)


def test_unconnected_pin_fails(small, pins):
    open_pin = copy.deepcopy(small)
    del open_pin["modules"]["pair"]["cells"]["_2_"]["connections"]["B"]
    with pytest.raises(spice_netlist.NetlistError, match="not connected"):
        convert(open_pin, pins)


def test_open_output_gets_its_own_node(small):
    with open(case("seq_small.cdl")) as handle:
        pins, outputs = spice_netlist.read_cdl(handle.read())
    assert outputs["sg13g2_inv_1"] == {"Y"}
    load = copy.deepcopy(small)
    del load["modules"]["pair"]["cells"]["_3_"]["connections"]["Y"]
    text = spice_netlist.convert(load, pins, "pair", "a b y vdd vss".split(), "vdd", "vss",
                                 "scripts/seq/spice_netlist.py", outputs)
    assert "X_3_ open__3__Y vdd vdd vss sg13g2_inv_1" in text


def test_open_input_fails_with_pin_directions(small):
    with open(case("seq_small.cdl")) as handle:
        pins, outputs = spice_netlist.read_cdl(handle.read())
    floating = copy.deepcopy(small)
    del floating["modules"]["pair"]["cells"]["_1_"]["connections"]["A"]
    with pytest.raises(spice_netlist.NetlistError, match="not connected"):
        spice_netlist.convert(floating, pins, "pair", "a b y vdd vss".split(), "vdd", "vss",
                              "scripts/seq/spice_netlist.py", outputs)


def test_unknown_constant_fails(small, pins):
    floating = copy.deepcopy(small)
    floating["modules"]["pair"]["cells"]["_3_"]["connections"]["A"] = ["x"]
    with pytest.raises(spice_netlist.NetlistError, match="unknown constant"):
        convert(floating, pins)


def test_port_list_mismatch_fails(small, pins):
    with pytest.raises(spice_netlist.NetlistError, match="differ"):
        convert(small, pins, ports="a y vdd vss")


def test_empty_cdl_fails():
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.read_cdl_pins("* nothing here\n")


# ----------------------------------------------------------------------------
# Generated sequencer netlist
# ----------------------------------------------------------------------------
def test_sequencer_netlist_uses_kit_cells_only(tmp_path):
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT must be set to build the sequencer netlist"
    out = tmp_path / "seq"
    subprocess.run(["bash", "scripts/seq/netlist.sh", str(out)], cwd=ROOT, check=True,
                   capture_output=True)
    lines = (out / "apuchop_seq.spice").read_text().splitlines()
    assert lines[0].startswith("* apuchop_seq.spice -- generated by scripts/seq/netlist.sh")
    assert lines[1] == ".subckt apuchop_seq clk pd bias_en chop_en chop_clk out_rst ready dvdd vss"
    assert lines[-1] == ".ends apuchop_seq"
    cells = [line.split()[-1] for line in lines[2:-1]]
    assert cells and all(cell.startswith("sg13g2_") for cell in cells)
    assert all(line.split()[-3:-1] == ["dvdd", "vss"] for line in lines[2:-1])
