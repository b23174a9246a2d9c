import os

import pytest

from flow import FlowError, read_slacks, route_violations, worst_slacks

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# SLACKS

def test_known_slacks():
    assert read_slacks(case("flow_slow.rpt")) == (2.8197, 0.2761)


def test_negative_slack_stays_negative():
    assert read_slacks(case("flow_negative.rpt")) == (-0.3125, -0.0412)


def test_missing_hold_line_fails():
    with pytest.raises(FlowError, match="worst slack min"):
        read_slacks(case("flow_no_hold.rpt"))


def test_untimed_design_fails():
    with pytest.raises(FlowError, match="no path is timed"):
        read_slacks(case("flow_unconstrained.rpt"))


def test_empty_report_fails():
    with pytest.raises(FlowError):
        read_slacks("")


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_kind_over_corners(order):
    files = {"slow": "flow_slow.rpt", "fast": "flow_fast.rpt"}
    setup, hold, _ = worst_slacks({corner: case(files[corner]) for corner in order})
    assert setup == 2.8197       # slow
    assert hold == 0.1068        # fast


def test_negative_corner_wins():
    setup, hold, _ = worst_slacks({"slow": case("flow_negative.rpt"), "fast": case("flow_fast.rpt")})
    assert (setup, hold) == (-0.3125, -0.0412)


def test_one_broken_corner_fails():
    with pytest.raises(FlowError, match="fast corner"):
        worst_slacks({"slow": case("flow_slow.rpt"), "fast": case("flow_no_hold.rpt")})


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_slacks({})


# ROUTING

def test_route_violations_add_drc_and_antenna():
    assert route_violations(case("flow_route.json")) == 3


def test_missing_drc_count_fails():
    with pytest.raises(FlowError, match="detailedroute__route__drc_errors"):
        route_violations(case("flow_route_no_drc.json"))


def test_garbled_metrics_fail():
    with pytest.raises(FlowError, match="not JSON"):
        route_violations('{"detailedroute__route__drc_errors": 0')
