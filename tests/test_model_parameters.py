import itertools
import pathlib

import pytest

from khurep import model_parameters

CASES = pathlib.Path(__file__).parent / "cases"
TYPICAL = CASES / "model_typ.txt"

# Swaps that no relation can see. The two reads' sense delays are averaged, and the read deck's
# wordline-to-SAE delays only check the replica deck's, so those swaps move no model figure by 5%.
# The Q rise and fall swap is a listed miss: the two differ by 2 to 3% and either may be later.
UNSEEN = {("sae_tm0_ps", "enable_one_ps"), ("sae_tm0_ps", "enable_zero_ps"),
          ("enable_one_ps", "enable_zero_ps"), ("sense_one_ps", "sense_zero_ps"),
          ("sae_q_one_ps", "sae_q_zero_ps")}


def typical():
    return model_parameters.read_figures([TYPICAL.read_text()])


def test_known_figures(tmp_path):
    output = tmp_path / "figures.txt"
    result = model_parameters.convert([TYPICAL], output)
    expected = {"decode_ps": 820, "replica_tm0_ps": 770, "replica_tm1_ps": 650, "replica_tm2_ps": 537,
                "replica_tm3_ps": 425, "sae_driver_ps": 175, "sense_ps": 137.5, "output_rise_ps": 162.5,
                "output_fall_ps": 152.5, "bitline_slope_mv_per_ps": 0.23, "sense_offset_mv": -10.7}
    assert result == pytest.approx(expected, rel=1e-6)
    lines = output.read_text().splitlines()
    assert [line.split()[0] for line in lines] == model_parameters.MODEL_FIGURES
    assert lines[0] == "decode_ps 820"


def test_meas_lines_with_trailing_words_are_ignored():
    # "sense_one = 1.3e-10 targ= ..." is ngspice's own measure line, in seconds.
    assert typical()["sense_one_ps"] == 135


@pytest.mark.parametrize("first, second", [pair for pair in itertools.combinations(model_parameters.REQUIRED, 2)
                                           if pair not in UNSEEN])
def test_swapped_figures_fail(first, second):
    figures = typical()
    figures[first], figures[second] = figures[second], figures[first]
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.check(figures)


@pytest.mark.parametrize("first, second", sorted(UNSEEN - {("sae_q_one_ps", "sae_q_zero_ps")}))
def test_unseen_swaps_move_the_model_little(first, second):
    figures = typical()
    reference = model_parameters.model_figures(figures)
    figures[first], figures[second] = figures[second], figures[first]
    model_parameters.check(figures)
    swapped = model_parameters.model_figures(figures)
    assert swapped == pytest.approx(reference, rel=0.05)


# LISTED MISS
@pytest.mark.xfail(strict=True, reason="listed miss: the reader cannot tell the Q rise from the Q fall")
def test_q_rise_and_fall_swapped_fail():
    figures = typical()
    figures["sae_q_one_ps"], figures["sae_q_zero_ps"] = figures["sae_q_zero_ps"], figures["sae_q_one_ps"]
    with pytest.raises(model_parameters.ParameterError):
        model_parameters.check(figures)


def test_decode_and_replica_in_the_wrong_slots():
    figures = typical()
    figures["decode_ns"], figures["rbl_tm0_ps"] = figures["rbl_tm0_ps"], figures["decode_ns"]
    with pytest.raises(model_parameters.ParameterError, match="decode_ns"):
        model_parameters.check(figures)


def test_slope_with_the_wrong_sign():
    figures = typical()
    figures["slope_one_mv_per_ps"] = -figures["slope_one_mv_per_ps"]
    with pytest.raises(model_parameters.ParameterError, match="towards rd"):
        model_parameters.check(figures)


def test_slope_off_by_a_factor_of_two():
    figures = typical()
    figures["slope_zero_mv_per_ps"] *= 2
    with pytest.raises(model_parameters.ParameterError, match="slopes"):
        model_parameters.check(figures)


def test_decode_in_picoseconds_fails():
    figures = typical()
    figures["decode_ns"] *= 1000
    with pytest.raises(model_parameters.ParameterError, match="decode_ns"):
        model_parameters.check(figures)


def test_disagreeing_repeat_fails():
    with pytest.raises(model_parameters.ParameterError, match="printed twice"):
        model_parameters.read_figures([TYPICAL.read_text(), "decode_ns = 0.9\n"])


def test_missing_figures_fail(tmp_path):
    with pytest.raises(model_parameters.ParameterError, match="offset_mv"):
        model_parameters.convert([CASES / "model_missing.txt"], tmp_path / "figures.txt")


def test_garbled_value_fails(tmp_path):
    with pytest.raises(model_parameters.ParameterError, match="decode_ns"):
        model_parameters.convert([CASES / "model_garbled.txt"], tmp_path / "figures.txt")


def test_missing_file_fails(tmp_path):
    assert model_parameters.main([str(tmp_path / "none.log"), "-o", str(tmp_path / "figures.txt")]) == 1


def test_command_line_writes_the_file(tmp_path, capsys):
    output = tmp_path / "figures.txt"
    assert model_parameters.main([str(TYPICAL), "-o", str(output)]) == 0
    assert "sae_driver_ps = 175" in capsys.readouterr().out
    assert output.read_text().count("\n") == 11
