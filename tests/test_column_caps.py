import pytest

from khurep import column_caps

KNOWN = "tests/cases/column_caps_known.spice"


def write(tmp_path, body, ports="bl blb " + " ".join("wl%d" % row for row in range(16))):
    path = tmp_path / "column.spice"
    path.write_text(".subckt column %s\n%s\n.ends column\n" % (ports, body))
    return str(path)


def test_known_answer():
    figures = column_caps.column_figures(KNOWN)
    assert figures["bl_wire_fF"] == pytest.approx(3.5)       # 2 to vss, 1 to blb, 0.5 to wl7
    assert figures["blb_wire_fF"] == pytest.approx(5.0)
    assert figures["bitline_wire_max_fF"] == pytest.approx(5.0)
    assert figures["wl_segment_min_fF"] == pytest.approx(0.1)
    assert figures["wl_segment_max_fF"] == pytest.approx(1.6)
    assert figures["wl_row_wire_fF"] == pytest.approx(25.6)   # sixteen columns of the worst segment


def test_worst_bitline_in_both_orders(tmp_path):
    rows = "\n".join("Cr%d wl%d vss 1f" % (row, row) for row in range(16))
    first = write(tmp_path, "C1 bl vss 3f\nC2 blb vss 7f\n" + rows)
    assert column_caps.column_figures(first)["bitline_wire_max_fF"] == pytest.approx(7.0)
    second = write(tmp_path, "C1 bl vss 7f\nC2 blb vss 3f\n" + rows)
    assert column_caps.column_figures(second)["bitline_wire_max_fF"] == pytest.approx(7.0)


def test_units():
    assert column_caps.farads("1.5f") == pytest.approx(1.5e-15)
    assert column_caps.farads("2e-15") == pytest.approx(2e-15)
    assert column_caps.farads("300a") == pytest.approx(3e-16)
    assert column_caps.farads("0.1p") == pytest.approx(1e-13)


@pytest.mark.parametrize("body, message", [
    ("C1 bl vss 2x", "cannot read the capacitance"),
    ("C1 bl vss", "cannot read"),
    ("C1 bl vss -1f", "negative"),
    ("X0 bl wl0 q vss sg13_lv_nmos", "no capacitor"),
])
def test_garbled(tmp_path, body, message):
    with pytest.raises(column_caps.CapsError, match=message):
        column_caps.column_figures(write(tmp_path, body))


def test_missing_port(tmp_path):
    path = write(tmp_path, "C1 bl vss 1f", ports="bl blb wl0")
    with pytest.raises(column_caps.CapsError, match="no port wl1"):
        column_caps.column_figures(path)


def test_net_without_wire(tmp_path):
    with pytest.raises(column_caps.CapsError, match="no wire"):
        column_caps.column_figures(write(tmp_path, "C1 bl vss 1f"))


def test_missing_file_and_cell(tmp_path):
    with pytest.raises(column_caps.CapsError, match="No such file"):
        column_caps.column_figures(str(tmp_path / "none.spice"))
    with pytest.raises(column_caps.CapsError, match="no subcircuit array"):
        column_caps.column_figures(KNOWN, cell="array")


def test_command_fails_on_bad_input(tmp_path, capsys):
    assert column_caps.main([str(tmp_path / "none.spice")]) == 1
    assert column_caps.main([KNOWN]) == 0
    assert "bl_wire_fF = 3.500" in capsys.readouterr().out
