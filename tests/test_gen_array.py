import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_array  # noqa: E402


def subckt_ports(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt array "))
    words = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        words += line[1:].split()
    return words


def test_committed_array_is_the_generated_one():
    assert (ROOT / "circuits" / "array.spice").read_text() == gen_array.netlist()


def test_ports_in_the_shared_order():
    ports = subckt_ports(gen_array.netlist())
    assert ports[:19] == [f"wl{row}" for row in range(16)] + ["pch_n", "vdd", "vss"]
    assert ports[19:27] == ["bl0", "blb0", "rd0", "rdb0", "wr0", "wrb0", "rsel_n0", "wsel0"]
    assert ports[-8:] == ["bl15", "blb15", "rd15", "rdb15", "wr15", "wrb15", "rsel_n15", "wsel15"]
    assert len(ports) == 19 + 16 * 8


def test_sixteen_columns_on_their_own_nets_and_no_capacitor():
    text = gen_array.netlist()
    columns = [line.split() for line in text.splitlines() if line.startswith("Xcol")]
    assert [words[0] for words in columns] == [f"Xcol{column}" for column in range(16)]
    column_ports = (ROOT / "circuits" / "column.spice").read_text().split(".subckt column ")[1].split("\n")[0].split()
    for column, words in enumerate(columns):
        assert words[-1] == "column"
        nets = dict(zip(column_ports, words[1:-1]))
        assert len(words) - 2 == len(column_ports)
        assert nets["bl"] == f"bl{column}" and nets["rsel_n"] == f"rsel_n{column}" and nets["wrb"] == f"wrb{column}"
        assert nets["wl0"] == "wl0" and nets["wl15"] == "wl15" and nets["vss"] == "vss"
    assert not any(line[:1].upper() == "C" for line in text.splitlines())
