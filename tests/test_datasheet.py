import pathlib
import shutil

import pytest

from khurep import datasheet, plot_datasheet
from khurep.datasheet import DatasheetError

ROOT = pathlib.Path(__file__).parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
SOURCE = CASES / "datasheet_source"


# VALUES AND TABLES
def test_values_known():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert datasheet.values_by_corner(values, "access_time") == [2.1, 3.5, 1.4, 2.3, 2.9]
    assert datasheet.values_by_corner(values, "tm_step_min") == [114.0, 208.0, 70.0, 109.0, 165.0]
    assert datasheet.values_by_corner(values, "model_access") == [None] * 5


def test_values_garbled_fails():
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_values_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match="not found"):
        datasheet.read_values(tmp_path / "values.csv")


def test_table_garbled_fails():
    with pytest.raises(DatasheetError, match="columns"):
        datasheet.read_table(CASES / "datasheet_table_garbled.md")


def test_rows_keep_every_status_and_source():
    config = datasheet.read_config(ROOT / "signoff" / "khurep.toml", ROOT)
    rows = datasheet.row_table(datasheet.read_table(CASES / "datasheet_table.md"), config, ROOT, {})
    by_row = {row[0]: row for row in rows}
    assert len(rows) == 7
    assert by_row["Read access time, clock to data"][2:] == ("3.5", "ns", "slow", "extracted", "met")
    assert by_row["Read SNM at 1.08 V, mean, slow"][5:] == ("schematic", "met")
    assert by_row["Model access time against the transistors"][5:] == ("", "not measured")
    assert by_row["Standby leakage at fast, 1.32 V, 105 C"][5:] == ("extracted", "missed (stretch)")
    assert by_row["Wordlines at the wrong level over the 16 rows, with write timing"][5] == "schematic"


# INPUT-STAGE LOG
def test_input_stage_known():
    figures = datasheet.read_bench_log(CASES / "datasheet_input_stage_slow.txt", ("setup_ns", "hold_ns"))
    assert figures == {"setup_ns": -0.00456, "hold_ns": 0.052861}


@pytest.mark.parametrize("case, message", [
    ("datasheet_input_stage_missing.txt", "hold_ns not printed"),
    ("datasheet_input_stage_garbled.txt", "not a number"),
    ("datasheet_input_stage_twice.txt", "printed twice"),
    ("datasheet_input_stage_none.txt", "not found"),
])
def test_input_stage_bad_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_bench_log(CASES / case, ("setup_ns", "hold_ns"))


# LAYOUT RULES
def test_layout_rules_known():
    cells = datasheet.read_layout_rules(CASES / "datasheet_layout_rules.txt", ["cell_a", "cell_b", "cell_c"])
    assert cells["cell_a"]["tie"] == (7.27, 20.0, True)
    assert cells["cell_b"]["tie"] == (21.5, 20.0, False)
    assert cells["cell_c"]["spaces"][0][1:] == (None, 0.22, True)
    assert cells["cell_c"]["spaces"][1][1:] == (0.2, 0.24, False)


def test_layout_worst_space_in_both_orders():
    cells = datasheet.read_layout_rules(CASES / "datasheet_layout_rules.txt", ["cell_a", "cell_b", "cell_c"])
    core = datasheet.read_report(CASES / "datasheet_core_report.json")
    text = datasheet.layout_text(core, cells, "a test")
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| cell_")}
    assert "0.26 um on Metal2 (at least 0.24 um)" in lines["cell_a"]
    assert "0.23 um on Metal1 (at least 0.22 um)" in lines["cell_b"]
    assert "21.50 um, FAIL" in lines["cell_b"]
    assert "FAIL, 2 violations" in lines["cell_b"]
    assert "0.20 um on Metal2 (at least 0.24 um), FAIL" in lines["cell_c"]
    assert "not run" in lines["cell_c"]


def test_layout_rules_garbled_fails():
    with pytest.raises(DatasheetError, match="unknown result"):
        datasheet.read_layout_rules(CASES / "datasheet_layout_rules_garbled.txt", ["cell_a"])


def test_layout_rules_missing_cell_fails():
    with pytest.raises(DatasheetError, match="cell_d"):
        datasheet.read_layout_rules(CASES / "datasheet_layout_rules.txt", ["cell_a", "cell_d"])


# REPORT
@pytest.mark.parametrize("case, message", [
    ("datasheet_report_garbled.json", "not JSON"),
    ("datasheet_report_no_inputs.json", "no 'inputs'"),
    ("datasheet_report_none.json", "No such file"),
])
def test_report_bad_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(CASES / case)


def test_goals_known():
    report = datasheet.read_report(CASES / "datasheet_report.json")
    config = {"goal": [{"figure": "bl_diff_tracking", "max": 1.7}, {"figure": "read_snm_4sigma_slow", "min": 30},
                       {"figure": "wl_margin_4sigma_slow", "min": 100}]}
    assert datasheet.goal_rows(report, config) == [
        ("bl_diff_tracking", "at most 1.7", "1.21", "met"),
        ("read_snm_4sigma_slow", "at least 30", "25", "missed"),
        ("wl_margin_4sigma_slow", "at least 100", "", "not measured"),
    ]


# SOURCE RULE
def source_config():
    return {"cell": [{"name": "sense_amp", "layout": "a.gds"}, {"name": "sae_driver", "layout": "b.gds"},
                     {"name": "bitcell_half"}],
            "library": {"cells": ["leaf", "holder", "sense_amp", "sae_driver"], "schematic": "circuits/{cell}.spice"}}


@pytest.mark.parametrize("deck, source", [
    ("deck_drawn.sp", "extracted"),
    ("deck_library.sp", "extracted"),
    ("deck_plain.sp", "schematic"),
])
def test_bench_source(deck, source):
    assert datasheet.bench_source({"name": "bench", "deck": deck}, source_config(), SOURCE) == source


def test_bench_source_commands():
    assert datasheet.bench_source({"name": "model", "command": "x"}, source_config(), SOURCE) == "model"
    with pytest.raises(DatasheetError, match="no source"):
        datasheet.bench_source({"name": "other", "command": "x"}, source_config(), SOURCE)


def test_bench_source_missing_include_fails():
    with pytest.raises(DatasheetError, match="nothing.spice not found"):
        datasheet.bench_source({"name": "bench", "deck": "deck_missing.sp"}, source_config(), SOURCE)


# WAVEFORMS
def test_waves_known():
    waves = plot_datasheet.read_waves(CASES / "datasheet_waves.txt")
    assert len(waves["time"]) == 91
    assert waves["v(sae)"][80] == 1.2 and waves["v(sae)"][79] == 0.0
    assert waves["v(rdb)"][70] == pytest.approx(1.1)
    assert waves["v(rd)"][70] == 1.2


@pytest.mark.parametrize("case, message", [
    ("datasheet_waves_garbled.txt", "not a number"),
    ("datasheet_waves_time_back.txt", "does not increase"),
    ("datasheet_values.csv", "header"),
])
def test_waves_bad_fails(case, message):
    with pytest.raises(DatasheetError, match=message):
        plot_datasheet.read_waves(CASES / case)


# ARRAY PITCH
def write_column_gds(path, boundaries):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    for name, boxes in boundaries.items():
        cell = top if name == "column" else layout.create_cell(name)
        if cell is not top:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(0, 5))))
        for width, height in boxes:
            cell.shapes(layout.layer(*datasheet.BOUNDARY)).insert(db.DBox(0, 0, width, height))
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(-0.2, -0.2, 0.5, 0.5))
    layout.write(str(path))
    return path


def test_pitch_known(tmp_path):
    path = write_column_gds(tmp_path / "column.gds", {"khurep_cell": [(3.9, 1.8)], "column": [(3.9, 36.0)]})
    assert datasheet.read_pitch(path, "khurep_cell") == pytest.approx((3.9, 1.8))
    assert datasheet.read_pitch(path, "column") == pytest.approx((3.9, 36.0))


@pytest.mark.parametrize("boundaries, cell, message", [
    ({"khurep_cell": [], "column": [(3.9, 36.0)]}, "khurep_cell", "0 boundary shapes"),
    ({"khurep_cell": [(3.9, 1.8), (1.0, 1.0)], "column": [(3.9, 36.0)]}, "khurep_cell", "2 boundary shapes"),
    ({"column": [(3.9, 36.0)]}, "khurep_cell", "no cell khurep_cell"),
])
def test_pitch_bad_fails(tmp_path, boundaries, cell, message):
    path = write_column_gds(tmp_path / "column.gds", boundaries)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_pitch(path, cell)


def test_pitch_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        datasheet.read_pitch(tmp_path / "none.gds", "column")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(DatasheetError, match="not a readable layout"):
        datasheet.read_pitch(garbled, "column")


# WHOLE DOCUMENT
def signoff_tree(tmp_path):
    for config, report, table, values in (
            ("khurep", "datasheet_report.json", "datasheet_table.md", "datasheet_values.csv"),
            ("core", "datasheet_core_report.json", "datasheet_core_table.md", "datasheet_core_values.csv")):
        (tmp_path / "signoff" / config / "spec").mkdir(parents=True)
        shutil.copy(CASES / report, tmp_path / "signoff" / config / "report.json")
        shutil.copy(CASES / table, tmp_path / "signoff" / config / "spec" / "table.md")
        shutil.copy(CASES / values, tmp_path / "signoff" / config / "spec" / "values.csv")
    for corner in ("slow", "fast"):
        folder = tmp_path / "input_stage" / "spec" / "input_stage" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"datasheet_input_stage_{corner}.txt", folder / "run.log")
    (tmp_path / "signoff" / "core" / "netlists").mkdir()
    shutil.copy(CASES / "column_caps_known.spice", tmp_path / "signoff" / "core" / "netlists" / "column.spice")
    (tmp_path / "layout").mkdir()
    write_column_gds(tmp_path / "layout" / "column.gds", {"khurep_cell": [(2.0, 1.5)], "column": [(2.0, 24.0)]})
    return ["--signoff", str(tmp_path / "signoff"), "--input-stage", str(tmp_path / "input_stage"),
            "--layout", str(tmp_path / "layout"),
            "--layout-rules", str(CASES / "datasheet_layout_rules.txt"),
            "--core-config", str(CASES / "datasheet_core.toml"), "--root", str(ROOT),
            "--out", str(tmp_path / "datasheet.md")]


def test_document_known(tmp_path):
    assert datasheet.main(signoff_tree(tmp_path)) == 0
    text = (tmp_path / "datasheet.md").read_text()
    assert "| Setup, D to CLK rise | -0.005 | -0.004 | ns | schematic |" in text
    assert "| Hold, D after CLK rise | 0.053 | 0.023 | ns | schematic |" in text
    assert "| Clock to Q, read access | 3.5 | 1.4 | ns | extracted |" in text
    assert "| Clock to Q, extracted (ns) | 2.1 | 3.5 | 1.4 | 2.3 | 2.9 |" in text
    assert "| Clock to Q, model (ns) |  |  |  |  |  |" in text
    assert "| Largest step (ps) | 119 | 221 | 72 | 113 | 170 |" in text
    assert "| Model access time against the transistors | at most 10 |  | % |  |  | not measured |" in text
    assert "on a working tree that equals no commit" in text
    assert "| Cell | 2.00 x 1.50 | 3.00 |" in text
    assert "| Bit, with its share of the tie row, precharge and pass pairs |  | 3.00 |" in text
    assert "| Bitline bl, one column | 3.5 | 8 |" in text
    assert "| Wordline, a row of sixteen columns | 25.6 | 13 |" in text


def test_document_without_column_netlist_fails(tmp_path, capsys):
    args = signoff_tree(tmp_path)
    (tmp_path / "signoff" / "core" / "netlists" / "column.spice").unlink()
    assert datasheet.main(args) == 1
    assert "column.spice" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_document_without_input_stage_fails(tmp_path):
    args = signoff_tree(tmp_path)
    (tmp_path / "input_stage" / "spec" / "input_stage" / "fast" / "run.log").unlink()
    assert datasheet.main(args) == 1
    assert not (tmp_path / "datasheet.md").exists()


# RUN NAME
def _git(root, *args):
    import subprocess
    subprocess.run(["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@example.invalid",
                    *args], check=True, capture_output=True)


def _commit(root, text, message):
    (root / "bench.sp").write_text(text)
    (root / "other.txt").write_text(message)
    _git(root, "add", "-A")
    _git(root, "commit", "-q", "-m", message)


def _report(tmp_path, text):
    import hashlib
    report_path = tmp_path / "report.json"
    report_path.write_text("{}")
    digest = hashlib.sha256(text.encode()).hexdigest()
    return report_path, {"inputs": {"bench.sp": digest, "build/x.gds": "0"}}


def _short(root, rev):
    import subprocess
    return subprocess.run(["git", "-C", str(root), "rev-parse", "--short=7", rev],
                          capture_output=True, text=True, check=True).stdout.strip()


def test_run_name_newest_commit_and_since(tmp_path):
    root = tmp_path / "repo"
    root.mkdir()
    _git(root, "init", "-q")
    _commit(root, "old deck\n", "first")
    _commit(root, "new deck\n", "second")
    _commit(root, "new deck\n", "third")
    report_path, report = _report(tmp_path, "new deck\n")
    name = datasheet.run_name(report_path, report, root)
    assert f"on commit {_short(root, 'HEAD')}, whose decks, circuits and planted faults are unchanged since commit {_short(root, 'HEAD~1')}" in name
    report_path, report = _report(tmp_path, "old deck\n")
    name = datasheet.run_name(report_path, report, root)
    assert name.endswith(f"on commit {_short(root, 'HEAD~2')}")
    report_path, report = _report(tmp_path, "edited deck\n")
    assert datasheet.run_name(report_path, report, root).endswith("on a working tree that equals no commit")


def test_run_name_without_inputs_fails(tmp_path):
    report_path = tmp_path / "report.json"
    report_path.write_text("{}")
    with pytest.raises(DatasheetError, match="no source inputs"):
        datasheet.run_name(report_path, {"inputs": {"build/x.gds": "0"}}, tmp_path)
