import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import run as flow  # noqa: E402

CASES = ROOT / "tests/cases"


def case(name):
    return (CASES / name).read_text()


# TIMING

def test_a_routed_corner_gives_its_setup_and_hold_slack():
    slacks = flow.corner_slacks(case("flow_timing_fast.txt"), "fast")
    assert slacks == {"setup": pytest.approx(7.5443, abs=1e-6), "hold": pytest.approx(0.1352, abs=1e-6)}


def test_a_report_in_ps_keeps_a_hold_miss_negative_and_in_ns():
    slacks = flow.corner_slacks(case("flow_timing_ps_hold_miss.txt"), "fast")
    assert slacks["setup"] == pytest.approx(7.5443, abs=1e-6)
    assert slacks["hold"] == pytest.approx(-0.042, abs=1e-9)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_worst_slack_is_found_in_either_order(order):
    slacks = {"slow": {"setup": 7.18, "hold": 0.39}, "fast": {"setup": 7.54, "hold": -0.04}}
    corners = {corner: slacks[corner] for corner in order}
    assert flow.worst_slack(corners) == (-0.04, "fast", "hold")


@pytest.mark.parametrize("order", [("setup", "hold"), ("hold", "setup")])
def test_a_setup_miss_beats_a_smaller_positive_hold_slack(order):
    values = {"setup": -0.3, "hold": 0.1}
    assert flow.worst_slack({"slow": {check: values[check] for check in order}}) == (-0.3, "slow", "setup")


@pytest.mark.parametrize("name", [
    "flow_timing_garbled.txt",
    "flow_timing_no_units.txt",
    "flow_timing_unconstrained_inf.txt",
    "flow_timing_missing_delays.txt",
    "flow_timing_port_warning.txt",
])
def test_a_broken_timing_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(case(name), "fast")


def test_a_missing_timing_report_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_slacks("", "slow")
    with pytest.raises(flow.FlowError):
        flow.worst_slack({})


# VIOLATIONS

def test_a_clean_route_counts_nothing():
    parts = flow.violation_parts("", case("flow_route_clean.txt"), case("flow_checks_clean.txt"))
    assert parts == {"route_drc": 0, "antenna_nets": 0, "unrouted_nets": 0}


def test_each_kind_of_violation_is_counted_once():
    parts = flow.violation_parts(case("flow_drc_three.rpt"), case("flow_route_three.txt"),
                                 case("flow_checks_broken.txt"))
    assert parts == {"route_drc": 3, "antenna_nets": 2, "unrouted_nets": 1}
    assert sum(parts.values()) == 6


@pytest.mark.parametrize("report, log, checks", [
    ("flow_drc_cut.rpt", "flow_route_three.txt", "flow_checks_clean.txt"),
    ("flow_drc_three.rpt", "flow_route_clean.txt", "flow_checks_clean.txt"),
    ("flow_drc_three.rpt", "flow_route_three.txt", "flow_checks_no_antennas.txt"),
    ("flow_drc_three.rpt", "flow_route_three.txt", "flow_checks_disagree.txt"),
    ("flow_drc_three.rpt", "flow_route_three.txt", "flow_checks_warning.txt"),
])
def test_a_broken_or_disagreeing_violation_report_fails(report, log, checks):
    with pytest.raises(flow.FlowError):
        flow.violation_parts(case(report), case(log), case(checks))


def test_missing_routing_reports_fail():
    with pytest.raises(flow.FlowError):
        flow.violation_parts("", "", case("flow_checks_clean.txt"))
    with pytest.raises(flow.FlowError):
        flow.violation_parts("", case("flow_route_clean.txt"), "")


def test_a_garbled_drc_line_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_drc(case("flow_drc_three.rpt").replace("srcs:", "sources:", 1))
