import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))

import run as flow

CASES = Path(__file__).resolve().parent / "cases"

# CASES
# flow_route_drc.rpt: detailed_route -droute_end_iter 1 on 5_1_grt.odb of this flow (9 violations)
# flow_route_metrics.json: 5_2_route.json of the full flow run, clean route
# flow_slack_fast.txt: flow/sta.tcl at the fast corner on 6_final.odb of the same run
DRC_REPORT = CASES / "flow_route_drc.rpt"
ROUTE_METRICS = CASES / "flow_route_metrics.json"
FAST_SLACK = CASES / "flow_slack_fast.txt"


# ROUTE VIOLATIONS
def test_drc_report_known_answer():
    assert flow.count_violations(DRC_REPORT.read_text()) == 9


def test_empty_report_is_clean():
    assert flow.count_violations("") == 0


def test_clean_route_agrees_with_metrics(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert flow.route_violations(report, ROUTE_METRICS) == 0


def test_report_and_metrics_disagree():
    with pytest.raises(flow.FlowError, match="9 violations"):
        flow.route_violations(DRC_REPORT, ROUTE_METRICS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", ROUTE_METRICS)


def test_metrics_without_count_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors__iter:0": 13}')
    with pytest.raises(flow.FlowError, match="drc_errors"):
        flow.route_violations(report, metrics)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("bbox = (25.8150, 21.9850)", "bbox = (25.8150 21.9850)"),
    lambda text: text.replace("\tsrcs: net:_21_\n", "srcs: net:_21_\n"),
    lambda text: text.rsplit("\tbbox", 1)[0],
    lambda text: text + "Segmentation fault\n",
    lambda text: "\tbbox = (1.0, 1.0) - (2.0, 2.0) on Layer Metal2\n" + text,
])
def test_garbled_report_fails(damage):
    with pytest.raises(flow.FlowError):
        flow.count_violations(damage(DRC_REPORT.read_text()))


# SLACK
def test_slack_known_answer():
    slack = flow.read_slack(FAST_SLACK.read_text())
    assert slack == {"setup": pytest.approx(9.4647), "hold": pytest.approx(0.1387)}
    assert flow.worst_slack(slack) == pytest.approx(0.1387)


def test_worst_of_setup_first():
    assert flow.worst_slack(flow.read_slack("setup_slack_ns = -0.5000\nhold_slack_ns = 0.2000\n")) == -0.5


def test_worst_of_hold_first():
    assert flow.worst_slack(flow.read_slack("hold_slack_ns = -0.1000\nsetup_slack_ns = 0.3000\n")) == -0.1


@pytest.mark.parametrize("text", [
    "setup_slack_ns = 9.4647\n",
    "setup_slack_ns = 9.4647\nhold_slack_ns = \n",
    "setup_slack_ns = 9.4647\nhold_slack_ns = 1e+30\n",
    "setup_slack_ns = nan\nhold_slack_ns = 0.1387\n",
    "setup_slack_ns = 9.4647\nhold_slack_ns = 0.1387\nError: sta.tcl, 12\n",
    "",
])
def test_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_slack(text)


def test_missing_slack_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_file(tmp_path / "slack.txt")
