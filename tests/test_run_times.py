import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import run_times  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ROOT = "/ci/khurep"


def test_stat_line_gives_user_plus_system_time():
    ticks = run_times.TICKS
    fields = ["S", "1"] + ["0"] * 9 + [str(30 * ticks), str(12 * ticks)] + ["0"] * 6 + ["4242"] + ["0"] * 20
    comm, start, cpu = run_times.parse_stat("77 (ngspice (x)) " + " ".join(fields))
    assert comm == "ngspice (x)"
    assert start == 4242
    assert cpu == pytest.approx(42.0)


def test_short_or_garbled_stat_line_fails():
    with pytest.raises(ValueError):
        run_times.parse_stat("77 ngspice S 1 2 3")
    with pytest.raises(ValueError):
        run_times.parse_stat("77 (ngspice) S 1 2 3")


def test_run_folders_are_named_by_configuration_bench_and_point():
    assert run_times.classify(f"{ROOT}/build/signoff/khurep/spec/snm/fs_vdd_1.08_sample_3", ROOT) == \
        ("khurep", "snm", "fs_vdd_1.08_sample_3", False)
    assert run_times.classify("/var/tmp/signoff-x1/khurep/build/signoff/khurep/spec/decode/typ", ROOT) == \
        ("khurep", "decode", "typ", True)
    assert run_times.classify(f"{ROOT}/build/signoff/core/cells/sae_driver", ROOT) == ("core", "cells", "sae_driver", False)
    assert run_times.classify(f"{ROOT}", ROOT) == ("", "other", "", False)
    assert run_times.classify("/work/elsewhere/build/signoff/khurep/spec/macro/typ", ROOT) is None


def test_samples_of_one_corner_add_up_and_the_longest_comes_first():
    totals = run_times.by_run(run_times.read_samples(CASES / "run_times_samples.tsv"), ROOT)
    assert totals[("khurep", "macro", "typ", False)] == (1, 1500.0)
    assert totals[("khurep", "macro", "slow", False)] == (1, 900.0)
    assert totals[("khurep", "bitline", "sf", False)] == (2, pytest.approx(24.5))
    assert totals[("khurep", "decode", "typ", True)] == (1, 80.0)
    lines = run_times.table(totals).splitlines()
    assert lines[2] == "| khurep | macro | typ | 1 | 25.00 | no |"
    assert lines[3] == "| khurep | macro | slow | 1 | 15.00 | no |"
    swapped = {key: value for key, value in reversed(list(totals.items()))}
    assert run_times.table(swapped) == run_times.table(totals)


def test_missing_or_garbled_sample_file_fails(tmp_path):
    with pytest.raises(ValueError):
        run_times.read_samples(CASES / "run_times_garbled.tsv")
    with pytest.raises(OSError):
        run_times.read_samples(tmp_path / "none.tsv")
    headless = tmp_path / "headless.tsv"
    headless.write_text("101\t5000\tngspice\t1.0\t/ci/khurep\n")
    with pytest.raises(ValueError):
        run_times.read_samples(headless)


def test_sampling_a_short_command_reports_its_exit_and_cpu(tmp_path):
    out = tmp_path / "samples.tsv"
    code, wall, cpu = run_times.run([sys.executable, "-c", "sum(range(3000000))"], tmp_path, out, 0.05)
    assert code == 0
    assert wall > 0 and cpu > 0
    assert run_times.read_samples(out) is not None
