import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import gen_macro  # noqa: E402

from khurep import pattern  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def test_committed_random_deck_is_what_the_generator_writes():
    assert (BENCHES / "macro_random.sp").read_text() == gen_macro.random_deck(pattern.RANDOM_SEED)


def test_random_deck_keeps_the_macro_decks_options_and_cap():
    random_control = gen_macro.random_deck(15).split(".control")[1]
    macro_control = gen_macro.macro_deck().split(".control")[1]
    option = [line for line in macro_control.splitlines() if line.startswith("option")]
    assert len(option) == 1 and option[0] in random_control
    assert "tran 100p 1465n 0 200p" in random_control
    assert "seed 15" in gen_macro.random_deck(15).splitlines()[0]
