import pathlib

import numpy as np
import pytest

from khurep import macro_check, pattern
from khurep.pattern import Cycle

CASES = pathlib.Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 10e-9
STEP = 10e-12


def waveforms(cycles, q_edges, glitch=None):
    """CLK rising at 5 ns + k*10 ns; q_edges maps (bit) to a list of (time, level)."""
    time = np.arange(0, (len(cycles) + 0.5) * PERIOD, STEP)
    phase = (time - 5e-9) % PERIOD
    clock = np.where((time >= 4.95e-9) & (phase < PERIOD / 2), VDD, 0.0)
    outputs = np.zeros((4, len(time)))
    for bit, changes in q_edges.items():
        for at, level in changes:
            outputs[bit, time >= at] = level * VDD
    if glitch is not None:
        bit, start, stop = glitch
        outputs[bit, (time >= start) & (time < stop)] = VDD - outputs[bit, (time >= start) & (time < stop)]
    return time, clock, outputs


def edge(k):
    return 5e-9 + k * PERIOD


CYCLES = [Cycle("write", 3, 0b0001), Cycle("read", 3, 0b0001),
          Cycle("write", 5, 0b0000), Cycle("read", 5, 0b0000)]


def test_known_access_time():
    time, clock, outputs = waveforms(CYCLES, {0: [(edge(1) + 2.5e-9, 1), (edge(3) + 1.5e-9, 0)]})
    errors, worst = macro_check.check(time, clock, outputs, VDD, CYCLES)
    assert errors == 0
    assert worst == pytest.approx(2.5e-9, abs=0.03e-9)


def test_worst_in_both_orders():
    for first, second in ((2.0e-9, 3.0e-9), (3.0e-9, 2.0e-9)):
        time, clock, outputs = waveforms(CYCLES, {0: [(edge(1) + first, 1), (edge(3) + second, 0)]})
        assert macro_check.check(time, clock, outputs, VDD, CYCLES)[1] == pytest.approx(3.0e-9, abs=0.03e-9)


def test_access_counts_from_the_rising_edge():
    # Q follows the falling edge by 1 ns, which is 6 ns after the rising one.
    time, clock, outputs = waveforms(CYCLES, {0: [(edge(1) + 6e-9, 1), (edge(3) + 6e-9, 0)]})
    assert macro_check.check(time, clock, outputs, VDD, CYCLES)[1] == pytest.approx(6e-9, abs=0.03e-9)


def test_wrong_data_is_an_error():
    time, clock, outputs = waveforms(CYCLES, {0: [(edge(1) + 2e-9, 1)], 2: [(edge(3) + 2e-9, 1)]})
    errors, _ = macro_check.check(time, clock, outputs, VDD, CYCLES)
    assert errors == 2          # bit 0 stays high and bit 2 rises in the second read


def test_change_during_write_is_an_error():
    glitch = (1, edge(2) + 3e-9, edge(2) + 3.5e-9)
    time, clock, outputs = waveforms(CYCLES, {0: [(edge(1) + 2e-9, 1), (edge(3) + 2e-9, 0)]}, glitch)
    assert macro_check.check(time, clock, outputs, VDD, CYCLES)[0] == 1


def test_too_few_clock_edges_fail():
    time, clock, outputs = waveforms(CYCLES[:2], {})
    with pytest.raises(macro_check.CheckError):
        macro_check.check(time, clock, outputs, VDD, CYCLES)


def test_garbled_file_fails():
    with pytest.raises(macro_check.CheckError):
        macro_check.read_waveforms(CASES / "macro_garbled.txt")


def test_short_file_fails():
    with pytest.raises(macro_check.CheckError):
        macro_check.read_waveforms(CASES / "macro_short.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(macro_check.CheckError):
        macro_check.read_waveforms(tmp_path / "macro.txt")


def test_file_round_trip(tmp_path):
    time, clock, outputs = waveforms(CYCLES, {0: [(edge(1) + 2.5e-9, 1)]})
    path = tmp_path / "macro.txt"
    np.savetxt(path, np.column_stack([time, clock, outputs.T]), header="time v(clk) v(q0) v(q1) v(q2) v(q3)")
    read_time, read_clock, read_outputs = macro_check.read_waveforms(path)
    assert read_outputs.shape == (4, len(time))
    assert read_clock[-1] == clock[-1]


def test_random_pattern_needs_its_seed():
    assert macro_check.cycles_of(["random", "15"]) == pattern.random_cycles(15)
    assert macro_check.cycles_of(["random", "16"]) != macro_check.cycles_of(["random", "15"])
    assert macro_check.cycles_of([]) == pattern.cycles()
    for argv in (["random"], ["random", "fifteen"], ["random", "15", "16"], ["macro", "15"], ["march"]):
        with pytest.raises(macro_check.CheckError):
            macro_check.cycles_of(argv)


def test_main_stops_on_a_bad_pattern_name(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert macro_check.main(["random"]) == 2
    assert macro_check.main(["random", "15"]) == 1        # no macro.txt in the folder


def random_reads(cycles, access, wrong=None):
    """Q edges that give every read of cycles its expected word access seconds after the edge."""
    edges, levels = {bit: [] for bit in range(4)}, [0, 0, 0, 0]
    for index, cycle in enumerate(cycles):
        if cycle.op != "read":
            continue
        data = cycle.data ^ (1 if index == wrong else 0)
        for bit in range(4):
            level = data >> bit & 1
            if level != levels[bit]:
                edges[bit].append((edge(index) + access, level))
                levels[bit] = level
    return edges


def test_random_pattern_known_answer_and_one_wrong_bit():
    cycles = pattern.random_cycles(15)
    time, clock, outputs = waveforms(cycles, random_reads(cycles, 1.7e-9))
    errors, worst = macro_check.check(time, clock, outputs, VDD, cycles)
    assert errors == 0
    assert worst == pytest.approx(1.7e-9, abs=0.03e-9)

    last_read = max(index for index, cycle in enumerate(cycles) if cycle.op == "read")
    time, clock, outputs = waveforms(cycles, random_reads(cycles, 1.7e-9, wrong=last_read))
    assert macro_check.check(time, clock, outputs, VDD, cycles)[0] == 1


def test_random_pattern_checked_against_the_other_seed_fails():
    cycles = pattern.random_cycles(15)
    time, clock, outputs = waveforms(cycles, random_reads(cycles, 1.7e-9))
    assert macro_check.check(time, clock, outputs, VDD, pattern.random_cycles(16))[0] > 10
