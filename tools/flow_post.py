#!/usr/bin/env python3
"""Violations and worst slack of a flow/run.sh folder, printed as signoff figures."""

import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_FOLDER = Path("logs/ihp-sg13g2/weydet_ctrl/base")
CORNERS = ("slow", "fast")
# inputs that the SDC bounds by set_max_delay alone
ASYNCHRONOUS_INPUTS = ("RST_N",)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def number(text, kind, where):
    try:
        return kind(text)
    except ValueError:
        raise ReportError(f"{where}: cannot read '{text}' as a number") from None


def last_count(text, key, pattern, where):
    """Count on the last line that holds key; a tool prints such a line after every pass."""
    lines = [line.strip() for line in text.splitlines() if key in line]
    if not lines:
        raise ReportError(f"{where}: no line holds '{key}'")
    match = re.fullmatch(pattern, lines[-1])
    if not match:
        raise ReportError(f"{where}: cannot read '{lines[-1]}'")
    count = number(match.group(1), int, where)
    if count < 0:
        raise ReportError(f"{where}: negative count {count}")
    return count


def route_violations(path):
    text = read_text(path)
    routing = last_count(text, "[INFO DRT-0199]", r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?", path)
    antenna = last_count(text, "[INFO ANT-0002]", r"\[INFO ANT-0002\] Found (\S+) net violations\.?", path)
    return routing, antenna


def drc_violations(database_path, log_path):
    """Items in the KLayout report database, checked against the deck's own total."""
    try:
        root = ElementTree.fromstring(read_text(database_path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{database_path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{database_path}: not a report database with an items section")
    count = len(items.findall("item"))

    total = last_count(read_text(log_path), "Number of DRC errors", r"Number of DRC errors: (\S+)", log_path)
    if total != count:
        raise ReportError(f"{log_path}: {total} DRC errors, but {database_path} holds {count} items")
    return count


def check_warnings(lines, path):
    """Only the asynchronous inputs may lack an input delay; any other warning fails."""
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if line.startswith("Error"):
            raise ReportError(f"{path}: {line}")
        if not line.startswith("Warning"):
            continue
        if not re.fullmatch(r"Warning: There (is|are) \d+ input ports? missing set_input_delay\.", line):
            raise ReportError(f"{path}: {line}")
        while index < len(lines) and lines[index].startswith("  "):
            port = lines[index].strip()
            if port not in ASYNCHRONOUS_INPUTS:
                raise ReportError(f"{path}: input {port} has no input delay")
            index += 1


def worst_slack(path):
    """The worse of setup and hold slack in one corner's OpenSTA report, in ns."""
    text = read_text(path)
    check_warnings(text.splitlines(), path)

    slack = {}
    for line in text.splitlines():
        if not line.startswith("worst slack"):
            continue
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line.strip())
        if not match:
            raise ReportError(f"{path}: cannot read '{line}'")
        side, value = match.groups()
        if side in slack:
            raise ReportError(f"{path}: two lines of worst {side} slack")
        slack[side] = number(value, float, path)
        # OpenSTA prints INF when no path is constrained
        if not math.isfinite(slack[side]):
            raise ReportError(f"{path}: worst {side} slack is {value}")

    for side in ("max", "min"):
        if side not in slack:
            raise ReportError(f"{path}: no worst {side} slack")
    return min(slack.values())


def figures(folder):
    folder = Path(folder)
    routing, antenna = route_violations(folder / FLOW_FOLDER / "5_2_route.log")
    drc = drc_violations(folder / "drc.lyrdb", folder / "drc.log")
    print(f"routing {routing}, antenna {antenna}, DRC {drc}", file=sys.stderr)

    result = {"violations": routing + antenna + drc}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = worst_slack(folder / f"sta_{corner}.rpt")
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_post.py FLOW_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except ReportError as error:
        print(f"flow_post: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    for corner in CORNERS:
        print(f"slack_{corner}_ns = {result[f'slack_{corner}_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
