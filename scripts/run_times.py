#!/usr/bin/env python3
"""CPU time of each sign-off run, read from /proc while a command such as .ci/run goes on."""

import argparse
import collections
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
HEADER = "pid\tstart\tcomm\tcpu_s\tcwd"
FAULT_COPY = re.compile(r"^/var/tmp/signoff-[^/]+/[^/]+/")
SAMPLE = re.compile(r"_sample_\d+$")


def parse_stat(text):
    """(comm, start tick, CPU seconds of user and system time) from a /proc/PID/stat line."""
    head, sep, tail = text.rpartition(")")
    if not sep or "(" not in head:
        raise ValueError(f"not a stat line: {text[:60]!r}")
    comm = head.split("(", 1)[1]
    fields = tail.split()
    if len(fields) < 20:
        raise ValueError(f"stat line too short: {text[:60]!r}")
    user, system, start = int(fields[11]), int(fields[12]), int(fields[19])
    return comm, start, (user + system) / TICKS


def classify(cwd, root):
    """(configuration, bench, point, planted) for a run folder under root or a fault's copy, else None."""
    root = str(root).rstrip("/")
    planted = False
    if cwd == root or cwd.startswith(root + "/"):
        rest = cwd[len(root) + 1:]
    elif FAULT_COPY.match(cwd):
        rest, planted = FAULT_COPY.sub("", cwd), True
    else:
        return None
    parts = rest.split("/")
    if len(parts) >= 6 and parts[:2] == ["build", "signoff"] and parts[3] == "spec":
        return parts[2], parts[4], parts[5], planted
    if len(parts) >= 5 and parts[:2] == ["build", "signoff"] and parts[3] == "cells":
        return parts[2], "cells", parts[4], planted
    if len(parts) >= 4 and parts[:2] == ["build", "signoff"]:
        return parts[2], parts[3], "", planted
    return "", "other", "", planted


def sweep(root, seen):
    """One pass over /proc: the latest CPU time and folder of every process working under root."""
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit():
            continue
        try:
            cwd = os.readlink(f"/proc/{entry.name}/cwd")
            with open(f"/proc/{entry.name}/stat") as handle:
                comm, start, cpu = parse_stat(handle.read())
        except (OSError, ValueError):
            continue
        if classify(cwd, root) is None:
            continue
        key = (int(entry.name), start)
        if key in seen:
            cpu = max(cpu, seen[key][1])
        seen[key] = (comm, cpu, cwd)


def write_samples(path, seen):
    lines = [HEADER] + [f"{pid}\t{start}\t{comm}\t{cpu:.2f}\t{cwd}"
                        for (pid, start), (comm, cpu, cwd) in sorted(seen.items())]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_samples(path):
    """[(comm, cpu_s, cwd)] from a file that write_samples made; any other line fails."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split("\t")
        if len(fields) != 5 or not fields[0].isdigit() or not fields[1].isdigit():
            raise ValueError(f"{path}:{number}: not a sample line")
        cpu = float(fields[3])
        if cpu < 0:
            raise ValueError(f"{path}:{number}: negative CPU time")
        rows.append((fields[2], cpu, fields[4]))
    return rows


def by_run(rows, root):
    """{(configuration, bench, corner, planted): (runs, CPU seconds)}, samples of one corner together."""
    totals = collections.defaultdict(lambda: [set(), 0.0])
    for comm, cpu, cwd in rows:
        where = classify(cwd, root)
        if where is None:
            raise ValueError(f"{cwd}: not under {root} or a fault's copy")
        config, bench, point, planted = where
        corner = SAMPLE.sub("", point)
        entry = totals[(config, bench, corner, planted)]
        entry[0].add(point)
        entry[1] += cpu
    return {key: (len(points), cpu) for key, (points, cpu) in totals.items()}


def table(totals):
    """A markdown table of CPU minutes, the longest first."""
    lines = ["| Configuration | Bench | Corner | Runs | CPU min | Planted fault |", "|---|---|---|---|---|---|"]
    for (config, bench, corner, planted), (runs, cpu) in sorted(totals.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {config or '-'} | {bench} | {corner or '-'} | {runs} | {cpu / 60:.2f} | {'yes' if planted else 'no'} |")
    return "\n".join(lines)


def run(command, root, out, interval):
    """Run command, sampling /proc every interval seconds; (exit code, wall s, CPU s of its whole tree)."""
    seen = {}
    begin = time.monotonic()
    child = subprocess.Popen(command)
    while child.poll() is None:
        sweep(root, seen)
        write_samples(out, seen)
        time.sleep(interval)
    wall = time.monotonic() - begin
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_samples(out, seen)
    return child.returncode, wall, usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    verbs = parser.add_subparsers(dest="verb", required=True)
    sampling = verbs.add_parser("run", help="run a command and sample its runs")
    sampling.add_argument("--root", type=pathlib.Path, required=True, help="the project's root, whose build/signoff holds the runs")
    sampling.add_argument("--out", type=pathlib.Path, required=True, help="the sample file to write")
    sampling.add_argument("--interval", type=float, default=0.25)
    sampling.add_argument("command", nargs=argparse.REMAINDER)
    tabling = verbs.add_parser("table", help="CPU minutes by bench and corner from a sample file")
    tabling.add_argument("samples", type=pathlib.Path)
    tabling.add_argument("--root", type=pathlib.Path, required=True)
    args = parser.parse_args()

    if args.verb == "run":
        command = args.command[1:] if args.command[:1] == ["--"] else args.command
        if not command:
            sys.exit("run_times: no command given")
        code, wall, cpu = run(command, args.root.resolve(), args.out, args.interval)
        print(f"run_times: exit {code}, {wall / 60:.1f} min wall, {cpu / 60:.1f} CPU min (user and system, whole tree), "
              f"{os.cpu_count()} cores")
        sys.exit(code)
    try:
        print(table(by_run(read_samples(args.samples), args.root.resolve())))
    except (OSError, ValueError) as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main()
