import math
import re
from pathlib import Path

from measure import MeasureError
from measure.figures import worst

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
REPORTS = Path("reports/sky130hd/sequencer/base")
# OpenSTA's slack where no path is constrained
UNCONSTRAINED = 1e29

SLACK_LINE = re.compile(r"worst_slack (\w+) (\w+) (\S+)")
VIOLATIONS_LINE = re.compile(r"route_violations (\S+)")


def read_final_report(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    slacks, violations = {}, None
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        slack, count = SLACK_LINE.fullmatch(line), VIOLATIONS_LINE.fullmatch(line)
        if slack:
            corner, check, text = slack.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise MeasureError(f"{path}: line {number} names corner {corner!r} and check {check!r}, "
                                   f"expected one of {CORNERS} and {CHECKS}")
            if (corner, check) in slacks:
                raise MeasureError(f"{path}: {check} slack at {corner} given twice")
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}: line {number}: {text!r} is not a number") from None
            if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
                raise MeasureError(f"{path}: {check} slack at {corner} is {text}: no constrained path")
            slacks[corner, check] = value
        elif count:
            if violations is not None:
                raise MeasureError(f"{path}: route_violations given twice")
            if not count[1].isdigit():
                raise MeasureError(f"{path}: line {number}: {count[1]!r} is not a count")
            violations = int(count[1])
        else:
            raise MeasureError(f"{path}: line {number} is neither a slack nor a violation count: {line[:80]!r}")
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise MeasureError(f"{path}: no slack for {', '.join(missing)}")
    if violations is None:
        raise MeasureError(f"{path}: no route_violations line")
    return slacks, violations


def count_rule_violations(path):
    # the router's report: one 'violation type:' line, then its sources and box, for each violation
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    count = sum(line.startswith("violation type:") for line in lines)
    if lines and not count:
        raise MeasureError(f"{path}: text without a 'violation type:' line")
    return count


def measure(folder, figures):
    reports = Path(folder) / REPORTS
    slacks, violations = read_final_report(reports / "7_final.rpt")
    listed = count_rule_violations(reports / "7_final_drc.rpt")
    if listed != violations:
        raise MeasureError(f"{reports}: the rule check counts {violations} violations and its report lists {listed}")
    for check in CHECKS:
        figures.add(f"{check}_slack_ns", worst([slacks[corner, check] for corner in CORNERS], "min"))
    figures.add("route_violations", violations)
    for corner in CORNERS:
        for check in CHECKS:
            figures.add(f"{check}_slack_{corner}_ns", slacks[corner, check])
