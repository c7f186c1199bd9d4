# ============================================================================
# flow_report.py          slack and violations of the routed sequencer
# ============================================================================
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

RESULTS       = "results/ihp-sg13g2/sequencer/base"
REPORTS       = "reports/ihp-sg13g2/sequencer/base"
LOGS          = "logs/ihp-sg13g2/sequencer/base"
CORNERS       = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
JUDGE_FIGURES = ("setup_checked", "endpoints", "setup_ns", "hold_ns", "antenna_violations")
# OpenSTA reports a slack of 1e30 where no path is constrained.
SLACK_LIMIT_NS = 1e6
ROUTE_METRIC  = "detailedroute__route__drc_errors"


class ReportError(ValueError):
    """A flow report that is missing, incomplete or unreadable."""


# ----------------------------------------------------------------------------
# One corner's timing
# ----------------------------------------------------------------------------
def read_judge(text: str, source: str = "judge log") -> dict[str, float]:
    """Figures printed by flow/judge.tcl as 'judge NAME = VALUE'."""
    figures: dict[str, float] = {}
    for line in text.splitlines():
        if not line.startswith("judge "):
            continue
        match = re.fullmatch(r"judge (\w+) = (\S+)", line.strip())
        if not match:
            raise ReportError(f"{source}: unreadable line {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ReportError(f"{source}: {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise ReportError(f"{source}: {name} = {value!r} is not a number") from None

    missing = [name for name in JUDGE_FIGURES if name not in figures]
    if missing:
        raise ReportError(f"{source}: no {', '.join(missing)}")
    for name in ("setup_ns", "hold_ns"):
        if not math.isfinite(figures[name]) or abs(figures[name]) >= SLACK_LIMIT_NS:
            raise ReportError(f"{source}: {name} = {figures[name]} means no constrained path")
    if figures["setup_checked"] != 1:
        raise ReportError(f"{source}: check_setup found unclocked or unconstrained points")
    if figures["endpoints"] < 1:
        raise ReportError(f"{source}: no timing endpoint")
    count = figures["antenna_violations"]
    if count < 0 or count != int(count):
        raise ReportError(f"{source}: antenna count {count} is not a count")
    return figures


def worst_slack(figures: dict[str, float]) -> float:
    return min(figures["setup_ns"], figures["hold_ns"])


# ----------------------------------------------------------------------------
# Detailed-route violations
# ----------------------------------------------------------------------------
DRC_LINE = re.compile(r"(violation type:|srcs:|bbox =|comment:|congestion information:)")


def count_route_drc(text: str, source: str = "route DRC report") -> int:
    """Number of markers in a detailed-route DRC report; an empty report is clean."""
    count = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if not DRC_LINE.match(stripped):
            raise ReportError(f"{source}: unreadable line {line!r}")
        if stripped.startswith("violation type:"):
            count += 1
    return count


def read_route_metric(text: str, source: str = "route metrics") -> int:
    try:
        value = json.loads(text)[ROUTE_METRIC]
    except (json.JSONDecodeError, TypeError) as error:
        raise ReportError(f"{source}: not readable JSON ({error})") from None
    except KeyError:
        raise ReportError(f"{source}: no {ROUTE_METRIC}") from None
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{source}: {ROUTE_METRIC} = {value!r} is not a count")
    return value


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(out: Path) -> dict[str, float]:
    judged = {}
    for corner, liberty in CORNERS.items():
        path = out / "judge" / f"{liberty}.log"
        judged[corner] = read_judge(read_text(path), str(path))

    report = out / REPORTS / "5_route_drc.rpt"
    metrics = out / LOGS / "5_2_route.json"
    markers = count_route_drc(read_text(report), str(report))
    metric = read_route_metric(read_text(metrics), str(metrics))
    if markers != metric:
        raise ReportError(f"{report} lists {markers} violations, {metrics} counts {metric}")

    antennas = max(int(judged[c]["antenna_violations"]) for c in CORNERS)
    return {
        "slack_slow_ns": worst_slack(judged["slow"]),
        "slack_fast_ns": worst_slack(judged["fast"]),
        "violations": markers + antennas,
    }


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1:
        print("usage: python3 -m skavco.flow_report OUTPUT_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(Path(args[0]))
    except ReportError as error:
        print(f"error: {error}")
        return 1
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
