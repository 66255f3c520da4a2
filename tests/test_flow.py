"""Flow report parsing tests."""

import pytest

from flow import report
from flow.report import ReportError

DRC_REPORT = """violation type: Short
\tsrcs: net:_0412_ net:_0413_
\tbbox = ( 41.86, 20.23 ) - ( 42.07, 20.37 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net:search.count_start[3] net:VSS
\tbbox = ( 12.5, 8.16 ) - ( 12.64, 8.3 ) on Layer met2
violation type: Short
\tsrcs: net:_1022_ net:ref_in
\tbbox = ( 88.1, 64.4 ) - ( 88.3, 64.5 ) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 0.
[INFO GRT-0012] Found 1 antenna violations.
[INFO ANT-0002] Found 2 net violations.
[INFO ANT-0001] Found 3 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def timing_log(setup, hold):
    return f"OpenROAD 26Q2\nsetup_slack_ns = {setup}\nhold_slack_ns = {hold}\n"


# Route and antenna counts

def test_route_violations_counted():
    assert report.route_violations(DRC_REPORT) == 3


def test_empty_route_report_is_clean():
    assert report.route_violations("") == 0
    assert report.route_violations("\n\n") == 0


def test_garbled_route_report_fails():
    with pytest.raises(ReportError):
        report.route_violations("Segmentation fault in detailed_route\n")


def test_last_antenna_check_counts():
    assert report.antenna_violations(ROUTE_LOG) == 1


def test_route_log_without_antenna_check_fails():
    with pytest.raises(ReportError):
        report.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        report.read(tmp_path / "5_route_drc.rpt")


# Slacks

def test_slacks_read():
    assert report.slacks(timing_log("0.6894", "-0.0420")) == {"setup": 0.6894, "hold": -0.042}


def test_worst_in_both_orders():
    assert report.worst({"setup": -0.25, "hold": 0.5}) == ("setup", -0.25)
    assert report.worst({"setup": 0.5, "hold": -0.25}) == ("hold", -0.25)
    assert report.worst({"setup": 1.34, "hold": 0.178}) == ("hold", 0.178)


def test_missing_slack_fails():
    with pytest.raises(ReportError):
        report.slacks("setup_slack_ns = 0.5\n")


def test_unreadable_slack_fails():
    with pytest.raises(ReportError):
        report.slacks(timing_log("nan", "0.2"))
    with pytest.raises(ReportError):
        report.slacks(timing_log("0.5.1", "0.2"))


def test_untimed_design_fails():
    with pytest.raises(ReportError):
        report.slacks(timing_log("1000000000000000019884624838656.0000", "0.2"))


def test_repeated_slack_fails():
    with pytest.raises(ReportError):
        report.slacks(timing_log("0.5", "0.2") + "setup_slack_ns = -1.0\n")
