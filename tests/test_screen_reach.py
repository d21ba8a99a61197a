import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_screen_reach  # noqa: E402

BITLINE = (ROOT / "benches" / "bitline.sp").read_text()


def test_committed_deck_is_the_generated_one():
    assert (ROOT / "benches" / "screen_reach.sp").read_text() == gen_screen_reach.generate(BITLINE)


def test_circuit_is_the_bitline_deck_at_tm_11_with_the_probe():
    deck = gen_screen_reach.generate(BITLINE)
    circuit = deck[:deck.index(".control")]
    original = BITLINE[:BITLINE.index(".control")]
    assert ".param tm=3\n" in circuit and ".param tm=0\n" not in circuit
    added = circuit.replace(gen_screen_reach.PROBE, "")
    assert added.splitlines()[2:] == original.replace(".param tm=0", ".param tm=3").splitlines()[1:]


def test_both_pass_gates_take_the_same_shift():
    deck = gen_screen_reach.generate(BITLINE)
    alters = [line.strip() for line in deck.splitlines() if line.strip().startswith("alter ")]
    assert alters == ["alter @n.xcolumn0.xcell0.xpg_qb.nsg13_lv_nmos[delvto] = $&shift",
                      "alter @n.xprobe.xpg_qb.nsg13_lv_nmos[delvto] = $&shift"]


def test_fail_limit_and_signed_differential():
    deck = gen_screen_reach.generate(BITLINE)
    assert "let limit = 0.072" in deck
    assert "let diff = rd_sae - rdb_sae" in deck
    assert "abs(" not in deck[deck.index(".control"):]


@pytest.mark.parametrize("line", [gen_screen_reach.TM, gen_screen_reach.STATE, gen_screen_reach.CONTROL,
                                  gen_screen_reach.END])
def test_deck_without_its_lines_fails(line):
    with pytest.raises(ValueError, match="exactly one line"):
        gen_screen_reach.generate(BITLINE.replace(line, ""))


def test_deck_with_a_second_control_block_fails():
    with pytest.raises(ValueError, match="exactly one line"):
        gen_screen_reach.generate(BITLINE + ".control\n.endc\n")


def test_deck_without_its_title_fails():
    with pytest.raises(ValueError, match="title"):
        gen_screen_reach.generate("* other deck\n" + BITLINE)


def test_deck_reading_another_cell_fails():
    with pytest.raises(ValueError, match="cell 0 of column 0"):
        gen_screen_reach.generate(BITLINE.replace("Xcolumn0 bl0 blb0 wl vss ", "Xcolumn0 bl0 blb0 vss wl "))
