import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

from khurep import model_bench, pattern

SPEC = importlib.util.spec_from_file_location("gen_macro", model_bench.ROOT / "scripts" / "gen_macro.py")
gen_macro = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gen_macro)

CASES = pathlib.Path(__file__).parent / "cases"
KNOWN = CASES / "model_figures_known.txt"

# Cycle 15 reads 0100 after a read of 0001, so one bit rises and one falls.
BOTH_EDGES = 15


def figures(tmp_path, **changes):
    lines = []
    for line in KNOWN.read_text().splitlines():
        name, value = line.split()
        lines.append(f"{name} {changes.get(name, value)}")
    path = tmp_path / "figures.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_known_access(tmp_path):
    values = model_bench.run_model(tmp_path, figures(tmp_path), BOTH_EDGES)
    # 1000 decode + 800 replica + 200 driver + 100 sense + 300 rise
    assert values["model_access_ns"] == pytest.approx(2.400, abs=0.001)
    assert values["model_errors"] == 0


def test_built_in_figures_without_a_file(tmp_path):
    # 836.251 decode + 497.229 replica + 168.214 driver + 130.372 sense + 157.513 rise
    values = model_bench.run_model(tmp_path, None, BOTH_EDGES)
    assert values["model_access_ns"] == pytest.approx(1.7896, abs=0.001)
    assert values["model_errors"] == 0
    assert (tmp_path / "model_tb_defaults.log").is_file()


def test_later_edge_in_both_orders(tmp_path):
    values = model_bench.run_model(tmp_path, figures(tmp_path, output_rise_ps=150, output_fall_ps=300),
                                   BOTH_EDGES)
    assert values["model_access_ns"] == pytest.approx(2.400, abs=0.001)
    values = model_bench.run_model(tmp_path, figures(tmp_path, output_rise_ps=150, output_fall_ps=200),
                                   BOTH_EDGES)
    assert values["model_access_ns"] == pytest.approx(2.300, abs=0.001)


def test_small_differential_reads_wrong(tmp_path):
    # 1000 ps to SAE at 0.004 mV/ps is 4 mV, under the 5 mV offset, so every 1 reads back as 0.
    values = model_bench.run_model(tmp_path, figures(tmp_path, bitline_slope_mv_per_ps=0.004), BOTH_EDGES)
    assert values["model_errors"] > 0
    assert "model_access_ns" not in values


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, tmp_path / "none.txt", BOTH_EDGES)


def test_garbled_figure_file_fails(tmp_path):
    path = figures(tmp_path)
    path.write_text(path.read_text().replace("sense_ps 100", "sense_ps 1x0"))
    with pytest.raises(model_bench.BenchError):
        model_bench.run_model(tmp_path, path, BOTH_EDGES)


def test_assemble_takes_the_given_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include circuits/sense_amp.spice\n.include circuits/column_group.spice\nR1 a 0 1\n")
    text = model_bench.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", {"sense_amp"})
    lines = text.splitlines()
    assert lines[0] == "Title"
    assert lines[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    assert ".subckt sense_amp" not in text
    assert ".include" not in "\n".join(lines[3:])
    assert sum(line.startswith(".subckt column_group ") for line in lines) == 1
    assert sum(line.startswith(".subckt precharge ") for line in lines) == 1
    assert lines[-1] == "R1 a 0 1"


def test_assemble_reads_a_file_that_two_parents_include_once(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include circuits/column.spice\n.include circuits/column_group.spice\n")
    text = model_bench.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", {"sense_amp"})
    lines = text.splitlines()
    assert sum(line.startswith(".subckt precharge ") for line in lines) == 1
    assert sum(line.startswith(".subckt column ") for line in lines) == 1


def test_assemble_leaves_out_a_given_cell_that_a_parent_includes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include circuits/array.spice\n")
    text = model_bench.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", {"column"})
    assert ".subckt array " in text
    assert ".subckt column " not in text and ".subckt bitcell " not in text


def test_assemble_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\n.include circuits/absent.spice\n")
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.assemble(deck, tmp_path / "header.spice", tmp_path / "cells.spice", set())


def test_assemble_names_nodes_of_an_extracted_cell_flat(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\nXcolumn0 bl blb wl column\nXgroup rd rdb column_group\n"
                    ".ic v(xcolumn0.xcell0.q)=1 v(xcolumn0.xcell1.q)=0 v(xgroup.xlatch.state)=0\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt column bl blb wl\nX0 xcell0_q wl bl vss sg13_lv_nmos w=0.15u l=0.13u\n.ends column\n"
                     ".subckt column_group rd rdb\nXlatch a b c output_latch\n.ends column_group\n")
    text = model_bench.assemble(deck, tmp_path / "header.spice", cells, {"column", "column_group"})
    assert ".ic v(xcolumn0.xcell0_q)=1 v(xcolumn0.xcell1.q)=0 v(xgroup.xlatch.state)=0" in text.splitlines()


def test_assemble_keeps_schematic_nodes(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("Title\nXcolumn0 bl blb wl column\n.ic v(xcolumn0.xcell0.q)=1\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt column bl blb wl\nXcell0 bl blb wl vdd vss vdd vss bitcell\n.ends column\n")
    text = model_bench.assemble(deck, tmp_path / "header.spice", cells, {"column"})
    assert ".ic v(xcolumn0.xcell0.q)=1" in text.splitlines()


def test_failed_spice_run_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    with pytest.raises(model_bench.BenchError):
        model_bench.run_spice("broken", "Broken deck\nR1 a 0 {undefined_parameter}\n.tran 1n 2n\n.end\n", tmp_path)


def test_incomplete_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model_bench.main() == 1


def test_macro_deck_is_generated(tmp_path):
    output = tmp_path / "model_macro.sp"
    subprocess.run([sys.executable, str(model_bench.ROOT / "scripts" / "gen_macro.py"), "--bench", "model",
                    str(output)], check=True)
    assert output.read_text() == (model_bench.ROOT / model_bench.MACRO_DECK).read_text()


def test_macro_deck_needs_a_read_after_a_read():
    cycles = pattern.cycles()
    first_read = next(index for index, cycle in enumerate(cycles) if cycle.op == "read")
    for cycle in (first_read - 1, first_read):
        with pytest.raises(ValueError):
            gen_macro.model_cycles(cycle)
