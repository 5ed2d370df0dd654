import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

CHECKS = (ROOT / "tests" / "cases" / "flow_corner_checks.rpt").read_text()
ROUTE = json.loads((ROOT / "tests" / "cases" / "flow_route.json").read_text())


def test_known_slacks():
    assert run_flow.corner_slacks(CHECKS) == {
        ("setup", "slow"): 73.6773,
        ("hold", "slow"): 0.3235,
        ("setup", "fast"): 74.3319,
        ("hold", "fast"): 0.0962,
    }
    assert run_flow.worst_slacks(CHECKS) == {"setup": 73.6773, "hold": 0.0962}


def test_worst_corner_in_either_order():
    swapped = CHECKS.replace("== setup slow", "== setup tmp").replace("== setup fast", "== setup slow")
    swapped = swapped.replace("== setup tmp", "== setup fast")
    swapped = swapped.replace("== hold slow", "== hold tmp").replace("== hold fast", "== hold slow")
    swapped = swapped.replace("== hold tmp", "== hold fast")
    assert run_flow.corner_slacks(swapped)[("setup", "fast")] == 73.6773
    assert run_flow.corner_slacks(swapped)[("hold", "slow")] == 0.0962
    assert run_flow.worst_slacks(swapped) == {"setup": 73.6773, "hold": 0.0962}


def test_violated_slack_is_negative():
    text = CHECKS.replace("0.0962   slack (MET)", "-0.0421   slack (VIOLATED)")
    assert run_flow.worst_slacks(text)["hold"] == -0.0421


def test_missing_corner_fails():
    text = CHECKS[: CHECKS.index("== hold fast")]
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    CHECKS.replace("0.3235   slack (MET)", "0.3235   slack"),
    CHECKS.replace("0.3235   slack (MET)", "n/a   slack (MET)"),
    CHECKS.replace("== hold slow", "== hold slow\nNo paths found."),
    CHECKS + "== hold fast\n             0.5000   slack (MET)\n",
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slacks(text)


def test_known_route_violations():
    assert run_flow.route_violations(ROUTE) == 0
    assert run_flow.route_violations({**ROUTE, "detailedroute__route__drc_errors": 7}) == 7
    assert run_flow.route_violations({**ROUTE, "detailedroute__antenna__violating__nets": 2}) == 2


@pytest.mark.parametrize("metrics", [
    {},
    {key: value for key, value in ROUTE.items() if key != "detailedroute__route__drc_errors"},
    {**ROUTE, "detailedroute__route__drc_errors": "N/A"},
    {**ROUTE, "detailedroute__route__drc_errors": 1.5},
])
def test_garbled_route_metrics_fail(metrics):
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations(metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.ReportError):
        run_flow.read_text(tmp_path / "6_corner_checks.rpt")
    (tmp_path / "5_2_route.json").write_text("{\"detailedroute__route__drc_errors\": ")
    with pytest.raises(run_flow.ReportError):
        run_flow.read_metrics(tmp_path / "5_2_route.json")
