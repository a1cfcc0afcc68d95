"""Figures of the OpenROAD flow of cal_search: violations and the worst slack over its corners."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from measure.runlog import BenchError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN_PATH = Path("ihp-sg13g2") / "cal_search" / "base"
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")
FINISH_SLACKS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
AGREEMENT_NS = 0.001

HEADER = re.compile(r"^corner (\S+) (\S+)$")
GROUP = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?)$")
RULE = re.compile(r"^-+$")


def read_corners(text):
    """Worst slack over the path groups, for each (corner, check) of the corner report."""
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or RULE.match(line) or line.split() == ["Group", "Slack"]:
            continue
        header = HEADER.match(line)
        if header:
            section = header.groups()
            if section[1] not in CHECKS:
                raise BenchError(f"corner report line {number}: unknown check {section[1]!r}")
            if section in slacks:
                raise BenchError(f"corner report line {number}: {' '.join(section)} again")
            slacks[section] = None
            continue
        group = GROUP.match(line)
        if not group or section is None:
            raise BenchError(f"corner report line {number} is no slack: {line!r}")
        value = float(group.group(2))
        slacks[section] = value if slacks[section] is None else min(slacks[section], value)

    for corner in CORNERS:
        for check in CHECKS:
            if slacks.get((corner, check)) is None:
                raise BenchError(f"corner report has no {check} slack at the {corner} corner")
    return slacks


def read_metrics(text, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{source} is no JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise BenchError(f"{source} holds no metrics")
    return metrics


def count(metrics, name, source):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"{source} has no count {name} (read {value!r})")
    return value


def number(metrics, name, source):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BenchError(f"{source} has no figure {name} (read {value!r})")
    return float(value)


def drc_items(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise BenchError(f"DRC report is garbled: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise BenchError("DRC report has no list of items")
    return len(items.findall("item"))


def flow_figures(route_text, finish_text, corner_text, drc_text):
    route = read_metrics(route_text, "route metrics")
    finish = read_metrics(finish_text, "finish metrics")
    slacks = read_corners(corner_text)

    violations = sum(count(route, name, "route metrics") for name in ROUTE_COUNTS)
    violations += sum(count(finish, name, "finish metrics") for name in FINISH_COUNTS)
    violations += drc_items(drc_text)

    # The corner report and the flow's own worst slack come from the same session,
    # so a disagreement means one of them was misread.
    worst = {}
    for check, name in FINISH_SLACKS.items():
        worst[check] = min(value for (corner, kind), value in slacks.items() if kind == check)
        metric = number(finish, name, "finish metrics")
        if abs(metric - worst[check]) > AGREEMENT_NS:
            raise BenchError(f"worst {check} slack is {worst[check]} ns by corner "
                             f"but {metric} ns in the finish metrics")

    return {"violations": violations, "setup_slack_ns": worst["setup"],
            "hold_slack_ns": worst["hold"]}


def read_work(work):
    work = Path(work)
    paths = (work / "logs" / DESIGN_PATH / "5_2_route.json",
             work / "logs" / DESIGN_PATH / "6_report.json",
             work / "reports" / DESIGN_PATH / "6_corners.rpt",
             work / "reports" / DESIGN_PATH / "6_drc.lyrdb")
    for path in paths:
        if not path.is_file():
            raise BenchError(f"there is no {path}")
    return flow_figures(*(path.read_text(errors="replace") for path in paths))


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m measure.flow WORK_FOLDER", file=sys.stderr)
        sys.exit(2)
    try:
        figures = read_work(sys.argv[1])
    except BenchError as error:
        print(f"measure.flow: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
