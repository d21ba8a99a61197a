import pathlib

import pytest

from khurep import bist_flow
from khurep.bist_flow import FlowError

CASES = pathlib.Path(__file__).parent / "cases"
ROUTE_CLEAN = (CASES / "bist_flow_route_clean.txt").read_text()
ROUTE_DIRTY = (CASES / "bist_flow_route_dirty.txt").read_text()
DRC_TWO = (CASES / "bist_flow_drc_two.rpt").read_text()
TIMING = (CASES / "bist_flow_timing_fast.txt").read_text()


# ROUTING
def test_routed_clean_counts_the_last_iteration():
    assert bist_flow.route_violations(ROUTE_CLEAN, "") == 0


def test_violations_and_antenna_nets_add_up():
    assert bist_flow.route_violations(ROUTE_DIRTY, DRC_TWO) == 3


def test_router_count_against_its_report():
    with pytest.raises(FlowError, match="report 2"):
        bist_flow.route_violations(ROUTE_CLEAN, DRC_TWO)


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError, match="no violation count"):
        bist_flow.route_violations("[INFO DRT-0180] Post processing.\n", "")
    cut = ROUTE_CLEAN.split("[INFO GRT-0012]")[0]
    with pytest.raises(FlowError, match="antenna"):
        bist_flow.route_violations(cut, "")


# SLACK
def test_known_slacks():
    assert bist_flow.slacks(TIMING) == (0.7323, 0.0965)


def test_slack_lines_in_either_order():
    lines = "worst slack min -0.0200\nworst slack max 1.2500\n"
    assert bist_flow.slacks(lines) == (1.25, -0.02)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(FlowError, match="lacks"):
        bist_flow.slacks(TIMING.replace("worst slack min 0.0965", ""))
    with pytest.raises(FlowError, match="unreadable"):
        bist_flow.slacks(TIMING.replace("0.0965", "0.09.65"))
    with pytest.raises(FlowError, match="constrained"):
        bist_flow.slacks(TIMING.replace("0.7323", "INF"))
    with pytest.raises(FlowError, match="two"):
        bist_flow.slacks(TIMING + "worst slack max 0.5000\n")


def test_worst_over_corners_in_both_orders():
    assert bist_flow.worst({"slow": (0.4, 0.3), "fast": (0.7, 0.1)}) == (0.4, 0.1)
    assert bist_flow.worst({"slow": (0.7, 0.1), "fast": (0.4, 0.3)}) == (0.4, 0.1)
    assert bist_flow.worst({"slow": (-0.2, 0.3), "fast": (0.4, -0.05)}) == (-0.2, -0.05)
    with pytest.raises(FlowError):
        bist_flow.worst({})
