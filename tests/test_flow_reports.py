from pathlib import Path

import pytest

from pllmeas import flow_reports

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = ["slow", "fast"]


# detailed router

def test_clean_route_report_counts_zero():
    assert flow_reports.route_violations(CASES / "route_drc_clean.rpt") == 0


def test_route_report_counts_each_violation():
    assert flow_reports.route_violations(CASES / "route_drc_three.rpt") == 3


@pytest.mark.parametrize("name, message", [
    ("route_drc_truncated.rpt", "no bbox"),
    ("route_drc_garbled_box.rpt", "garbled bbox"),
    ("route_drc_log_line.rpt", "not a violation entry"),
    ("route_drc_nowhere.rpt", "cannot read"),
])
def test_bad_route_report_fails(name, message):
    with pytest.raises(ValueError, match=message):
        flow_reports.route_violations(CASES / name)


# KLayout DRC

def test_clean_drc_database_counts_zero():
    assert flow_reports.drc_violations(CASES / "drc_clean.lyrdb") == 0


def test_drc_database_counts_each_marker():
    assert flow_reports.drc_violations(CASES / "drc_two.lyrdb") == 2


@pytest.mark.parametrize("name, message", [
    ("drc_truncated.lyrdb", "not a report database"),
    ("drc_not_supported.lyrdb", "not a report database"),
    ("drc_nowhere.lyrdb", "cannot read"),
])
def test_bad_drc_database_fails(name, message):
    with pytest.raises(ValueError, match=message):
        flow_reports.drc_violations(CASES / name)


# slack by corner

@pytest.mark.parametrize("name", ["corner_slack.rpt", "corner_slack_fast_first.rpt"])
def test_corner_slack_in_either_order(name):
    slacks = flow_reports.corner_slack(CASES / name, CORNERS)
    assert slacks == {"slow": {"max": 4.9571, "min": 0.3320}, "fast": {"max": 6.4830, "min": 0.1237}}
    assert flow_reports.worst_slack(slacks, "slow") == 0.3320
    assert flow_reports.worst_slack(slacks, "fast") == 0.1237


def test_worst_slack_takes_setup_when_it_is_lower():
    slacks = {"slow": {"max": -0.25, "min": 0.4}, "fast": {"min": -0.05, "max": 0.3}}
    assert flow_reports.worst_slack(slacks, "slow") == -0.25
    assert flow_reports.worst_slack(slacks, "fast") == -0.05


@pytest.mark.parametrize("name, message", [
    ("corner_slack_no_fast.rpt", "corner fast is missing"),
    ("corner_slack_no_hold.rpt", "no min slack"),
    ("corner_slack_unconstrained.rpt", "no constrained max path"),
    ("corner_slack_garbled.rpt", "unexpected line"),
    ("corner_slack_nowhere.rpt", "cannot read"),
])
def test_bad_corner_slack_fails(name, message):
    with pytest.raises(ValueError, match=message):
        flow_reports.corner_slack(CASES / name, CORNERS)


def test_corner_slack_fails_on_a_corner_not_asked_for():
    with pytest.raises(ValueError, match="unexpected corners"):
        flow_reports.corner_slack(CASES / "corner_slack.rpt", ["slow"])


# power

@pytest.mark.parametrize("name", ["finish_power.rpt", "finish_power_fast_first.rpt"])
def test_power_by_corner_in_either_order(name):
    power = flow_reports.corner_power(CASES / name, CORNERS)
    assert power == {"slow": 1.06e-3, "fast": 1.54e-3}
    assert max(power.values()) == 1.54e-3


@pytest.mark.parametrize("name, message", [
    ("finish_power_cut.rpt", "no total power at corner fast"),
    ("finish_power_garbled.rpt", "garbled total line"),
    ("corner_slack.rpt", "no report_power section"),
    ("finish_power_nowhere.rpt", "cannot read"),
])
def test_bad_power_report_fails(name, message):
    with pytest.raises(ValueError, match=message):
        flow_reports.corner_power(CASES / name, CORNERS)


# area

def test_cell_area():
    assert flow_reports.cell_area(CASES / "finish_metrics.json") == 13305.3


@pytest.mark.parametrize("name, message", [
    ("finish_metrics_no_area.json", "no positive"),
    ("finish_metrics_truncated.json", "not JSON"),
    ("finish_metrics_nowhere.json", "cannot read"),
])
def test_bad_metrics_fail(name, message):
    with pytest.raises(ValueError, match=message):
        flow_reports.cell_area(CASES / name)
