import pathlib
import subprocess
import sys

import pytest

import flow_figures

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = CASES.parent.parent / "scripts" / "flow_figures.py"


def case(name):
    return (CASES / name).read_text()


def test_violations_of_a_known_route():
    assert flow_figures.violations(case("flow_route.txt"), case("flow_drc.rpt")) == 3


def test_a_clean_route_reads_zero():
    log = case("flow_route.txt").replace("Number of violations = 2.", "Number of violations = 0.")
    log = log.replace("Found 1 net violations", "Found 0 net violations")
    assert flow_figures.violations(log, "") == 0


def test_slacks_of_a_known_report():
    assert flow_figures.slacks(case("flow_sta_slow.txt")) == (4.7567, 0.1124)


def test_worst_of_two_corners_in_either_order():
    slow = case("flow_sta_slow.txt")
    fast = case("flow_sta_fast.txt").replace("worst slack min 0.2019", "worst slack min 0.0500")
    assert flow_figures.worst([slow, fast]) == (4.7567, 0.05)
    assert flow_figures.worst([fast, slow]) == (4.7567, 0.05)
    negative = slow.replace("worst slack max 4.7567", "worst slack max -1.2500")
    assert flow_figures.worst([fast, negative]) == (-1.25, 0.05)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("worst slack min 0.1124", ""),
    lambda text: text.replace("worst slack max 4.7567", "worst slack max INF"),
    lambda text: text.replace("worst slack max 4.7567", "worst slack max 4.75.67"),
    lambda text: text + "Warning: There are 2 unconstrained endpoints.\n",
    lambda text: "",
])
def test_a_garbled_timing_report_fails(garble):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.worst([garble(case("flow_sta_slow.txt")), case("flow_sta_fast.txt")])


def test_a_route_log_and_report_that_disagree_fail():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.violations(case("flow_route.txt"), "")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.violations(case("flow_route.txt").replace("[INFO DRT-0199]", "[INFO DRT-0000]"), case("flow_drc.rpt"))
    with pytest.raises(flow_figures.ReportError):
        flow_figures.violations(case("flow_route.txt"), "corrupt\n")


def test_a_missing_report_fails(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, "--route-log", CASES / "flow_route.txt", "--drc", CASES / "flow_drc.rpt",
                             CASES / "flow_sta_slow.txt", tmp_path / "sta_fast.log"], capture_output=True, text=True)
    assert result.returncode != 0 and "no such report" in result.stderr and "setup_slack_ns" not in result.stdout
