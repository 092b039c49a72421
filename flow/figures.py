"""Figures of the sequencer's OpenROAD run: DRC violations and the worst slacks over the corners."""
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SECTION = re.compile(r"^==== corner (\S+) (\S+)$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def corner_slacks(text):
    """{(corner, check): worst slack in ns} from seq_corner_slack.rpt."""
    marks = list(SECTION.finditer(text))
    if not marks or text[:marks[0].start()].strip():
        raise ReportError("the report does not begin with a corner section")
    found = {}
    for i, mark in enumerate(marks):
        key = (mark.group(1), mark.group(2))
        if key in found:
            raise ReportError(f"section {key} appears twice")
        end = marks[i + 1].start() if i + 1 < len(marks) else len(text)
        body = text[mark.end():end]
        values = []
        for line in body.splitlines():
            if "slack" not in line:
                continue
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unparsed slack line in {key}: {line.strip()}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise ReportError(f"slack in {key} is not a number: {match.group(1)}") from None
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"slack {value} in {key} disagrees with {match.group(2)}")
            values.append(value)
        if not values:
            raise ReportError(f"no path in {key}")
        found[key] = min(values)
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in found:
                raise ReportError(f"no section for corner {corner} {check}")
    return found


def worst(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


def count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{where}: {value!r} is not a count")
    return value


def route_violations(metrics):
    """Detailed router's DRC errors plus antenna-violating nets, from 5_2_route.json."""
    total = 0
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise ReportError(f"route metrics lack {key}")
        total += count(metrics[key], key)
    return total


def klayout_count(text):
    """6_drc_count.rpt holds one integer, the count of KLayout's DRC items."""
    words = text.split()
    if len(words) != 1 or not words[0].isdigit():
        raise ReportError(f"KLayout DRC count unreadable: {text.strip()[:60]!r}")
    return int(words[0])


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    base = Path(work)
    logs = base / "logs/sky130hd/commuta_seq/base"
    reports = base / "reports/sky130hd/commuta_seq/base"
    try:
        metrics = json.loads(read(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"5_2_route.json: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("5_2_route.json holds no metrics object")
    violations = route_violations(metrics) + klayout_count(read(reports / "6_drc_count.rpt"))
    slacks = corner_slacks(read(reports / "seq_corner_slack.rpt"))
    return violations, worst(slacks, "setup"), worst(slacks, "hold")


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK", file=sys.stderr)
        return 2
    try:
        violations, setup, hold = figures(argv[1])
    except ReportError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
