import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import reports  # noqa: E402

SLOW = """Startpoint: comparator (input port clocked by clk)
            4.975   slack (MET)
setup_slack_ns = 4.9746
hold_slack_ns = 0.5024
cell_count = 632
die_width_um = 107.865
die_height_um = 107.865
"""

FAST = SLOW.replace("4.9746", "8.1916").replace("0.5024", "0.1232")

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 3.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

DRC_REPORT = """violation type: Short
	srcs: net12 net40
	bbox = ( 10.5, 20.3 ) - ( 10.6, 20.5 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 30.1, 2.0 ) - ( 30.2, 2.1 ) on Layer met2
"""


def test_corner_slacks_read_the_printed_lines():
    assert reports.corner_slacks(SLOW) == {"setup_slack_ns": pytest.approx(4.9746),
                                           "hold_slack_ns": pytest.approx(0.5024)}


def test_worst_slack_takes_each_figure_from_its_own_worst_corner():
    worst = reports.worst_slacks({"slow": SLOW, "fast": FAST})
    assert worst == {"setup_slack_ns": pytest.approx(4.9746), "hold_slack_ns": pytest.approx(0.1232)}
    assert reports.worst_slacks({"fast": FAST, "slow": SLOW}) == worst


def test_negative_slack_is_kept_with_its_sign():
    late = SLOW.replace("setup_slack_ns = 4.9746", "setup_slack_ns = -0.3100")
    assert reports.worst_slacks({"slow": late, "fast": FAST})["setup_slack_ns"] == pytest.approx(-0.31)


def test_missing_corner_figure_fails():
    with pytest.raises(ValueError):
        reports.worst_slacks({"slow": SLOW.replace("hold_slack_ns = 0.5024\n", ""), "fast": FAST})


def test_garbled_slack_fails():
    with pytest.raises(ValueError):
        reports.corner_slacks(SLOW.replace("4.9746", "4.97x6"))


def test_unconstrained_design_fails():
    with pytest.raises(ValueError):
        reports.corner_slacks(SLOW.replace("4.9746", "100000000000000000000.0000"))


def test_no_corner_fails():
    with pytest.raises(ValueError):
        reports.worst_slacks({})


def test_clean_route_gives_zero():
    assert reports.route_violations(ROUTE_LOG, "") == 0


def test_violations_are_counted_from_the_report():
    log = ROUTE_LOG.replace("violations = 0.", "violations = 2.")
    assert reports.route_violations(log, DRC_REPORT) == 2


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(ValueError):
        reports.route_violations(ROUTE_LOG, DRC_REPORT)


def test_garbled_report_fails():
    with pytest.raises(ValueError):
        reports.route_violations(ROUTE_LOG, "drc: some text the router never writes\n")


def test_unfinished_route_fails():
    with pytest.raises(ValueError):
        reports.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "")


def test_log_without_count_fails():
    with pytest.raises(ValueError):
        reports.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
