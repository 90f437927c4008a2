import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))

import gloss_flow as flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as text:
        return text.read()


def paths(report):
    head, *rest = report.split("Startpoint:")
    return head, ["Startpoint:" + path for path in rest]


def swapped(report):
    head, found = paths(report)
    return head + "".join(reversed(found))


# routing

def test_route_reads_the_last_count_before_completion():
    assert flow.route_violations(case("flow_route.log"), case("flow_route.json")) == 3


def test_clean_route_reads_zero():
    log = case("flow_route.log").replace("= 3.", "= 0.")
    metrics = case("flow_route.json").replace('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 0')
    assert flow.route_violations(log, metrics) == 0


def test_unfinished_route_fails():
    log = case("flow_route.log").replace(flow.ROUTE_DONE, "")
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, case("flow_route.json"))


def test_log_without_count_fails():
    log = "\n".join(line for line in case("flow_route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.ReportError):
        flow.route_violations(log, case("flow_route.json"))


@pytest.mark.parametrize("metrics", [
    '{"detailedroute__route__drc_errors": 4}',
    '{"detailedroute__route__drc_errors": "3"}',
    '{"detailedroute__route__drc_errors__iter:2": 3}',
    '{"detailedroute__route__drc_errors": 3',
    "",
])
def test_metrics_that_disagree_or_are_garbled_fail(metrics):
    with pytest.raises(flow.ReportError):
        flow.route_violations(case("flow_route.log"), metrics)


# slack

def test_setup_known_answer():
    assert flow.worst_slack(case("flow_setup_slow.rpt"), "max") == pytest.approx(64.3110, abs=1e-9)


def test_hold_violation_reads_negative():
    assert flow.worst_slack(case("flow_hold_fast.rpt"), "min") == pytest.approx(-0.1231, abs=1e-9)


@pytest.mark.parametrize("name, path_type, worst", [
    ("flow_setup_slow.rpt", "max", 64.3110),
    ("flow_hold_fast.rpt", "min", -0.1231),
])
def test_worst_of_unequal_paths_in_both_orders(name, path_type, worst):
    report = case(name)
    assert flow.worst_slack(report, path_type) == pytest.approx(worst, abs=1e-9)
    assert flow.worst_slack(swapped(report), path_type) == pytest.approx(worst, abs=1e-9)


def test_worst_follows_the_values_not_the_position():
    report = case("flow_setup_slow.rpt").replace("69.3063   slack (MET)", "12.5000   slack (MET)")
    assert flow.worst_slack(report, "max") == pytest.approx(12.5, abs=1e-9)
    assert flow.worst_slack(swapped(report), "max") == pytest.approx(12.5, abs=1e-9)


def test_violation_rounded_to_zero_stays_negative():
    report = case("flow_hold_fast.rpt").replace("-0.1231   slack (VIOLATED)", "-0.0000   slack (VIOLATED)")
    slack = flow.worst_slack(report, "min")
    assert slack < 0
    assert slack == pytest.approx(-1e-4, rel=1e-9)


def test_setup_report_read_as_hold_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slack(case("flow_setup_slow.rpt"), "min")


@pytest.mark.parametrize("garble", [
    lambda report: "",
    lambda report: "No paths found.\n",
    lambda report: report.replace("64.3110   slack (MET)", ""),
    lambda report: report.replace("64.3110   slack (MET)", "nan   slack (MET)"),
    lambda report: report.replace("64.3110   slack (MET)", "64,3110   slack (MET)"),
    lambda report: report.replace("64.3110   slack (MET)", "-64.3110   slack (MET)"),
    lambda report: report.replace("Path Type: max\n", "", 1),
    lambda report: report[:report.rindex("slack (MET)")],
])
def test_garbled_report_fails(garble):
    with pytest.raises(flow.ReportError):
        flow.worst_slack(garble(case("flow_setup_slow.rpt")), "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(str(tmp_path / "setup_slow.rpt"))


# the script

def test_failed_flow_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "work"))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "gloss_flow.py")],
                          capture_output=True, text=True, env=environment)
    assert done.returncode != 0
    assert "=" not in done.stdout
