"""Figures from the flow's own reports and from the corner timing runs."""

import math
import re

# A slack this large means that no path was timed.
LARGEST_SLACK_NS = 1.0e5


def printed_figures(text, names):
    """Values printed once each as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{name} is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values[name] = value
    return values


def corner_slacks(text):
    """Setup and hold slack of one corner's timing run, in ns."""
    slacks = printed_figures(text, ["setup_slack_ns", "hold_slack_ns"])
    for name, value in slacks.items():
        if abs(value) >= LARGEST_SLACK_NS:
            raise ValueError(f"{name} of {value} ns: no constrained path")
    return slacks


def worst_slacks(corners):
    """Worst setup and hold slack over the corners' timing runs."""
    if not corners:
        raise ValueError("no corner was timed")
    slacks = [corner_slacks(text) for text in corners.values()]
    return {name: min(corner[name] for corner in slacks) for name in ("setup_slack_ns", "hold_slack_ns")}


def route_violations(log, report):
    """Violations left by the detailed router, from its DRC report, checked against its log."""
    if "Complete detail routing" not in log:
        raise ValueError("the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise ValueError("the router's log gives no violation count")

    listed = len(re.findall(r"^\s*violation type:", report, re.M))
    if report.strip() and listed == 0:
        raise ValueError("the DRC report lists no violation in a form that is known")
    if listed != int(counts[-1]):
        raise ValueError(f"the DRC report lists {listed} violations and the log {counts[-1]}")
    return listed
