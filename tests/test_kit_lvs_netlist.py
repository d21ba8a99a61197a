import os

import pytest

from khurep import kit_lvs_netlist

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def cards(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] not in "*."}


def test_devices_and_taps_rewritten():
    found = cards(kit_lvs_netlist.convert([case("kit_lvs_cell.spice")]))
    assert found["Mn"] == "Mn out in vss sub sg13_lv_nmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"
    assert found["Mp"].startswith("Mp out in vdd well sg13_lv_pmos w=2.40u")
    assert found["Mp"].endswith("pd=5.48u")
    assert found["Xchild"] == "Xchild in out vdd vss child"
    assert found["Rptap"] == "Rptap vss sub ptap1 A=2.5e-13 P=2e-06"
    assert found["Rntap"] == "Rntap vdd well ntap1 A=2e-12 P=6e-06"


def test_comment_and_continuation_gone():
    text = kit_lvs_netlist.convert([case("kit_lvs_cell.spice")])
    assert ";" not in text
    assert not any(line.startswith("+") for line in text.splitlines())


@pytest.mark.parametrize("name", ["kit_lvs_tap_no_length.spice", "kit_lvs_tap_garbled.spice",
                                  "kit_lvs_mos_three_nets.spice"])
def test_bad_card_fails(name):
    with pytest.raises(kit_lvs_netlist.NetlistError):
        kit_lvs_netlist.convert([case(name)])


def test_missing_file_fails(tmp_path):
    out = tmp_path / "case.cdl"
    assert kit_lvs_netlist.main([case("kit_lvs_absent.spice"), "--out", str(out)]) == 1
    assert not out.exists()


def test_includes_read_in_place_once_each():
    lines = kit_lvs_netlist.convert([case("kit_lvs_include_top.spice")]).splitlines()
    assert not any(line.lower().startswith(".include") for line in lines)
    subckts = [line.split()[1] for line in lines if line.startswith(".subckt")]
    assert subckts == ["child", "middle", "top"]
    assert "Mn out in vss vss sg13_lv_nmos w=0.30u l=0.13u ng=1" in lines
    assert "Mp a a vdd vdd sg13_lv_pmos w=0.15u l=0.20u ng=1" in lines
    assert "Rtap vss sub ptap1 A=2.5e-13 P=2e-06" in lines
    assert lines.index(".subckt child in out vdd vss") < lines.index("* Second file, which includes the child again")


def test_missing_include_fails(tmp_path):
    with pytest.raises(kit_lvs_netlist.NetlistError, match="missing"):
        kit_lvs_netlist.convert([case("kit_lvs_include_missing.spice")])
    out = tmp_path / "case.cdl"
    assert kit_lvs_netlist.main([case("kit_lvs_include_missing.spice"), "--out", str(out)]) == 1
    assert not out.exists()


def test_include_cycle_fails():
    # ngspice would read a cycle without end, so the netlist is refused rather than cut short.
    with pytest.raises(kit_lvs_netlist.NetlistError, match="includes itself"):
        kit_lvs_netlist.convert([case("kit_lvs_include_cycle_a.spice")])


def test_include_without_a_file_fails():
    with pytest.raises(kit_lvs_netlist.NetlistError, match="cannot read the file"):
        kit_lvs_netlist.convert([case("kit_lvs_include_garbled.spice")])


def test_column_converts_with_its_cells(tmp_path):
    out = tmp_path / "column.cdl"
    assert kit_lvs_netlist.main([os.path.join(ROOT, "circuits", "column.spice"), "--out", str(out)]) == 0
    text = out.read_text()
    subckts = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert subckts == ["bitcell", "precharge", "column_mux", "column"]
    assert ".include" not in text
    assert " sg13_lv_" not in "".join(line for line in text.splitlines() if line.startswith("X"))


def test_drawn_cells_convert(tmp_path):
    for cell in ("sense_amp", "sae_driver", "replica_column"):
        out = tmp_path / (cell + ".cdl")
        assert kit_lvs_netlist.main([os.path.join(ROOT, "circuits", cell + ".spice"), "--out", str(out)]) == 0
        text = out.read_text()
        assert " sg13_lv_" not in "".join(line for line in text.splitlines() if line.startswith("X"))
        assert "ptap1 A=2.5e-13 P=2e-06" in text
        assert "ntap1 A=1e-12 P=4e-06" in text
