"""Figures of the logic's routed block from the flow's reports."""

import math
import re

from meas import MeasError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# a slack past this many ns means no path was timed
UNTIMED_NS = 1e6


def drc_violations(text):
    """Count of violations in a detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise MeasError(f"unexpected line in the DRC report: {line.strip()}")
    return count


def timing(text):
    """Antenna nets and the worst setup and hold slack in ns over the corners.

    Reads 'antenna_nets N' and 'slack CORNER setup|hold VALUE' lines, one for each corner and
    check; other lines are the tool's own and are skipped.
    """
    antennas = None
    slacks = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["antenna_nets"]:
            if len(fields) != 2 or not re.fullmatch(r"\d+", fields[1]):
                raise MeasError(f"cannot read '{line.strip()}'")
            if antennas is not None:
                raise MeasError("antenna_nets is printed twice")
            antennas = int(fields[1])
        elif fields[:1] == ["slack"]:
            if len(fields) != 4 or fields[1] not in CORNERS or fields[2] not in CHECKS:
                raise MeasError(f"cannot read '{line.strip()}'")
            key = (fields[1], fields[2])
            if key in slacks:
                raise MeasError(f"{key[0]} {key[1]} slack is printed twice")
            try:
                value = float(fields[3])
            except ValueError:
                raise MeasError(f"cannot read '{line.strip()}'") from None
            if not math.isfinite(value) or abs(value) > UNTIMED_NS:
                raise MeasError(f"{key[0]} {key[1]} slack {fields[3]}: no path is timed")
            slacks[key] = value
    if antennas is None:
        raise MeasError("no antenna_nets line")
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slacks]
    if missing:
        raise MeasError("no slack for " + ", ".join(missing))
    return {
        "antenna_nets": antennas,
        "setup_slack_ns": min(slacks[(c, "setup")] for c in CORNERS),
        "hold_slack_ns": min(slacks[(c, "hold")] for c in CORNERS),
    }
