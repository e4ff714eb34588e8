from __future__ import annotations

import math
import re

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LIMIT_NS = 1e6  # OpenSTA reports 1e30 where a check has no path

FIGURE_LINE = re.compile(r"^figure\s")
SLACK_LINE = re.compile(r"^figure (setup|hold) (slow|fast) (\S+)$")
ANTENNA_LINE = re.compile(r"^figure antenna_nets (\d+)$")
ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(ValueError):
    pass


# MEASUREMENT LOG

def read_measurement(text: str) -> tuple[dict[str, dict[str, float]], int]:
    """Slack per check and corner, and the antenna count, from the lines that start with 'figure'."""
    slack: dict[str, dict[str, float]] = {check: {} for check in CHECKS}
    antenna = None

    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not FIGURE_LINE.match(line):
            continue

        match = SLACK_LINE.match(line)
        if match:
            check, corner, value = match.groups()
            try:
                slack_ns = float(value)
            except ValueError:
                raise FlowError(f"line {number}: slack is not a number: {line!r}") from None
            if not math.isfinite(slack_ns) or abs(slack_ns) >= SLACK_LIMIT_NS:
                raise FlowError(f"line {number}: no timed path behind {check} at {corner}: {line!r}")
            if corner in slack[check]:
                raise FlowError(f"line {number}: {check} slack at {corner} given twice")
            slack[check][corner] = slack_ns
            continue

        match = ANTENNA_LINE.match(line)
        if match:
            if antenna is not None:
                raise FlowError(f"line {number}: antenna count given twice")
            antenna = int(match.group(1))
            continue

        raise FlowError(f"line {number}: unreadable figure: {line!r}")

    for check in CHECKS:
        missing = [corner for corner in CORNERS if corner not in slack[check]]
        if missing:
            raise FlowError(f"no {check} slack at {', '.join(missing)}")
    if antenna is None:
        raise FlowError("no antenna count")
    return slack, antenna


# DETAILED ROUTER LOG

def read_route_violations(text: str) -> int:
    """The router's last violation count, once it has reported completion."""
    if not ROUTE_DONE.search(text):
        raise FlowError("detailed routing did not complete")
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise FlowError("no violation count from the detailed router")
    return int(counts[-1])


# FIGURES

def flow_figures(measurement: str, route_log: str) -> dict[str, float]:
    slack, antenna = read_measurement(measurement)
    return {
        "setup_slack_ns": min(slack["setup"].values()),
        "hold_slack_ns": min(slack["hold"].values()),
        "route_violations": read_route_violations(route_log) + antenna,
    }
