import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import readme_results  # noqa: E402

TABLE = "| Row | Limit |\n|---|---|\n| Access | at most 4 |\n"
README = f"# Top\n\n{readme_results.BEGIN}\nstale results\n{readme_results.END}\n\n## Use\n"


def test_table_replaces_the_block_and_keeps_the_rest():
    text = readme_results.splice(README, TABLE, "the CI run of a day")
    assert "stale results" not in text
    assert "| Access | at most 4 |" in text
    assert "From the CI run of a day." in text
    assert text.startswith("# Top\n") and text.endswith("## Use\n")


def test_missing_or_swapped_markers_fail():
    with pytest.raises(ValueError):
        readme_results.splice("# Top\n", TABLE, "run")
    swapped = f"{readme_results.END}\n{readme_results.BEGIN}\n"
    with pytest.raises(ValueError):
        readme_results.splice(swapped, TABLE, "run")


def test_garbled_table_fails():
    with pytest.raises(ValueError):
        readme_results.splice(README, "no table here\n", "run")


def test_sourced_table_names_the_source_of_each_row():
    root = pathlib.Path(__file__).resolve().parents[1]
    table = readme_results.sourced_table(root / "tests/cases/datasheet_table.md", root / "signoff/khurep.toml", root)
    lines = table.splitlines()
    assert lines[0] == "| Row | Limit | Worst | Unit | Where | Source | Status |"
    access = next(line for line in lines if line.startswith("| Read access time"))
    snm = next(line for line in lines if line.startswith("| Read SNM"))
    assert "| extracted |" in access and "| schematic |" in snm
