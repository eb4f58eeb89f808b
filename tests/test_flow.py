import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import flow  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def slack_text():
    return (CASES / "flow_corner_slack.rpt").read_text()


def two_corners(slow_setup, slow_hold, fast_setup, fast_hold, first="slow"):
    blocks = {
        "slow": f"corner slow\nsetup_slack_ns {slow_setup}\nhold_slack_ns {slow_hold}\n",
        "fast": f"corner fast\nsetup_slack_ns {fast_setup}\nhold_slack_ns {fast_hold}\n",
    }
    second = "fast" if first == "slow" else "slow"
    return blocks[first] + blocks[second]


# SLACK
def test_known_report():
    slack = flow.parse_corner_slack(slack_text())
    assert slack["slow"]["setup_slack_ns"] == pytest.approx(10.4269)
    assert slack["fast"]["hold_slack_ns"] == pytest.approx(0.0916)
    assert flow.worst_slack(slack, "setup_slack_ns") == pytest.approx(10.4269)
    assert flow.worst_slack(slack, "hold_slack_ns") == pytest.approx(0.0916)


@pytest.mark.parametrize("first", ["slow", "fast"])
def test_worst_of_two_corners_in_both_orders(first):
    slack = flow.parse_corner_slack(two_corners(3.5, -0.02, 7.25, 0.31, first))
    assert flow.worst_slack(slack, "setup_slack_ns") == pytest.approx(3.5)
    assert flow.worst_slack(slack, "hold_slack_ns") == pytest.approx(-0.02)
    slack = flow.parse_corner_slack(two_corners(7.25, 0.31, 3.5, -0.02, first))
    assert flow.worst_slack(slack, "setup_slack_ns") == pytest.approx(3.5)
    assert flow.worst_slack(slack, "hold_slack_ns") == pytest.approx(-0.02)


def test_negative_slack_keeps_its_sign():
    slack = flow.parse_corner_slack(two_corners(-1.25, 0.2, 4.0, 0.3))
    assert flow.worst_slack(slack, "setup_slack_ns") == pytest.approx(-1.25)


def test_missing_corner_fails():
    text = "corner slow\nsetup_slack_ns 1.0\nhold_slack_ns 0.1\n"
    with pytest.raises(ValueError, match="fast"):
        flow.parse_corner_slack(text)


def test_missing_hold_fails():
    text = slack_text().replace("hold_slack_ns 0.0916\n", "")
    with pytest.raises(ValueError, match="hold_slack_ns of corner fast"):
        flow.parse_corner_slack(text)


@pytest.mark.parametrize("value", ["nan", "INF", "", "1.2ns"])
def test_garbled_value_fails(value):
    text = slack_text().replace("setup_slack_ns 10.4269", f"setup_slack_ns {value}")
    with pytest.raises(ValueError):
        flow.parse_corner_slack(text)


def test_unknown_line_fails():
    with pytest.raises(ValueError, match="not understood"):
        flow.parse_corner_slack(slack_text() + "worst slack max 10.43\n")


def test_empty_report_fails():
    with pytest.raises(ValueError):
        flow.parse_corner_slack("")


# ROUTE VIOLATIONS
def metrics_text():
    return (CASES / "flow_route_metrics.json").read_text()


def test_clean_route():
    assert flow.route_violations(metrics_text(), "") == 0


def test_listed_violations_count_when_metrics_say_fewer():
    assert flow.route_violations(metrics_text(), (CASES / "flow_route_drc.rpt").read_text()) == 2


def test_metric_count_used():
    text = metrics_text().replace('"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 7')
    assert flow.route_violations(text, "") == 7


def test_missing_route_metric_fails():
    text = metrics_text().replace('"detailedroute__route__drc_errors": 0,', "")
    with pytest.raises(ValueError, match="missing"):
        flow.route_violations(text, "")


@pytest.mark.parametrize("value", ['"0"', "-1", "0.5", "null"])
def test_garbled_route_metric_fails(value):
    text = metrics_text().replace('"detailedroute__route__drc_errors": 0', f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(ValueError):
        flow.route_violations(text, "")


def test_garbled_metrics_file_fails():
    with pytest.raises(ValueError):
        flow.route_violations("{ detailedroute", "")


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        flow.read_figures(tmp_path)
