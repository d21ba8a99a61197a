"""Khurep datasheet, written from the reports of the last signoff run and the datasheet's own benches."""

import argparse
import csv
import datetime
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from khurep import column_caps

CORNERS = ("typ", "slow", "fast", "sf", "fs")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS_WORDS = ("met", "missed", "measured", "not measured")
HISTORY_DEPTH = 200

# SOURCE RULE
# A figure is "extracted" when its deck holds a drawn cell (one with a layout key in the
# configuration), directly or through any level it includes. Command benches that run the
# real-number model give "model" figures, the flow's figures come from its gate-level netlist,
# and every other deck is "schematic".
MODEL_BENCHES = ("model", "bist_rtl")
NETLIST_BENCHES = {"bist_flow": "gate-level netlist"}

PINS = [
    ("CLK", "in", "Clock. A rising edge with CE high starts an access."),
    ("CE", "in", "Access enable, sampled at the rising edge of CLK. "
                 "Low leaves the bitlines precharged and Q unchanged."),
    ("WE", "in", "High writes D, low reads."),
    ("A[5:0]", "in", "Word address. A[5:2] selects the row, A[1:0] the column of each group of four."),
    ("D[3:0]", "in", "Write data."),
    ("Q[3:0]", "out", "Read data. It changes only after a read and holds until the next one."),
    ("TM[1:0]", "in", "Replica load trim for the margin screen, 00 in normal use. "
                      "One cycle with CE low must follow a change."),
    ("BIST_EN", "in", "High takes CE, WE, A and D from the BIST pins. "
                      "It must not change in the cycle before or after an access."),
    ("BIST_CE, BIST_WE, BIST_A[5:0], BIST_D[3:0]", "in",
     "Access pins of the March C- controller, launched at the falling edge of CLK."),
    ("VDD, VSS", "supply", "One supply for the array and the periphery, 1.08 to 1.32 V."),
]

CURVES = [
    ("datasheet_butterflies_slow.png", "Read and hold butterflies and the wordline sweep at slow and 1.08 V"),
    ("datasheet_bitline_waves.png",
     "Wordline, replica bitline, SAE and the read pair in one read at slow, typical and fast"),
    ("datasheet_tm_steps.png", "Enable advance of the TM steps by corner"),
    ("datasheet_access_time.png", "Read access time by corner"),
]


class DatasheetError(Exception):
    pass


BOUNDARY = (189, 4)     # the kit's prBoundary.boundary, drawn at each cell's abutment pitch


# READERS
# TM SCREEN REACH
# Measured outside CI on the screen_reach bench (design notes, TM screen reach), per corner in
# CORNERS order. The long-channel cell no longer exists in this tree, so its run cannot be repeated
# here.
SCREEN_REACH = {
    "short": ["18.9", "19.5", "18.3", "19.4", "19.8"],
    "long": ["61.0", "66.0", "57.3", "62.7", "65.1"],
}


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no '{key}' in the report")
    return report


def read_values(path):
    """Rows of a spec/values.csv as (row, where, value, unit, netlist) tuples."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: header {header} is not row,where,value,unit,netlist")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{number}: {len(fields)} fields where 5 were expected")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            rows.append((fields[0], fields[1], value, fields[3], fields[4]))
    return rows


def read_table(path):
    """Rows of a spec/table.md as dictionaries keyed by its header."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_row(lines[0]) != TABLE_HEADER or not lines[1].startswith("|---"):
        raise DatasheetError(f"{path}: no table with the header {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = split_row(line)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} columns where {len(TABLE_HEADER)} were expected")
        row = dict(zip(TABLE_HEADER, fields))
        if not row["Status"].startswith(STATUS_WORDS):
            raise DatasheetError(f"{path}:{number}: unknown status {row['Status']!r}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: the table has no rows")
    return rows


def split_row(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [field.strip() for field in line[1:-1].split("|")]


def read_bench_log(path, names):
    """Figures printed as 'name = number' in one run.log, each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text):
            raise DatasheetError(f"{path}: {name} = {text!r} is not a number")
        if name in found:
            raise DatasheetError(f"{path}: {name} is printed twice")
        found[name] = float(text)
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path}: {', '.join(missing)} not printed")
    return found


def read_layout_rules(path, cells_expected):
    """Per cell, the LU.b distance and the smallest space beside a wide line, from layout_rules output."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    cells = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        tie = re.fullmatch(rf"(\w+) LU\.b: largest distance from N\+ to a substrate tie ({NUMBER}) um, "
                           rf"limit ({NUMBER}) um (ok|FAIL)", line)
        no_tie = re.fullmatch(rf"(\w+) LU\.b: N\+ outside NWell has no substrate tie within {NUMBER} um, "
                              rf"limit ({NUMBER}) um FAIL", line)
        no_nplus = re.fullmatch(r"(\w+) LU\.b: no N\+ outside NWell", line)
        wide = re.fullmatch(rf"(\w+) (\w+) wider than ({NUMBER}) um, run above ({NUMBER}) um: (.*)", line)
        if tie:
            cell = cells.setdefault(tie.group(1), {"spaces": []})
            cell["tie"] = (float(tie.group(2)), float(tie.group(3)), tie.group(4) == "ok")
        elif no_tie:
            cells.setdefault(no_tie.group(1), {"spaces": []})["tie"] = (None, float(no_tie.group(2)), False)
        elif no_nplus:
            cells.setdefault(no_nplus.group(1), {"spaces": []})["tie"] = (None, None, True)
        elif wide:
            cell = cells.setdefault(wide.group(1), {"spaces": []})
            rule = f"{wide.group(2)} wider than {wide.group(3)} um, run above {wide.group(4)} um"
            cell["spaces"].append((rule,) + parse_space(wide.group(5), path, number))
        else:
            raise DatasheetError(f"{path}:{number}: unknown line {line.strip()!r}")
    missing = [cell for cell in cells_expected if cell not in cells]
    if missing or not cells:
        raise DatasheetError(f"{path}: no measurement of {', '.join(missing) or 'any cell'}")
    for name, cell in cells.items():
        if "tie" not in cell or not cell["spaces"]:
            raise DatasheetError(f"{path}: {name} lacks its LU.b or wide-metal lines")
    return cells


def parse_space(text, path, number):
    """(space or None, limit or None, ok) of one wide-metal result."""
    if text == "no such line":
        return None, None, True
    alone = re.fullmatch(rf"\d+ lines, no neighbour within {NUMBER} um, limit ({NUMBER}) um ok", text)
    if alone:
        return None, float(alone.group(1)), True
    spaced = re.fullmatch(rf"\d+ lines, smallest space ({NUMBER}) um, limit ({NUMBER}) um (ok|FAIL)", text)
    if spaced:
        return float(spaced.group(1)), float(spaced.group(2)), spaced.group(3) == "ok"
    raise DatasheetError(f"{path}:{number}: unknown result {text!r}")


def read_pitch(path, cell_name):
    """Width and height in um of the boundary that a cell of a GDS file carries at its pitch."""
    import klayout.db as db

    if not Path(path).is_file():
        raise DatasheetError(f"{path} is missing; run make draw")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"{path} is not a readable layout ({str(error).splitlines()[0]})")
    cell = layout.cell(cell_name)
    if cell is None:
        raise DatasheetError(f"{path} has no cell {cell_name}")
    index = layout.find_layer(*BOUNDARY)
    boxes = [shape.dbbox() for shape in cell.shapes(index).each()] if index is not None else []
    if len(boxes) != 1:
        raise DatasheetError(f"{path}: cell {cell_name} has {len(boxes)} boundary shapes on "
                             f"{BOUNDARY[0]}/{BOUNDARY[1]}, not one")
    return boxes[0].width(), boxes[0].height()


def read_config(path, root):
    """Benches, drawn cells, rows and goals of a configuration with its included files."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    merged = {"bench": [], "spec": [], "goal": [], "cell": [], "library": config.get("library", {})}
    if "include" in config:
        included = read_config(Path(root) / config["include"], root)
        for key in ("bench", "spec", "goal", "cell"):
            merged[key] += included[key]
    for key in ("bench", "spec", "goal", "cell"):
        merged[key] += config.get(key, [])
    return merged


# SOURCE OF A FIGURE
def spice_lines(text):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_model(line):
    names = [token for token in line.split()[1:] if "=" not in token]
    if not names:
        raise DatasheetError(f"instance without a subcircuit: {line!r}")
    return names[-1].lower()


def read_spice(path, root, definitions, top, deck=False):
    """Subcircuit definitions and the top level's instances of one file and its includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: file not found")
    text = path.read_text()
    if deck:
        text = text.split("\n", 1)[1] if "\n" in text else ""
    current = None
    for line in spice_lines(text):
        word = line.split()[0].lower()
        if word == ".include":
            name = line.split(None, 1)[1].strip().strip("'\"")
            for base in (path.parent, root):
                if (base / name).is_file():
                    read_spice(base / name, root, definitions, top)
                    break
            else:
                raise DatasheetError(f"{path}: included file {name} not found")
        elif word == ".subckt":
            current = line.split()[1].lower()
            definitions.setdefault(current, set())
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            (definitions[current] if current else top).add(instance_model(line))
    return definitions, top


def bench_source(bench, config, root):
    """extracted, schematic, model or gate-level netlist, by the rule at the top of this file."""
    name = bench["name"]
    if "deck" not in bench:
        if name in MODEL_BENCHES:
            return "model"
        if name in NETLIST_BENCHES:
            return NETLIST_BENCHES[name]
        raise DatasheetError(f"command bench {name} has no source in the datasheet's rule")
    drawn = {cell["name"].lower() for cell in config["cell"] if cell.get("layout")}
    schematic = config["library"].get("schematic", "circuits/{cell}.spice")
    library = {cell.lower() for cell in config["library"].get("cells", [])}
    definitions, top = read_spice(root / bench["deck"], root, {}, set(), deck=True)
    seen = set()
    pending = list(top)
    while pending:
        model = pending.pop()
        if model in seen:
            continue
        seen.add(model)
        if model in drawn:
            return "extracted"
        if model not in definitions and model in library:
            read_spice(root / schematic.format(cell=model), root, definitions, set())
        pending.extend(definitions.get(model, ()))
    return "schematic"


# RUN NAME
def run_name(report_path, report, root):
    """The commit whose files equal the report's inputs, and the report's date."""
    report_path = Path(report_path)
    date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc)
    when = date.strftime("%Y-%m-%d %H:%M UTC")
    inputs = {path: digest for path, digest in report["inputs"].items() if not path.startswith("build/")}
    if not inputs:
        raise DatasheetError(f"{report_path}: the report lists no source inputs")
    try:
        commits = git(root, "rev-list", f"--max-count={HISTORY_DEPTH}", "HEAD").split()
    except DatasheetError:
        return f"a run of {when} outside any git history"
    # The newest commit whose inputs equal the report's names the run; where older commits
    # hold the same inputs, the name says since which, as the run may have been made on any of them.
    matches = []
    for commit in commits:
        if all(blob_digest(root, commit, path) == digest for path, digest in inputs.items()):
            matches.append(commit)
        elif matches:
            break
    if not matches:
        return f"the run of {when} on a working tree that equals no commit"
    if len(matches) == 1:
        return f"the run of {when} on commit {matches[0][:7]}"
    return f"the run of {when} on commit {matches[0][:7]}, whose decks, circuits and planted faults are unchanged since commit {matches[-1][:7]}"


def bench_run_name(root, output):
    """The runs that make datasheet makes itself: the date of one of their outputs and the checkout."""
    output = Path(output)
    if not output.is_file():
        raise DatasheetError(f"{output}: file not found")
    stamp = datetime.datetime.fromtimestamp(output.stat().st_mtime, datetime.timezone.utc)
    when = stamp.strftime("%Y-%m-%d %H:%M UTC")
    try:
        commit = git(root, "rev-parse", "--short=7", "HEAD").strip()
        changed = git(root, "status", "--porcelain").strip()
    except DatasheetError:
        return f"make datasheet of {when} outside any git history"
    return f"make datasheet of {when} on commit {commit}" + (" with uncommitted changes" if changed else "")


def git(root, *args):
    try:
        result = subprocess.run(["git", "-C", str(root), *args], capture_output=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"git {' '.join(args)} failed in {root}") from None
    return result.stdout.decode()


def blob_digest(root, commit, path):
    result = subprocess.run(["git", "-C", str(root), "show", f"{commit}:{path}"], capture_output=True)
    if result.returncode:
        return None
    return hashlib.sha256(result.stdout).hexdigest()


# TABLES
def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(field) for field in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=3):
    if value is None:
        return ""
    return f"{value:.{digits}g}"


def status_text(table_status):
    for word in sorted(STATUS_WORDS, key=len, reverse=True):
        if table_status.startswith(word):
            words = {"measured": "measured, no limit"}.get(word, word)
            return words + (" (stretch)" if "(stretch)" in table_status else "")
    raise DatasheetError(f"unknown status {table_status!r}")


def row_table(rows, config, root, sources):
    """The rows of one table.md with the source of each figure."""
    by_about = {spec.get("about"): spec for spec in config["spec"]}
    benches = {bench["name"]: bench for bench in config["bench"]}
    out = []
    for row in rows:
        spec = by_about.get(row["Row"])
        if spec is None:
            raise DatasheetError(f"row {row['Row']!r} is in no [[spec]] of the configuration")
        bench_name = spec["figure"].split(".", 1)[0]
        if bench_name not in benches:
            source = "no bench yet"
        else:
            if bench_name not in sources:
                sources[bench_name] = bench_source(benches[bench_name], config, root)
            source = sources[bench_name]
        status = status_text(row["Status"])
        if status.startswith("not measured"):
            source = ""
        out.append((row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], source, status))
    return out


def model_access(khurep_dir, corner):
    """The model's access time at one corner from the model bench's log, or None where it did not run."""
    log = Path(khurep_dir) / "spec" / "model" / corner / "command.log"
    if not log.is_file():
        return None
    return read_bench_log(log, ("model_access_ns",))["model_access_ns"]


def values_by_corner(values, row):
    found = {where: value for name, where, value, _, _ in values if name == row}
    return [found.get(corner) for corner in CORNERS]


def spec_figure(report, name):
    return report["figures"].get(f"spec.{name}")


# DOCUMENT
def write(args):
    root = Path(args.root)
    khurep_dir, core_dir = Path(args.signoff) / "khurep", Path(args.signoff) / "core"
    khurep = read_report(khurep_dir / "report.json")
    core = read_report(core_dir / "report.json")
    khurep_rows = read_table(khurep_dir / "spec" / "table.md")
    core_rows = read_table(core_dir / "spec" / "table.md")
    values = read_values(khurep_dir / "spec" / "values.csv")
    core_values = read_values(core_dir / "spec" / "values.csv")
    config = read_config(root / args.config, root)
    core_config = read_config(root / args.core_config, root)
    drawn = core_config["library"].get("cells", [])
    rules = read_layout_rules(args.layout_rules, drawn)
    bench_run = bench_run_name(root, Path(args.input_stage) / "spec" / "input_stage" / "slow" / "run.log")
    timing = {}
    for corner in ("slow", "fast"):
        timing[corner] = read_bench_log(Path(args.input_stage) / "spec" / "input_stage" / corner / "run.log",
                                        ("setup_ns", "hold_ns"))
    khurep_run = run_name(khurep_dir / "report.json", khurep, root)
    core_run = run_name(core_dir / "report.json", core, root)

    sources = {}
    rows = row_table(khurep_rows, config, root, sources)
    core_table = row_table(core_rows, core_config, root, {})
    core_table = [row[:5] + ("extracted" if row[5] else "",) + row[6:] for row in core_table]
    access = values_by_corner(values, "access_time")
    if any(value is None for value in access):
        raise DatasheetError("values.csv lacks the access time at some corner")
    step_min = values_by_corner(values, "tm_step_min")
    step_max = values_by_corner(values, "tm_step_max")
    if any(value is None for value in step_min + step_max):
        raise DatasheetError("values.csv lacks a TM step at some corner")
    supply = spec_figure(khurep, "supply_current")
    leakage = spec_figure(khurep, "standby_leakage")

    leakage_status = next((row[6] for row in rows if row[0].startswith("Standby leakage")), "not measured")
    text = []
    add = text.append
    add("# Khurep datasheet")
    add("")
    add("<!-- generated by khurep/datasheet.py (make datasheet); do not edit -->")
    add("")
    add(f"Generated by `make datasheet` from {khurep_run} (signoff verdict {khurep['verdict']} for "
        f"khurep.toml) and {core_run} (verdict {core['verdict']} for core.toml). The input-stage and "
        f"bitline waveform benches come from {bench_run}.")
    add("")
    add("Khurep is a 64-word by 4-bit single-port synchronous SRAM macro in IHP SG13G2, built from 256 "
        "6T cells in 16 rows and 16 columns with a 4:1 column multiplexer on each bit. The cell runs at the "
        "shortest channels (W/L in um: pull-down 0.30/0.13, pass gate 0.15/0.13, pull-up 0.15/0.20). Every circuit is "
        "hand-written SPICE on sg13_lv devices, for a supply of 1.08 to 1.32 V and -40 to 105 C. Inputs "
        "are captured at the rising edge of CLK. The sense-amplifier enable (SAE) is timed by a replica "
        "bitline of two active cells, so the bitline differential at sensing follows the cell current "
        "over process, voltage and temperature. TM[1:0] cuts the replica load in three steps, so that a "
        "tester can fire the enable early and read the margin that is left.")
    add("")
    add("## Pins")
    add("")
    add(markdown_table(["Pin", "Direction", "Function"], PINS))
    add("")

    add("## Timing")
    add("")
    add("Setup and hold are taken at the pins, from the crossings of VDD/2 by D0 and CLK, on the "
        "input_stage bench (BIST mux, input flip-flop, its real load and the clock buffer with all 14 "
        "flip-flops, schematic). A capture counts as failed when Q is wrong at the next falling CLK edge "
        "or crosses VDD/2 more than 10% later than with a long setup or hold. Negative setup means that "
        "D may change after the CLK edge. Each figure is the worse of a rising and a falling D. The "
        "benches change every input at the falling edge of CLK, half a cycle away from the capture.")
    add("")
    timing_rows = [
        ("Setup, D to CLK rise", f"{timing['slow']['setup_ns']:.3f}", f"{timing['fast']['setup_ns']:.3f}", "ns",
         "schematic"),
        ("Hold, D after CLK rise", f"{timing['slow']['hold_ns']:.3f}", f"{timing['fast']['hold_ns']:.3f}", "ns",
         "schematic"),
        ("Clock to Q, read access", number(access[1]), number(access[2]), "ns", sources.get("macro", "")),
        ("Cycle time", "10", "10", "ns", "the clock of every macro bench, 100 MHz"),
    ]
    add(markdown_table(["Parameter", "slow", "fast", "Unit", "Source"], timing_rows))
    add("")
    add("The access time at every corner, from the whole-macro pattern on the extracted core, and the "
        "model's time for the slowest read of that pattern, from the model bench of the same run:")
    add("")
    model = [model_access(khurep_dir, corner) for corner in CORNERS]
    add(markdown_table(["Corner"] + list(CORNERS), [["Clock to Q, extracted (ns)"] + [number(value) for value in access],
                                                    ["Clock to Q, model (ns)"] + [number(value) for value in model]]))
    add("")
    add("Setup and hold were simulated on D0 alone. The address, CE, WE and D pins pass the same mux "
        "and flip-flop and differ only in the load on the flip-flop's output, which was not simulated "
        "for them. TM[1:0] enter their flip-flops without the mux, whose delay is what keeps D0's hold "
        "short against the buffered internal clock, so they need a longer hold than D0, and a TM change "
        "held only for D0's hold time is taken at the wrong edge at slow and at fast. Cycles shorter than "
        "10 ns were not simulated either.")
    add("")

    add("## Supply")
    add("")
    add(markdown_table(["Figure", "Value", "Condition", "Source"], [
        ("Supply current", f"{number(supply, 4)} uA" if supply is not None else "not measured",
         "typical, 100 MHz, reads and writes alternating", sources.get("macro", "")),
        ("Standby current", f"{number(leakage, 3)} uA" if leakage is not None else "not measured",
         "fast, 1.32 V, 105 C, CLK stopped low and CE low", sources.get("standby", "")),
    ]))
    add("")
    verb = {"met": "meets", "missed": "misses"}.get(leakage_status.split()[0], "has not measured")
    add(f"The specification sets a stretch goal of 2 uA or less for the standby current, which this run {verb}.")
    add("")

    add("## Test mode")
    add("")
    add("Each step of TM[1:0] cuts one replica load segment, so the enable fires one step earlier. The "
        "smallest and largest advance of one step at each corner, on the replica path with the drawn "
        "replica column, SAE driver and four amplifier loads:")
    add("")
    add(markdown_table(["Corner"] + list(CORNERS), [
        ["Smallest step (ps)"] + [number(value) for value in step_min],
        ["Largest step (ps)"] + [number(value) for value in step_max],
    ]))
    add("")

    add("The screen's reach is the weakest read current, as a share of the nominal cell's, that still "
        "fails a read at TM=11, where a read fails when the differential at the enable is under 72 mV (six "
        "times the specification's 12 mV offset sigma). It was found by raising the threshold of the read "
        "cell's pass gate on the screen_reach bench (`make screen_reach`, outside CI) on commit c68c789 for "
        "today's cell and on commit ba3bb1b, the last with the long-channel cell (0.30/1.80, 0.15/1.80, "
        "0.15/2.00), on 2026-12-25:")
    add("")
    add(markdown_table(["Cell"] + list(CORNERS), [["Short channel, this macro (%)"] + SCREEN_REACH["short"],
                                                  ["Long channel, before (%)"] + SCREEN_REACH["long"]]))
    add("")
    add("The range and the reach table were measured on commit c68c789, before the array was drawn. The "
        "short cell reads about six times the current of the long one, so at TM=11 the read pair still "
        "carried 353 to 435 mV on that commit, and the screen failed only cells below about a fifth of "
        "nominal current, which finds defective cells but not cells weakened by mismatch. The drawn "
        "array's bitlines carry more wire and leave less than 353 mV at TM=11 at every corner. The reach "
        "was not measured again on the drawn array.")
    add("")

    add("## Rows of the specification")
    add("")
    add("Every row of khurep.toml, met or not. A figure is extracted when its bench holds one of the drawn "
        "cells (sense amplifier, SAE driver, replica column, array column), which are then simulated from their "
        "extracted layouts with the rest of the circuit from its schematic. It is model when it comes from "
        "the real-number model and schematic otherwise.")
    add("")
    add(markdown_table(["Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"], rows))
    add("")
    add("The offset figures, here and in the core.toml table below, are the bitline differential at the "
        "flip point, set on two floating 23 fF bitlines behind the open column mux with the read pair about "
        "100 mV under VDD, and the amplifier's own input offset, from ideal sources on its inputs, is "
        "larger.")
    add("")
    goals = goal_rows(khurep, config)
    if goals:
        add("Goals of the same run:")
        add("")
        add(markdown_table(["Goal", "Bound", "Value", "Status"], goals))
        add("")
    add("The drawn blocks alone, from core.toml:")
    add("")
    add(markdown_table(["Row", "Limit", "Worst", "Unit", "Where", "Source", "Status"], core_table))
    add("")

    add("## Layout")
    add("")
    add(layout_text(core, rules, bench_run))
    add("")
    add("### Array")
    add("")
    add(array_text(core_dir, args.layout, core_run, bench_run))
    add("")

    add("## Curves")
    add("")
    runs = {"datasheet_butterflies_slow.png": f"the 30 snm samples of {khurep_run}",
            "datasheet_bitline_waves.png": f"the bitline_wave bench of {bench_run}",
            "datasheet_tm_steps.png": khurep_run,
            "datasheet_access_time.png": f"{khurep_run}, beside the schematic figures of the CI run of commit "
                                         f"bd9607e before the access-path changes"}
    for name, caption in CURVES:
        add(f"![{caption}]({name})")
        add("")
        add(f"{caption}, from {runs[name]}.")
        add("")
    return "\n".join(text).rstrip("\n") + "\n"


def goal_rows(report, config):
    rows = []
    items = {item["name"]: item["status"] for item in report["checks"].get("goals", {}).get("items", [])}
    for goal in config["goal"]:
        name = goal["figure"]
        bound = " and ".join(part for part in (
            f"at least {goal['min']:g}" if "min" in goal else "",
            f"at most {goal['max']:g}" if "max" in goal else "") if part)
        value = report["figures"].get(name)
        status = {"pass": "met", "fail": "missed"}.get(items.get(name), "not measured")
        rows.append((name, bound or "no bound", number(value, 4), status))
    return rows


def array_text(core_dir, layout_dir, core_run, bench_run):
    try:
        caps = column_caps.column_figures(Path(core_dir) / "netlists" / "column.spice")
    except column_caps.CapsError as error:
        raise DatasheetError(str(error))
    gds = Path(layout_dir) / "column.gds"
    cell_width, cell_height = read_pitch(gds, "khurep_cell")
    column_width, column_height = read_pitch(gds, "column")
    rows_per_column = column_caps.ROWS
    bit = column_width * column_height / rows_per_column
    size = [
        ("Cell", f"{cell_width:.2f} x {cell_height:.2f}", f"{cell_width * cell_height:.2f}"),
        ("Column of sixteen cells with its tie row, precharge and pass pairs",
         f"{column_width:.2f} x {column_height:.2f}", f"{column_width * column_height:.1f}"),
        ("Bit, with its share of the tie row, precharge and pass pairs", "", f"{bit:.2f}"),
        ("Array of sixteen columns", f"{column_caps.COLUMNS * column_width:.2f} x {column_height:.2f}",
         f"{column_caps.COLUMNS * column_width * column_height:.0f}"),
    ]
    wire = [
        ("Bitline bl, one column", number(caps["bl_wire_fF"], 4), number(column_caps.BITLINE_ESTIMATE, 3)),
        ("Bitline blb, one column", number(caps["blb_wire_fF"], 4), number(column_caps.BITLINE_ESTIMATE, 3)),
        ("Wordline, one column's piece", number(caps["wl_segment_max_fF"], 4),
         number(column_caps.ROW_WORDLINE_ESTIMATE / column_caps.COLUMNS, 4)),
        ("Wordline, a row of sixteen columns", number(caps["wl_row_wire_fF"], 4),
         number(column_caps.ROW_WORDLINE_ESTIMATE, 3)),
    ]
    return "\n".join([
        "The array is sixteen drawn columns placed by abutment, each of sixteen cells of our own under the "
        "kit's logic rules, with one tie row and, at its lower edge, the precharge with its equalizer and the "
        "read and write pass pairs at the cell's pitch. Sizes are the boundaries at the abutment pitch in the "
        f"drawing of {bench_run}:",
        "",
        markdown_table(["Part", "Pitch (um)", "Area (um2)"], size),
        "",
        "Wire capacitance of the column's extracted netlist in the core run (" + core_run + "), every "
        "coupling counted whole, beside the estimates that the schematic array carried before the column "
        "was drawn. The junctions and gates of the devices come on top, in the device models.",
        "",
        markdown_table(["Net", "Drawn (fF)", "Estimate (fF)"], wire),
        "",
        "![Lower left corner of the array](layout_array_corner.png)",
    ])


def layout_text(core, rules, bench_run):
    checks = core["checks"]
    cells = sorted(rules)
    lines = []
    header = ["Cell", "Area (um2)", "Wiring (fF)", "DRC", "LVS", "LU.b tie distance (at most 20 um)",
              "Smallest space beside a wide line"]
    drc = {item["name"]: item for item in checks.get("drc", {}).get("items", [])}
    lvs = {item["name"]: item for item in checks.get("lvs", {}).get("items", [])}
    for cell in cells:
        area = core["figures"].get(f"{cell}.area_um2")
        wiring = core["figures"].get(f"{cell}.wiring_fF")
        tie, tie_limit, tie_ok = rules[cell]["tie"]
        tie_text = "no N+ outside NWell" if tie is None and tie_ok else (
            f"{tie:.2f} um" if tie is not None else "no tie in reach") + ("" if tie_ok else ", FAIL")
        spaces = [(space, limit, ok, rule) for rule, space, limit, ok in rules[cell]["spaces"] if space is not None]
        failed = [entry for entry in rules[cell]["spaces"] if not entry[3]]
        if spaces:
            space, limit, ok, rule = min(spaces, key=lambda entry: entry[0] - entry[1])
            space_text = f"{space:.2f} um on {rule.split()[0]} (at least {limit:g} um)"
        else:
            space_text = "no neighbour within reach"
        if failed:
            space_text += ", FAIL"
        lines.append((cell, number(area, 4), number(wiring, 3), check_text(drc.get(cell)),
                      check_text(lvs.get(cell)), tie_text, space_text))
    text = markdown_table(header, lines)
    return (text + "\n\nArea, wiring, DRC (the kit's KLayout deck) and LVS (Magic and netgen) come from the core "
            "run. The LU.b distance and the space beside wide Metal1 to Metal5 and TopMetal2 lines are our own "
            "measurement (`python3 -m khurep.layout_rules`) on the cells drawn by layout/draw_core.py and "
            f"layout/draw_column.py, and on the array, in {bench_run}. The kit's DRC stays the verdict on every "
            "rule. The array is no listed cell, so the core run neither checks nor extracts it; `make layout` runs "
            "the kit's DRC on it. The drawings are in layout_sense_amp.png, layout_sae_driver.png and "
            "layout_replica_column.png beside this file.")


def check_text(item):
    if item is None:
        return "not run"
    return f"{ {'pass': 'pass', 'fail': 'FAIL'}.get(item['status'], item['status'])}, {item['text']}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khurep.datasheet")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--input-stage", default="build/datasheet/input_stage")
    parser.add_argument("--layout-rules", default="build/datasheet/layout_rules.txt")
    parser.add_argument("--layout", default="build/layout")
    parser.add_argument("--config", default="signoff/khurep.toml")
    parser.add_argument("--core-config", default="signoff/core.toml")
    parser.add_argument("--root", default=".")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        text = write(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
