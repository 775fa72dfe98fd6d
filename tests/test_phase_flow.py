# Readers of the stock flow's reports for md_phase

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import phase_flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return CASES / f"phase_flow_{name}"


# detailed routing

def test_clean_route():
    assert phase_flow.route_violations(case("route.json"), case("drc_clean.rpt")) == 0


def test_route_with_violations():
    assert phase_flow.route_violations(case("route_two.json"), case("drc_two.rpt")) == 2


def test_report_against_metric():
    with pytest.raises(phase_flow.ReportError, match="lists 2 violations"):
        phase_flow.route_violations(case("route.json"), case("drc_two.rpt"))


def test_missing_violation_count():
    with pytest.raises(phase_flow.ReportError, match="has no detailedroute__route__drc_errors"):
        phase_flow.route_violations(case("route_missing.json"), case("drc_clean.rpt"))


def test_missing_drc_report(tmp_path):
    with pytest.raises(phase_flow.ReportError, match="is missing"):
        phase_flow.route_violations(case("route.json"), tmp_path / "5_route_drc.rpt")


def test_missing_metrics_file(tmp_path):
    with pytest.raises(phase_flow.ReportError, match="is missing"):
        phase_flow.metric(tmp_path / "5_2_route.json", "detailedroute__route__drc_errors")


def test_garbled_metrics_file(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 7.8')
    with pytest.raises(phase_flow.ReportError, match="can't be read"):
        phase_flow.metric(path, "finish__timing__setup__ws")


# the flow's own slack

def test_flow_slack():
    assert phase_flow.metric(case("report.json"), "finish__timing__setup__ws") == pytest.approx(7.8304)
    assert phase_flow.metric(case("report.json"), "finish__timing__hold__ws") == pytest.approx(0.266802)


def test_flow_slack_not_a_number():
    with pytest.raises(phase_flow.ReportError, match="not a number"):
        phase_flow.metric(case("report_bad.json"), "finish__timing__setup__ws")


def test_flow_slack_missing():
    with pytest.raises(phase_flow.ReportError, match="has no finish__timing__hold__ws"):
        phase_flow.metric(case("report_bad.json"), "finish__timing__hold__ws")


# one corner's timing

def test_corner_slack():
    values = phase_flow.sta_figures(case("sta_fast.txt").read_text())
    assert values == {"clocks": 1, "setup_slack_ns": pytest.approx(9.0356), "hold_slack_ns": pytest.approx(0.2746)}


def test_corner_without_clock():
    with pytest.raises(phase_flow.ReportError, match="no clock"):
        phase_flow.sta_figures(case("sta_no_clock.txt").read_text())


def test_corner_without_paths():
    with pytest.raises(phase_flow.ReportError, match="no path is timed"):
        phase_flow.sta_figures(case("sta_unconstrained.txt").read_text())


def test_corner_cut_short():
    with pytest.raises(phase_flow.ReportError, match="no hold_slack_ns"):
        phase_flow.sta_figures(case("sta_truncated.txt").read_text())


# the bench itself, short of running the flow

def test_bench_needs_flow(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    env["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "phase_flow.py")],
                          capture_output=True, text=True, env=env, timeout=60)
    assert done.returncode != 0
    assert done.stdout == ""
    assert "FLOW_HOME is not set" in done.stderr
