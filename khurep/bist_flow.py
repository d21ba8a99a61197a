"""Take the March C- controller through the kit's OpenROAD flow and time it at slow and fast."""

import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "march_cminus"
PLATFORM = "ihp-sg13g2"
CORES = 2
FLOW_MINUTES = 20
STA_MINUTES = 5

# Liberty and wiring factor of each corner. The slow Liberty is at 125 C, which covers the
# macro's 105 C, and the wiring is taken 10% above and below the platform's nominal extraction.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.1),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.9),
}

DRT_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?")
DRT_MARKER = re.compile(r"^\s*violation type:", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)


class FlowError(Exception):
    pass


def route_violations(route_log, drc_report):
    """Detailed-route DRC markers plus nets that break the antenna rule after routing."""
    counts = [int(count) for count in DRT_VIOLATIONS.findall(route_log)]
    if not counts:
        raise FlowError("the detailed-route log holds no violation count")
    markers = len(DRT_MARKER.findall(drc_report))
    if markers != counts[-1]:
        raise FlowError(f"the router counts {counts[-1]} violations and its report {markers}")
    antenna = ANTENNA_NETS.findall(route_log.split("Number of violations")[-1])
    if not antenna:
        raise FlowError("the antenna check printed no count")
    return counts[-1] + int(antenna[-1])


def slacks(report):
    """(setup, hold) worst slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, value in WORST_SLACK.findall(report):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks in one report")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"unreadable {kind} slack '{value}'") from None
        if not math.isfinite(found[kind]):
            raise FlowError(f"no {kind} path is constrained")
    if set(found) != {"max", "min"}:
        raise FlowError("the timing report lacks a setup or hold slack")
    return found["max"], found["min"]


def worst(by_corner):
    """The smallest setup and the smallest hold slack over the corners, {corner: (setup, hold)}."""
    if not by_corner:
        raise FlowError("no corner was timed")
    return min(setup for setup, _ in by_corner.values()), min(hold for _, hold in by_corner.values())


def run(command, log, minutes, **options):
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=minutes * 60, **options)
    if done.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise FlowError(f"{command[0]} exited {done.returncode}, see {log}: " + " | ".join(tail))


def flow(work):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder")
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    platform = flow_home / "platforms" / PLATFORM

    # The flow's yosys-abc hangs where TMPDIR is long, so it gets a short one.
    environment = dict(os.environ, TMPDIR="/tmp")
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={CORES}", "route"],
        work / "flow.log", FLOW_MINUTES, cwd=work, env=environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    violations = route_violations((logs / "5_2_route.log").read_text(),
                                  (reports / "5_route_drc.rpt").read_text())

    # Each corner is timed alone, with its own extraction, so no latency is mixed between them.
    by_corner = {}
    for corner, (liberty, factor) in CORNERS.items():
        environment = dict(os.environ, ROUTED_ODB=str(results / "5_route.odb"),
                           CORNER_LIB=str(platform / "lib" / liberty), RC_FACTOR=str(factor),
                           KHUREP_SDC=str(FLOW / "constraint.sdc"),
                           RCX_RULES=str(platform / "rcx_patterns.rules"),
                           CORNER_SPEF=str(work / f"{corner}.spef"))
        log = work / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "slack.tcl")],
            log, STA_MINUTES, cwd=work, env=environment)
        by_corner[corner] = slacks(log.read_text())
    return violations, by_corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, help="work folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.out or os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="bist_flow_") as scratch:
        work = pathlib.Path(folder or scratch).resolve()
        work.mkdir(parents=True, exist_ok=True)
        try:
            violations, by_corner = flow(work)
        except (FlowError, OSError, subprocess.TimeoutExpired) as error:
            print(f"bist_flow: {error}", file=sys.stderr)
            return 1
    setup, hold = worst(by_corner)
    for corner, (corner_setup, corner_hold) in by_corner.items():
        print(f"setup_slack_{corner}_ns = {corner_setup}")
        print(f"hold_slack_{corner}_ns = {corner_hold}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup}")
    print(f"hold_slack_ns = {hold}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
