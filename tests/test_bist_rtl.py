import pathlib
import shutil
import subprocess

import pytest

from khurep import bist_rtl
from khurep.bist_rtl import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path(__file__).parent / "cases"
CLEAN = (CASES / "bist_march_clean.txt").read_text()
RESET = (CASES / "bist_reset_clean.txt").read_text()


def replace_case(text, name, fail_count, verdict, done=1):
    lines = []
    for line in text.splitlines():
        if line.startswith(f"case {name} "):
            expected = "none" if name == "clean" else "report"
            line = f"case {name} fail_count={fail_count} done={done} expected={expected} verdict={verdict}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_total(text, total):
    return text.replace("failures = 0", f"failures = {total}")


# MARCH OUTPUT
def test_clean_output():
    failures, cases = bist_rtl.parse_march(CLEAN)
    assert failures == 0
    assert [name for name, _, _ in cases] == list(bist_rtl.CASES)
    assert dict((name, count) for name, count, _ in cases)["stuck_at_1"] == 3


def test_missed_fault_counts():
    text = with_total(replace_case(CLEAN, "coupling_up_sets_1_aggressor_above", 0, "missed"), 1)
    failures, cases = bist_rtl.parse_march(text)
    assert failures == 1
    assert ("coupling_up_sets_1_aggressor_above", 0, "missed") in cases


def test_false_report_on_the_clean_array_counts():
    text = with_total(replace_case(CLEAN, "clean", 2, "false_report"), 1)
    assert bist_rtl.parse_march(text)[0] == 1


def test_unfinished_march_counts_even_with_a_report():
    text = with_total(replace_case(CLEAN, "stuck_at_0", 4, "unfinished", done=0), 1)
    assert bist_rtl.parse_march(text)[0] == 1


def test_verdict_that_disagrees_with_its_count_fails():
    with pytest.raises(BenchError, match="says reported"):
        bist_rtl.parse_march(replace_case(CLEAN, "stuck_at_0", 0, "reported"))


def test_total_that_disagrees_with_the_cases_fails():
    with pytest.raises(BenchError, match="counts 0 failures"):
        bist_rtl.parse_march(replace_case(CLEAN, "stuck_at_0", 0, "missed"))


def test_missing_case_fails():
    text = "".join(line + "\n" for line in CLEAN.splitlines() if "transition_down_fails" not in line)
    with pytest.raises(BenchError, match="transition_down_fails"):
        bist_rtl.parse_march(text)


def test_repeated_case_fails():
    first = CLEAN.splitlines()[1]
    with pytest.raises(BenchError, match="twice"):
        bist_rtl.parse_march(first + "\n" + CLEAN)


def test_garbled_line_fails():
    with pytest.raises(BenchError, match="unreadable"):
        bist_rtl.parse_march(CLEAN.replace("fail_count=2 done=1", "fail_count=2 done=", 1))


def test_missing_total_and_empty_output_fail():
    with pytest.raises(BenchError, match="no failure total"):
        bist_rtl.parse_march(CLEAN.replace("failures = 0\n", ""))
    with pytest.raises(BenchError):
        bist_rtl.parse_march("")


# RESET OUTPUT
def test_reset_counts_add_up():
    assert bist_rtl.parse_reset(RESET) == 0
    text = (RESET.replace("while reset = 0", "while reset = 4")
            .replace("after release = 0", "after release = 3").replace("outputs = 0", "outputs = 7"))
    assert bist_rtl.parse_reset(text) == 7


def test_reset_garbled_or_short_fails():
    with pytest.raises(BenchError, match="add up"):
        bist_rtl.parse_reset(RESET.replace("after release = 0", "after release = 2"))
    with pytest.raises(BenchError, match="no complete count"):
        bist_rtl.parse_reset(RESET.replace("unknown_outputs = 0\n", ""))
    with pytest.raises(BenchError, match="unreadable"):
        bist_rtl.parse_reset(RESET.replace("unknown_outputs = 0", "unknown_outputs = x"))


# SIMULATIONS ON COPIES
def test_unreset_output_is_counted(tmp_path):
    source = bist_rtl.CONTROLLER.read_text()
    copy = tmp_path / "march_cminus.sv"
    copy.write_text(source.replace("            bist_d  <= '0;\n", "", 1))
    assert copy.read_text() != source
    assert bist_rtl.run_reset(tmp_path, copy) == 8          # bist_d, during reset and after it


def test_planted_down_count_fault_is_caught(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    with open(ROOT / "tests" / "faults" / "down_counts_up.patch") as patch:
        subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=tmp_path, check=True)
    failures, cases = bist_rtl.run_march(tmp_path, tmp_path / "rtl" / "march_cminus.sv")
    missed = {name for name, _, verdict in cases if verdict == "missed"}
    assert missed == {
        "address_reaches_word_below",
        "coupling_up_sets_0_aggressor_below", "coupling_up_sets_1_aggressor_above",
        "coupling_down_sets_0_aggressor_above", "coupling_down_sets_1_aggressor_below",
    }
    assert failures == 5


def test_broken_controller_fails_to_run(tmp_path):
    copy = tmp_path / "march_cminus.sv"
    copy.write_text(bist_rtl.CONTROLLER.read_text().replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog failed"):
        bist_rtl.run_reset(tmp_path, copy)
    assert bist_rtl.main(["--controller", str(copy), "--only", "reset"]) == 1
