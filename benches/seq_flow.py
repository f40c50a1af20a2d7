"""Route violations and worst slack of the wake sequencer's run through the stock flow."""

import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE_PATH = Path("ihp-sg13g2") / "wake_sequencer" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The per-corner report has four decimals and the flow's metrics six significant digits, so the
# two worsts may differ by 1 ps or by 1e-5 of the value, whichever is larger.
AGREEMENT_NS = 1e-3
AGREEMENT_RELATIVE = 1e-5

VIOLATION_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTING_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
SLACK_LINE = re.compile(r"^(\S+) (setup|hold) (-?\d+(?:\.\d+)?) (\S+)$")


def route_violations(log_text, drc_report_text):
    """Violations left by the detailed router, from its log, checked against its report."""
    for line in log_text.splitlines():
        if "DRT-0199" in line and not VIOLATION_COUNT.match(line):
            raise ValueError(f"unparsed line of the detailed router's log: {line!r}")
    counts = list(VIOLATION_COUNT.finditer(log_text))
    if not counts:
        raise ValueError("the detailed router's log has no violation count")
    last = counts[-1]
    if not ROUTING_DONE.search(log_text, last.end()):
        raise ValueError("the detailed router did not complete after its last count")
    violations = int(last.group(1))

    listed = sum(1 for line in drc_report_text.splitlines() if line.startswith("violation type:"))
    if listed != violations:
        raise ValueError(f"the router's log counts {violations} violations and its report lists {listed}")
    return violations


def corner_slack(report_text):
    """Worst slack for each corner and check, keyed by (corner, check), in ns."""
    slack = {}
    for number, line in enumerate(report_text.splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed line {number} of the slack report: {line!r}")
        corner, check, value, _ = match.groups()
        if corner not in CORNERS:
            raise ValueError(f"unknown corner {corner!r} on line {number} of the slack report")
        if (corner, check) in slack:
            raise ValueError(f"{check} at {corner} appears twice in the slack report")
        slack[corner, check] = float(value)

    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise ValueError("the slack report lacks " + ", ".join(missing))
    return slack


def worst_slack(slack, check):
    return min(slack[corner, check] for corner in CORNERS)


def metric(metrics_text, key):
    try:
        value = json.loads(metrics_text)[key]
    except json.JSONDecodeError as error:
        raise ValueError(f"the final metrics are not JSON: {error}") from None
    except KeyError:
        raise ValueError(f"the final metrics lack {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"the final metrics give {key} as {value!r}")
    return float(value)


def agree(worst, flow_worst):
    return abs(worst - flow_worst) <= max(AGREEMENT_NS, AGREEMENT_RELATIVE * abs(flow_worst))


def figures(work):
    """The three figures from the flow's folder."""
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH
    violations = route_violations(
        (logs / "5_2_route.log").read_text(), (reports / "5_route_drc.rpt").read_text()
    )

    slack = corner_slack((reports / "6_corner_slack.rpt").read_text())
    metrics_text = (logs / "6_report.json").read_text()
    result = {"route_violations": violations}
    for check in CHECKS:
        worst = worst_slack(slack, check)
        flow_worst = metric(metrics_text, f"finish__timing__{check}__ws")
        if not agree(worst, flow_worst):
            raise ValueError(
                f"worst {check} slack is {worst} ns over the corners and {flow_worst} ns in the flow's metrics"
            )
        result[f"{check}_slack_ns"] = worst
    return result


def summary(work):
    """Cell count without fill and run time, for the flow target."""
    cells = metric((work / "logs" / STAGE_PATH / "6_report.json").read_text(), "finish__design__instance__count__stdcell")
    elapsed = (work / "elapsed_s").read_text().strip()
    if not elapsed.isdigit():
        raise ValueError(f"the run time {elapsed!r} is not a number of seconds")
    return {"cells": int(cells), "run_time_s": int(elapsed)}


def main(arguments):
    show_summary = "--summary" in arguments
    folders = [argument for argument in arguments if argument != "--summary"]
    work = Path(folders[0]) if folders else ROOT / "build" / "flow"
    values = figures(work)
    if show_summary:
        values.update(summary(work))
    for name, value in values.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"seq_flow: {error}")
