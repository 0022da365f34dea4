# ==========================================================================
# test_flow.py
# Known-answer tests of the flow report parsers
# ==========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


# --------------------------------------------------------------------------
# Route violations
# --------------------------------------------------------------------------

def test_route_clean_reads_final_count_not_first_iteration():
    assert flow.parse_route_violations(CASES / "route_clean.json") == 0


def test_route_dirty_count():
    assert flow.parse_route_violations(CASES / "route_dirty.json") == 3


def test_route_metrics_without_final_count_fail():
    with pytest.raises(flow.FlowError, match="no count"):
        flow.parse_route_violations(CASES / "route_no_count.json")


def test_route_metrics_garbled_fail():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_route_violations(CASES / "route_garbled.json")


def test_route_metrics_missing_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_route_violations(tmp_path / "5_2_route.json")


# --------------------------------------------------------------------------
# DRC report
# --------------------------------------------------------------------------

def test_drc_report_counts_violations():
    assert flow.parse_drc_report(CASES / "drc_three.rpt") == 3


def test_drc_report_empty_is_clean():
    assert flow.parse_drc_report(CASES / "drc_empty.rpt") == 0


def test_drc_report_garbled_fail():
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.parse_drc_report(CASES / "drc_garbled.rpt")


def test_drc_report_missing_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_drc_report(tmp_path / "5_route_drc.rpt")


# --------------------------------------------------------------------------
# Corner slack
# --------------------------------------------------------------------------

def test_setup_worse_and_negative():
    slack = flow.parse_corner_slack(CASES / "corner_slow_setup_worse.rpt", "slow")
    assert slack == pytest.approx(-0.2130, abs=1e-6)


def test_hold_worse():
    slack = flow.parse_corner_slack(CASES / "corner_fast_hold_worse.rpt", "fast")
    assert slack == pytest.approx(0.1277, abs=1e-6)


def test_report_of_other_corner_fail():
    with pytest.raises(flow.FlowError, match="not the fast"):
        flow.parse_corner_slack(CASES / "corner_slow_setup_worse.rpt", "fast")


def test_untimed_slack_fail():
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.parse_corner_slack(CASES / "corner_slow_untimed.rpt", "slow")


def test_missing_hold_fail():
    with pytest.raises(flow.FlowError, match="no hold_slack"):
        flow.parse_corner_slack(CASES / "corner_fast_no_hold.rpt", "fast")


def test_garbled_slack_fail():
    with pytest.raises(flow.FlowError, match="unparsed line"):
        flow.parse_corner_slack(CASES / "corner_fast_garbled.rpt", "fast")


def test_missing_slack_report_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.parse_corner_slack(tmp_path / "corner_slow.rpt", "slow")
