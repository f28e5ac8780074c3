import json
from pathlib import Path

import pytest

from benches.flow import floor_ns, route_violations, worst_slack

CASES = Path(__file__).parent / "cases"
METRICS = (CASES / "flow_route_metrics.json").read_text()
DRC_REPORT = (CASES / "flow_route_drc.rpt").read_text()
SLACK_LOG = (CASES / "flow_slack_fast.log").read_text()


def metrics_with(**values):
    metrics = json.loads(METRICS)
    metrics.update({f"detailedroute__{key}": value for key, value in values.items()})
    return json.dumps(metrics)


def test_clean_route():
    assert route_violations(METRICS, "") == 0


def test_violations_counted_from_metrics_and_report():
    assert route_violations(metrics_with(route__drc_errors=4), DRC_REPORT) == 4
    assert route_violations(metrics_with(route__drc_errors=4, antenna__violating__nets=2), DRC_REPORT) == 6


def test_report_and_metrics_that_disagree_fail():
    with pytest.raises(ValueError, match="lists 4"):
        route_violations(METRICS, DRC_REPORT)


def test_missing_or_garbled_route_metrics_fail():
    metrics = json.loads(METRICS)
    del metrics["detailedroute__route__drc_errors"]
    with pytest.raises(ValueError, match="missing"):
        route_violations(json.dumps(metrics), "")
    with pytest.raises(ValueError, match="not a count"):
        route_violations(metrics_with(route__drc_errors="0"), "")
    with pytest.raises(ValueError):
        route_violations(METRICS[: len(METRICS) // 2], "")


def test_slack_of_a_session():
    assert worst_slack(SLACK_LOG) == pytest.approx(0.19587507170653162)


@pytest.mark.parametrize("setup, hold, worst", [("2.5", "0.3", 0.3), ("-0.2", "0.3", -0.2)])
def test_worst_of_setup_and_hold(setup, hold, worst):
    text = f"timing_setup_clean 1\nworst_setup_slack_ns {setup}\nworst_hold_slack_ns {hold}\n"
    assert worst_slack(text) == pytest.approx(worst)
    swapped = f"timing_setup_clean 1\nworst_hold_slack_ns {hold}\nworst_setup_slack_ns {setup}\n"
    assert worst_slack(swapped) == pytest.approx(worst)


@pytest.mark.parametrize("old, new", [
    ("worst_hold_slack_ns 0.19587507170653162\n", ""),
    ("worst_hold_slack_ns 0.19587507170653162", "worst_hold_slack_ns 0.1958x"),
    ("worst_hold_slack_ns 0.19587507170653162", "worst_hold_slack_ns 1e+30"),
    ("worst_setup_slack_ns 9.014499624133984", "worst_setup_slack_ns nan"),
    ("worst_setup_slack_ns 9.014499624133984", "worst_hold_slack_ns 9.014499624133984"),
    ("timing_setup_clean 1", "timing_setup_clean 0"),
    ("timing_setup_clean 1\n", ""),
])
def test_missing_or_garbled_slack_fails(old, new):
    assert old in SLACK_LOG
    with pytest.raises(ValueError):
        worst_slack(SLACK_LOG.replace(old, new))


def test_small_negative_slack_stays_negative():
    assert floor_ns(-0.0004) == -0.001
    assert floor_ns(0.1959) == 0.195
