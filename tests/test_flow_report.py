# ============================================================================
# test_flow_report.py     slack and violations read from the flow's reports
# ============================================================================
import json
from pathlib import Path

import pytest

from skavco import flow_report
from skavco.flow_report import ReportError


def judge_text(setup: float, hold: float, antennas: int = 0, endpoints: int = 17,
               checked: int = 1) -> str:
    return (f"Startpoint: count[0]\n  0.21 slack (MET)\n"
            f"judge setup_checked = {checked}\n"
            f"judge endpoints = {endpoints}\n"
            f"judge setup_ns = {setup:.4f}\n"
            f"judge hold_ns = {hold:.4f}\n"
            f"[INFO ANT-0002] Found {antennas} net violations.\n"
            f"judge antenna_violations = {antennas}\n")


def marker(kind: str = "Metal Spacing") -> str:
    return (f"violation type: {kind}\n"
            f"\tsrcs: net:count\\[2\\] net:clknet_0_refclk\n"
            f"\tbbox = (39.9400, 50.5000) - (40.2200, 50.7200) on Layer Metal2\n")


def write_run(out: Path, slow=(5.80, 0.37), fast=(6.07, 0.13), markers=0, metric=None,
              antennas=(0, 0)) -> Path:
    judge = out / "judge"
    judge.mkdir(parents=True)
    (judge / "slow_1p08V_125C.log").write_text(judge_text(*slow, antennas[0]))
    (judge / "fast_1p32V_m40C.log").write_text(judge_text(*fast, antennas[1]))
    reports = out / flow_report.REPORTS
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(marker() * markers)
    logs = out / flow_report.LOGS
    logs.mkdir(parents=True)
    count = markers if metric is None else metric
    (logs / "5_2_route.json").write_text(json.dumps({flow_report.ROUTE_METRIC: count}))
    return out


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
def test_judge_figures_read():
    figures = flow_report.read_judge(judge_text(5.8034, 0.3756, 2))
    assert figures == {"setup_checked": 1, "endpoints": 17, "setup_ns": 5.8034, "hold_ns": 0.3756,
                       "antenna_violations": 2}


@pytest.mark.parametrize("setup, hold, worst", [
    (5.80, 0.37, 0.37),
    (0.37, 5.80, 0.37),
    (-0.25, 0.12, -0.25),
    (0.12, -0.25, -0.25),
])
def test_worst_of_setup_and_hold(setup, hold, worst):
    assert flow_report.worst_slack(flow_report.read_judge(judge_text(setup, hold))) == worst


def test_judge_missing_figure_fails():
    text = judge_text(5.8, 0.37).replace("judge hold_ns = 0.3700\n", "")
    with pytest.raises(ReportError, match="hold_ns"):
        flow_report.read_judge(text)


def test_judge_garbled_value_fails():
    with pytest.raises(ReportError, match="not a number"):
        flow_report.read_judge(judge_text(5.8, 0.37).replace("0.3700", "0.37ns"))


def test_judge_garbled_line_fails():
    with pytest.raises(ReportError, match="unreadable"):
        flow_report.read_judge(judge_text(5.8, 0.37) + "judge hold_ns: 0.2\n")


def test_judge_unconstrained_slack_fails():
    with pytest.raises(ReportError, match="no constrained path"):
        flow_report.read_judge(judge_text(1e30, 0.37))


def test_judge_unconstrained_endpoints_fail():
    with pytest.raises(ReportError, match="check_setup"):
        flow_report.read_judge(judge_text(5.8, 0.37, checked=0))


def test_judge_without_endpoints_fails():
    with pytest.raises(ReportError, match="endpoint"):
        flow_report.read_judge(judge_text(5.8, 0.37, endpoints=0))


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
def test_route_markers_counted():
    assert flow_report.count_route_drc("") == 0
    assert flow_report.count_route_drc(marker() * 3 + marker("Short")) == 4


def test_route_report_garbled_fails():
    with pytest.raises(ReportError, match="unreadable"):
        flow_report.count_route_drc(marker() + "14 violations left\n")


def test_route_metric_missing_fails():
    with pytest.raises(ReportError, match=flow_report.ROUTE_METRIC):
        flow_report.read_route_metric(json.dumps({"detailedroute__route__wirelength": 310}))


def test_route_metric_garbled_fails():
    with pytest.raises(ReportError, match="JSON"):
        flow_report.read_route_metric('{"detailedroute__route__drc_errors": ')


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
def test_run_figures(tmp_path, capsys):
    out = write_run(tmp_path, slow=(5.80, 0.37), fast=(6.07, 0.13), markers=2,
                    antennas=(1, 1))
    assert flow_report.main([str(out)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "slack_slow_ns = 0.3700", "slack_fast_ns = 0.1300", "violations = 3"]


def test_run_corners_not_swapped(tmp_path):
    result = flow_report.figures(write_run(tmp_path, slow=(-0.40, 0.50), fast=(3.0, 0.02)))
    assert result["slack_slow_ns"] == -0.40
    assert result["slack_fast_ns"] == 0.02


def test_run_missing_corner_fails(tmp_path, capsys):
    out = write_run(tmp_path)
    (out / "judge" / "fast_1p32V_m40C.log").unlink()
    assert flow_report.main([str(out)]) == 1
    assert "fast_1p32V_m40C.log" in capsys.readouterr().out


def test_run_missing_drc_report_fails(tmp_path):
    out = write_run(tmp_path)
    (out / flow_report.REPORTS / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError, match="5_route_drc.rpt"):
        flow_report.figures(out)


def test_run_disagreeing_counts_fail(tmp_path):
    with pytest.raises(ReportError, match="counts 0"):
        flow_report.figures(write_run(tmp_path, markers=1, metric=0))
