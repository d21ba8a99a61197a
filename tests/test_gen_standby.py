import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import gen_standby  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BLOCKS = {"precharge": "precharge", "sense_amp": "sense_amps"}


def test_each_instance_gets_its_block_rails():
    lines, used = gen_standby.budget_subckt(CASES / "budget_group.spice", "group", BLOCKS)
    assert used == ["precharge", "sense_amps"]
    assert lines[0] == (".subckt group_budget bl blb pch_n sae q vdd vss"
                        " vdd_precharge vss_precharge vdd_sense_amps vss_sense_amps")
    assert "Xpch bl blb pch_n vdd_precharge vss_precharge precharge" in lines
    assert "Xsense bl blb sae q qb vdd_sense_amps vss_sense_amps sense_amp" in lines
    assert "Cwire_q q vss 3f" in lines
    assert lines[-1] == ".ends"


def test_blocks_in_the_other_order_keep_their_own_rails():
    swapped = {"precharge": "sense_amps", "sense_amp": "precharge"}
    lines, used = gen_standby.budget_subckt(CASES / "budget_group.spice", "group", swapped)
    assert used == ["sense_amps", "precharge"]
    assert "Xpch bl blb pch_n vdd_sense_amps vss_sense_amps precharge" in lines
    assert "Xsense bl blb sae q qb vdd_precharge vss_precharge sense_amp" in lines


def test_cell_that_no_block_owns_fails():
    with pytest.raises(SystemExit, match="inverter"):
        gen_standby.budget_subckt(CASES / "budget_group.spice", "stray", BLOCKS)


def test_missing_subcircuit_fails():
    with pytest.raises(SystemExit, match="no subcircuit"):
        gen_standby.budget_subckt(CASES / "budget_group.spice", "absent", BLOCKS)


def test_macro_budget_leaves_no_instance_on_the_shared_rails():
    lines, blocks = gen_standby.budget_netlist()
    assert len(blocks) == 15
    for line in lines:
        words = line.lower().split()
        if words and words[0].startswith("x"):
            assert "vdd" not in words and "vss" not in words or words[-1].endswith("_budget"), line


def test_committed_budget_deck_follows_the_circuits():
    # The budget deck types out the parent netlists, so a circuit change needs make generate.
    committed = pathlib.Path(__file__).resolve().parents[1] / "benches" / "leakage_budget.sp"
    assert committed.read_text() == gen_standby.budget_deck()
