import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import flow_run as f  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# routing violations

def test_clean_route_takes_the_last_count():
    assert f.route_violations(CASES / "flow_route_clean.log", CASES / "flow_route_drc_clean.rpt") == 0


def test_dirty_route_adds_the_last_antenna_count():
    violations = f.route_violations(CASES / "flow_route_dirty.log", CASES / "flow_route_drc_three.rpt")
    assert violations == 4


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(f.FlowError, match="lists 2 violations"):
        f.route_violations(CASES / "flow_route_dirty.log", CASES / "flow_route_drc_two.rpt")


def test_missing_antenna_check_fails():
    with pytest.raises(f.FlowError, match="antenna"):
        f.route_violations(CASES / "flow_route_no_antenna.log", CASES / "flow_route_drc_clean.rpt")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(f.FlowError, match="cannot read"):
        f.route_violations(CASES / "flow_route_clean.log", tmp_path / "5_route_drc.rpt")


def test_log_without_router_count_fails():
    with pytest.raises(f.FlowError, match="no violation count"):
        f.route_violations(CASES / "flow_slack_slow_worse.rpt", CASES / "flow_route_drc_clean.rpt")


# slack

def test_slow_corner_worse():
    slacks = f.corner_slacks(CASES / "flow_slack_slow_worse.rpt")
    assert slacks["slow", "max"] == pytest.approx(-0.125)
    assert slacks["fast", "min"] == pytest.approx(0.061)
    assert f.worst_slacks(slacks) == pytest.approx((-0.125, 0.042))


def test_fast_corner_worse():
    slacks = f.corner_slacks(CASES / "flow_slack_fast_worse.rpt")
    assert f.worst_slacks(slacks) == pytest.approx((-0.011, -0.042))


def test_garbled_slack_fails():
    with pytest.raises(f.FlowError, match="unreadable"):
        f.corner_slacks(CASES / "flow_slack_garbled.rpt")


def test_missing_corner_fails():
    with pytest.raises(f.FlowError, match="fast corner"):
        f.corner_slacks(CASES / "flow_slack_no_fast.rpt")


def test_untimed_group_fails():
    with pytest.raises(f.FlowError, match="unreadable"):
        f.corner_slacks(CASES / "flow_slack_untimed.rpt")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(f.FlowError, match="cannot read"):
        f.corner_slacks(tmp_path / "6_corner_slack.rpt")


# size

def test_size_from_metrics():
    area, cells, die_area = f.design_size(CASES / "flow_metrics.json")
    assert (area, cells, die_area) == (pytest.approx(7009.2), 429, pytest.approx(13172.5))


def test_metrics_without_cell_count_fail():
    with pytest.raises(f.FlowError, match="count__stdcell"):
        f.design_size(CASES / "flow_metrics_no_count.json")


def test_truncated_metrics_fail():
    with pytest.raises(f.FlowError, match="not JSON"):
        f.design_size(CASES / "flow_metrics_truncated.json")
