"""Figures from the flow's reports."""

import math
import re
from pathlib import Path


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# Detailed-route DRC report
# An empty report means a clean route, so anything else must hold violation records.
def route_violations(text):
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if line.lstrip().startswith("violation type:"))
    if lines and count == 0:
        raise ReportError("the route report holds no violation records")
    return count


# Antenna check at the end of detailed routing
def antenna_violations(log):
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", log)
    if not found:
        raise ReportError("the route log has no antenna check")
    return int(found[-1])


# Worst slacks from timing.tcl
def slacks(text):
    values = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack_ns = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"expected one {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"unreadable {kind} slack {found[0]!r}") from None

        # OpenSTA reports about 1e30 when nothing is timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"no {kind} path was timed ({found[0]})")
        values[kind] = value
    return values


def worst(values):
    kind = min(values, key=values.get)
    return kind, values[kind]
