"""Run the March C- controller's self-checking bench on the model and its reset test in Icarus."""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONTROLLER = ROOT / "rtl" / "march_cminus.sv"
MODEL = ROOT / "rtl" / "khurep_model.sv"
MARCH_BENCH = ROOT / "tb" / "march_tb.sv"
RESET_BENCH = ROOT / "tb" / "march_reset_tb.sv"
MINUTES = 5

CASES = (
    "clean",
    "stuck_at_0", "stuck_at_1",
    "transition_up_fails", "transition_down_fails",
    "address_reaches_word_above", "address_reaches_word_below",
    "coupling_up_sets_0_aggressor_above", "coupling_up_sets_0_aggressor_below",
    "coupling_up_sets_1_aggressor_above", "coupling_up_sets_1_aggressor_below",
    "coupling_down_sets_0_aggressor_above", "coupling_down_sets_0_aggressor_below",
    "coupling_down_sets_1_aggressor_above", "coupling_down_sets_1_aggressor_below",
)

CASE = re.compile(r"case (\w+) fail_count=(\d+) done=([01]) expected=(report|none) verdict=(\w+)")
FAILURES = re.compile(r"failures = (\d+)")
DURING = re.compile(r"unknown while reset = (\d+)")
AFTER = re.compile(r"unknown after release = (\d+)")
UNKNOWN = re.compile(r"unknown_outputs = (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


class BenchError(Exception):
    pass


def lines_of(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the simulation printed nothing")
    return lines


def judge(fail_count, done, expected):
    """Verdict of one March: a fault must be reported and the clean array must not be."""
    if not done:
        return "unfinished"
    if expected == "report":
        return "reported" if fail_count > 0 else "missed"
    return "clean" if fail_count == 0 else "false_report"


def parse_march(text):
    """(failures, [(case, fail_count, verdict)]) from the March bench's output."""
    cases = {}
    total = None
    for line in lines_of(text):
        if match := CASE.fullmatch(line):
            name, fail_count, done, expected, printed = match.groups()
            if name not in CASES:
                raise BenchError(f"unknown case {name}")
            if name in cases:
                raise BenchError(f"case {name} printed twice")
            if expected != ("none" if name == "clean" else "report"):
                raise BenchError(f"case {name} expects '{expected}'")
            verdict = judge(int(fail_count), done == "1", expected)
            if verdict != printed:
                raise BenchError(f"case {name}: the bench says {printed}, its count says {verdict}")
            cases[name] = (int(fail_count), verdict)
        elif match := FAILURES.fullmatch(line):
            if total is not None:
                raise BenchError("two failure totals")
            total = int(match[1])
        elif not FINISH.fullmatch(line):
            raise BenchError(f"unreadable line: {line[:120]}")
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError(f"cases not run: {', '.join(missing)}")
    if total is None:
        raise BenchError("no failure total")
    failures = sum(verdict not in ("reported", "clean") for _, verdict in cases.values())
    if failures != total:
        raise BenchError(f"the bench counts {total} failures, its cases {failures}")
    return failures, [(name, *cases[name]) for name in CASES]


def parse_reset(text):
    """Unknown controller output bits during reset and after its release."""
    found = {}
    for line in lines_of(text):
        for key, pattern in (("during", DURING), ("after", AFTER), ("total", UNKNOWN)):
            if match := pattern.fullmatch(line):
                if key in found:
                    raise BenchError(f"two lines for {key}")
                found[key] = int(match[1])
                break
        else:
            if not FINISH.fullmatch(line):
                raise BenchError(f"unreadable line: {line[:120]}")
    if set(found) != {"during", "after", "total"}:
        raise BenchError("the reset test printed no complete count")
    if found["during"] + found["after"] != found["total"]:
        raise BenchError("the reset counts do not add up")
    return found["total"]


def simulate(sources, folder, name):
    """Compile with Icarus and run; the simulator's output, or BenchError."""
    binary = pathlib.Path(folder) / f"{name}.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                                 capture_output=True, text=True, timeout=MINUTES * 60)
    if compile_run.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed on {name}: {compile_run.stderr.strip()[:400]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True,
                         cwd=folder, timeout=MINUTES * 60)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {name} (exit {run.returncode}): {run.stderr.strip()[:400]}")
    return run.stdout


def run_march(folder, controller=CONTROLLER):
    return parse_march(simulate([MODEL, controller, MARCH_BENCH], folder, "march"))


def run_reset(folder, controller=CONTROLLER):
    return parse_reset(simulate([controller, RESET_BENCH], folder, "reset"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--controller", type=pathlib.Path, default=CONTROLLER)
    parser.add_argument("--only", choices=("march", "reset"))
    arguments = parser.parse_args(argv)

    work = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="bist_rtl_") as scratch:
        folder = pathlib.Path(work or scratch)
        try:
            if arguments.only != "reset":
                failures, cases = run_march(folder, arguments.controller)
                for name, fail_count, verdict in cases:
                    print(f"march {name}: fail_count {fail_count}, {verdict}")
                print(f"failures = {failures}")
            if arguments.only != "march":
                print(f"unknown_outputs = {run_reset(folder, arguments.controller)}")
        except (BenchError, OSError, subprocess.TimeoutExpired) as error:
            print(f"bist_rtl: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
