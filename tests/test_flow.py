import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_setup_slack_from_slow_session():
    assert run.worst_slack(case("timing_slow.log"), "max") == pytest.approx(0.4022)


def test_hold_slack_from_fast_session():
    assert run.worst_slack(case("timing_fast.log"), "min") == pytest.approx(0.1188)


@pytest.mark.parametrize("text", [
    "worst slack max 0.4022\nworst slack min -0.0315\n",
    "worst slack min -0.0315\nworst slack max 0.4022\n",
])
def test_each_check_reads_its_own_line(text):
    assert run.worst_slack(text, "max") == pytest.approx(0.4022)
    assert run.worst_slack(text, "min") == pytest.approx(-0.0315)


@pytest.mark.parametrize("text, check", [
    ("", "max"),
    ("worst slack min 0.1188\n", "max"),
    ("worst slack max 0.4022\n", "min"),
    ("worst slack min INF\n", "min"),
    ("worst slack min -1e+30\n", "min"),
    ("worst slack min 0.12.3\n", "min"),
    ("worst slack min\n", "min"),
    ("worst slack min 0.1188\nworst slack min 0.2000\n", "min"),
    ("[WARNING STA-0363] pin 'gap_reg/CLK' not found.\nworst slack min 0.1188\n", "min"),
    ("[ERROR STA-0130] pin  not found.\nworst slack min 0.1188\n", "min"),
    ("Error: timing.tcl, 26 no timed path from range\nworst slack min 0.1188\n", "min"),
])
def test_missing_or_garbled_slack_fails(text, check):
    with pytest.raises(run.FlowError):
        run.worst_slack(text, check)


def test_clean_route():
    assert run.route_violations(case("route_clean.json"), "") == 0


def test_route_with_violations():
    assert run.route_violations(case("route_two.json"), case("route_two.rpt")) == 2


@pytest.mark.parametrize("metrics, report", [
    ("route_clean.json", "route_two.rpt"),
    ("route_two.json", None),
])
def test_route_report_and_metrics_disagree(metrics, report):
    with pytest.raises(run.FlowError):
        run.route_violations(case(metrics), case(report) if report else "")


@pytest.mark.parametrize("metrics", [
    "",
    "{\"detailedroute__route__drc_errors\": ",
    "[0]",
    "{\"detailedroute__route__drc_errors__iter:1\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\"}",
    "{\"detailedroute__route__drc_errors\": 0.0}",
    "{\"detailedroute__route__drc_errors\": false}",
    "{\"detailedroute__route__drc_errors\": -1}",
])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(run.FlowError):
        run.route_violations(metrics, "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(tmp_path / "5_route_drc.rpt")
