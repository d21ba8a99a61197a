import numpy as np
import pytest

from khurep import write_level
from khurep.write_level import COLUMNS, WriteLevelError

VDD = 1.08
STEP_NS = 0.05
END_NS = 300.0

# Two wordline pulses, 10 to 20 ns and 30 to 40 ns. Column 0 flips to 0 at 12 ns and back to 1
# at 32 ns, its low line falling linearly from vdd to 0 over 3 ns from the wordline rise, so it
# stands at vdd/3 = 360 mV at the first flip. The slow wordline ramps from 0 at 100 ns to vdd
# at 300 ns, so it passes 0.8 vdd at 260 ns, where the slow cell flips; its low line rises
# linearly to 15 mV at the flip and the high line sits at 500 mV.
WRITE_WINDOWS_NS = ((10.0, 20.0), (30.0, 40.0))
FLIPS_NS = (12.0, 32.0)
LOW_FALL_NS = 3.0
RAMP_NS = (100.0, 300.0)
SLOW_FLIP_NS = 260.0
SLOW_PEAK = 0.015
SLOW_HIGH = 0.5
PATH_MARGIN_MV = 0.2 * VDD * 1e3
FIRST_FLIP_LEVEL_MV = VDD / 3 * 1e3


def pulse(time, start, stop, edge=0.1):
    return VDD * np.clip(np.minimum((time - start) / edge, (stop - time) / edge), 0, 1)


def flip(time, at, rising, edge=0.2):
    share = np.clip((time - (at - edge / 2)) / edge, 0, 1)
    return VDD * (share if rising else 1 - share)


def waveforms(flip_levels=(1 / 3, 1 / 3), dips=(0.3, 0.5), written_flips=(True, True),
              slow_flips=True, half_flip=None, slow_peak=SLOW_PEAK):
    time = np.arange(0, END_NS + STEP_NS / 2, STEP_NS)
    table = {name: np.zeros_like(time) for name in COLUMNS}
    table["time"] = time * 1e-9
    table["v(vdd)"][:] = VDD
    table["v(wl)"] = sum(pulse(time, start, stop) for start, stop in WRITE_WINDOWS_NS)

    # WRITTEN CELL
    q = np.full_like(time, VDD)
    if written_flips[0]:
        q = np.where(time < FLIPS_NS[0] + 1, flip(time, FLIPS_NS[0], False), 0.0)
    if written_flips[0] and written_flips[1]:
        q = np.where(time < FLIPS_NS[1] - 1, q, flip(time, FLIPS_NS[1], True))
    table["v(xcolumn0.xcell0.q)"] = q
    table["v(xcolumn0.xcell0.qb)"] = VDD - q
    for (start, stop), level, line, flip_ns in zip(WRITE_WINDOWS_NS, flip_levels, ("v(bl0)", "v(blb0)"), FLIPS_NS):
        # The line falls so that it stands at level * vdd at the flip.
        slope = (1 - level) / (flip_ns - start)
        falling = VDD * np.clip(1 - slope * (time - start), 0, 1)
        table[line] = np.where((time >= start) & (time <= stop + 1), falling, VDD)
        table[line] = np.where(time < start, VDD, table[line])

    # HALF-SELECTED COLUMNS
    for column, held in write_level.HELD.items():
        cell_q = np.full_like(time, VDD if held else 0.0)
        if half_flip == column:
            cell_q = np.where(time < 15, cell_q, VDD - cell_q)
        table[f"v(xcolumn{column}.xcell0.q)"] = cell_q
        table[f"v(xcolumn{column}.xcell0.qb)"] = VDD - cell_q
        table[f"v(bl{column})"][:] = VDD
        table[f"v(blb{column})"][:] = VDD
    for (start, stop), dip, column in zip(WRITE_WINDOWS_NS, dips, (1, 3)):
        table[f"v(bl{column})"] = VDD - dip * pulse(time, start + 1, stop - 1, edge=2) / VDD

    # SLOW WRITE
    table["v(wl_slow)"] = VDD * np.clip((time - RAMP_NS[0]) / (RAMP_NS[1] - RAMP_NS[0]), 0, 1)
    slow_q = flip(time, SLOW_FLIP_NS, False) if slow_flips else np.full_like(time, VDD)
    table["v(xcolumn_slow.xcell0.q)"] = slow_q
    table["v(xcolumn_slow.xcell0.qb)"] = VDD - slow_q
    rising = slow_peak * np.clip((time - RAMP_NS[0]) / (SLOW_FLIP_NS - RAMP_NS[0]), 0, None)
    after = SLOW_FLIP_NS + 0.1 if slow_flips else END_NS + 1
    table["v(bl_slow)"] = np.where(time <= after, rising, 0.0)
    # Bumps before the ramp and after the flip lie outside the window.
    table["v(bl_slow)"] += 0.05 * pulse(time, 50, 55) / VDD + 0.04 * pulse(time, 280, 285) / VDD
    table["v(blb_slow)"][:] = SLOW_HIGH
    return table


def write(path, table, columns=COLUMNS):
    rows = np.column_stack([table[name] for name in columns])
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# KNOWN ANSWERS
def test_known_answer():
    figures = write_level.judge(waveforms())
    assert figures["errors"] == 0
    assert figures["unflipped"] == 0
    assert figures["half_flips"] == 0
    assert figures["low_bl_mv"] == pytest.approx(SLOW_PEAK * 1e3, abs=0.05)
    assert figures["high_bl_mv"] == pytest.approx(SLOW_HIGH * 1e3, abs=0.01)
    assert figures["path_margin_mv"] == pytest.approx(PATH_MARGIN_MV, abs=0.5)
    assert figures["flip_level_mv"] == pytest.approx(FIRST_FLIP_LEVEL_MV, abs=2)
    assert figures["half_dip_mv"] == pytest.approx(500, abs=0.01)


def test_twice_the_level():
    figures = write_level.judge(waveforms(slow_peak=2 * SLOW_PEAK))
    assert figures["low_bl_mv"] == pytest.approx(2 * SLOW_PEAK * 1e3, abs=0.05)


def test_read_back_from_file(tmp_path):
    table = write_level.read_waveforms(write(tmp_path / "write_level.txt", waveforms()))
    assert write_level.judge(table)["low_bl_mv"] == pytest.approx(SLOW_PEAK * 1e3, abs=0.05)


def test_extracted_names_read_back(tmp_path):
    table = waveforms()
    extracted = {name.replace(".xcell0.", ".xcell0_"): wave for name, wave in table.items()}
    path = write(tmp_path / "write_level.txt", extracted, columns=tuple(extracted))
    assert write_level.judge(write_level.read_waveforms(path))["low_bl_mv"] == pytest.approx(SLOW_PEAK * 1e3, abs=0.05)


def test_extracted_names_mixed_with_schematic_fail(tmp_path):
    table = waveforms()
    columns = tuple(name.replace("xcolumn0.xcell0.", "xcolumn0.xcell0_") for name in COLUMNS)
    mixed = {new: table[old] for new, old in zip(columns, COLUMNS)}
    with pytest.raises(WriteLevelError, match="columns"):
        write_level.read_waveforms(write(tmp_path / "write_level.txt", mixed, columns=columns))


# WORST OF SEVERAL
@pytest.mark.parametrize("levels", [(0.2, 0.1), (0.1, 0.2)])
def test_flip_level_worst_in_both_orders(levels):
    assert write_level.judge(waveforms(flip_levels=levels))["flip_level_mv"] == pytest.approx(0.2 * VDD * 1e3, abs=2)


@pytest.mark.parametrize("dips", [(0.3, 0.5), (0.5, 0.3)])
def test_half_dip_worst_in_both_orders(dips):
    assert write_level.judge(waveforms(dips=dips))["half_dip_mv"] == pytest.approx(500, abs=0.01)


# FAILED WRITES AND DISTURBS
def test_second_write_missed():
    figures = write_level.judge(waveforms(written_flips=(True, False)))
    assert figures["unflipped"] == 1
    assert figures["errors"] == 1


def test_slow_cell_holds():
    figures = write_level.judge(waveforms(slow_flips=False))
    assert figures["unflipped"] == 1
    assert "path_margin_mv" not in figures
    # With no flip the window runs to the end, over the bump after 260 ns as well.
    assert figures["low_bl_mv"] > SLOW_PEAK * 1e3


def test_half_selected_flip_counts_once():
    figures = write_level.judge(waveforms(half_flip=2))
    assert figures["half_flips"] == 1
    assert figures["errors"] == 1


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(WriteLevelError, match="not found"):
        write_level.read_waveforms(tmp_path / "write_level.txt")


def test_garbled_line(tmp_path):
    path = write(tmp_path / "write_level.txt", waveforms())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(WriteLevelError, match="non-numeric"):
        write_level.read_waveforms(path)


def test_wrong_columns(tmp_path):
    path = write(tmp_path / "write_level.txt", waveforms(), columns=COLUMNS[:-1])
    with pytest.raises(WriteLevelError, match="columns"):
        write_level.read_waveforms(path)


def test_one_wordline_pulse():
    table = waveforms()
    table["v(wl)"] = pulse(table["time"] * 1e9, *WRITE_WINDOWS_NS[0])
    with pytest.raises(WriteLevelError, match="1 wordline rises"):
        write_level.judge(table)


def test_main_fails_without_waveforms(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write_level.main() == 1
    assert "not found" in capsys.readouterr().err
