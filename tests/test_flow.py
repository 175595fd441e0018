import os
import subprocess
import sys
from pathlib import Path

import pytest

from juris.flow import (ReportError, antenna_violations, corner_report, drc_markers, figures,
                        route_violations, worst_of)

CASES = Path(__file__).parent / "cases" / "flow"
ROOT = Path(__file__).resolve().parents[1]


def case(name):
    return (CASES / name).read_text()


def slack_logs(*order):
    return {corner: case(f"slack_{corner}.log") for corner in order}


# ROUTING

def test_clean_route_counts_the_last_pass():
    # passes of 70, 17, 1 and 0 violations, then two clean antenna checks
    log = case("route_clean.log")
    assert route_violations(log) == 0
    assert antenna_violations(log) == 0


def test_unfinished_route_matches_its_drc_report():
    # the router stopped after its first optimization pass, with 17 violations
    assert route_violations(case("route_unfinished.log")) == 17
    assert drc_markers(case("drc_unfinished.rpt")) == 17


def test_unfinished_route_is_counted():
    result = figures(case("route_unfinished.log"), case("drc_unfinished.rpt"), slack_logs("slow", "fast"))
    assert result["violations"] == 17


def test_route_log_without_counts_fails():
    with pytest.raises(ReportError):
        route_violations("[INFO DRT-0194] Start detail routing.\n")
    with pytest.raises(ReportError):
        antenna_violations(case("route_clean.log").replace("ANT-0002", "ANT-9999"))


def test_drc_report_that_disagrees_fails():
    with pytest.raises(ReportError):
        figures(case("route_unfinished.log"), "", slack_logs("slow", "fast"))


# SLACK

def test_corner_report():
    report = corner_report(case("slack_fast.log"))
    assert report == {"corner": "fast", "setup": pytest.approx(1.5448), "hold": pytest.approx(0.1839),
                      "electrical": 0}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_of_both_corners(order):
    # setup is worst at slow (0.9170 against 1.5448), hold at fast (0.1839 against 0.4340)
    result = figures(case("route_clean.log"), "", slack_logs(*order))
    assert result["violations"] == 0
    assert result["setup"] == pytest.approx(0.9170)
    assert result["hold"] == pytest.approx(0.1839)


def test_electrical_violations_are_counted():
    text = case("slack_slow.log").replace("max slew violation count 0", "max slew violation count 3")
    logs = {"slow": text, "fast": case("slack_fast.log")}
    assert figures(case("route_clean.log"), "", logs)["violations"] == 3


@pytest.mark.parametrize("garble", [
    lambda text: text.split("worst slack min")[0],
    lambda text: text.replace("worst slack max 1.5448", "worst slack max INF"),
    lambda text: text.replace("worst slack min 0.1839", "worst slack min 0.18x"),
    lambda text: text + "worst slack max 2.0000\n",
    lambda text: "",
])
def test_garbled_slack_log_fails(garble):
    with pytest.raises(ReportError):
        corner_report(garble(case("slack_fast.log")))


def test_slack_log_of_the_wrong_corner_fails():
    logs = {"slow": case("slack_fast.log"), "fast": case("slack_fast.log")}
    with pytest.raises(ReportError):
        figures(case("route_clean.log"), "", logs)


def test_missing_corner_fails():
    with pytest.raises(ReportError):
        figures(case("route_clean.log"), "", slack_logs("slow"))
    with pytest.raises(ReportError):
        worst_of([])


# COMMAND

def test_failed_flow_exits_non_zero(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path / "run"), "FLOW_HOME": str(tmp_path / "none")}
    done = subprocess.run([sys.executable, "-m", "juris.flow"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "violations =" not in done.stdout
