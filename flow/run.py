#!/usr/bin/env python3
"""COSQEF trim register through the OpenROAD flow"""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SLACK_SCRIPT = ROOT / "flow" / "slack.tcl"
WORK = ROOT / "build" / "flow"
DESIGN = Path("ihp-sg13g2") / "cosqef_ctrl" / "base"
CORNERS = ("slow", "fast")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                 "detailedroute__antenna__violating__pins")

# The kit's density and coverage rules judge a whole filled chip, not a 95 um block.
FILL_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def worst_slack(text, name):
    """Least slack in a report_checks -format slack_only table."""
    if not re.search(r"^Group\s+Slack\s*$", text, re.MULTILINE):
        raise FlowError(f"{name}: no slack table")
    values = re.findall(r"^\S+\s+(-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
    if not values:
        raise FlowError(f"{name}: the slack table has no path group")
    return min(float(value) for value in values)


def corner_slack(reports):
    """Worse setup and hold slack of the slow and fast corners, with each corner's own."""
    slack = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            path = Path(reports) / f"slack_{corner}_{delay}.rpt"
            slack[corner, delay] = worst_slack(read_text(path), path.name)
    setup = min(slack[corner, "max"] for corner in CORNERS)
    hold = min(slack[corner, "min"] for corner in CORNERS)
    return setup, hold, slack


def route_violations(text):
    """Routing DRC and antenna counts from the detailed router's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"unreadable route metrics: {error}") from None
    counts = {}
    for key in ROUTE_METRICS:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metrics: {key} is {value!r}")
        counts[key] = value
    return counts


def drc_violations(text):
    """Errors in a KLayout report database, and those of fill rules left out."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC report: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no item list")
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name] = category.findtext("description") or ""
    counted = 0
    fill = 0
    for item in items.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if FILL_RULE.search(descriptions.get(rule, "")):
            fill += 1
        else:
            counted += 1
    return counted, fill


def make(title, arguments, log):
    print(f"running {title}", flush=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}"] + arguments
    environment = dict(os.environ, NUM_CORES="2")
    with open(log, "a") as output:
        run = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment)
    if run.returncode != 0:
        print("".join(read_text(log).splitlines(keepends=True)[-30:]), end="")
        raise FlowError(f"{title} failed with exit code {run.returncode}; the log is {log}")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # start from an empty work folder, so every figure comes from this run
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"

    make("the flow from synthesis to the final report", [], log)
    make("the kit's KLayout DRC", ["drc"], log)
    make("the derated timing at each corner", ["run", f"RUN_SCRIPT={SLACK_SCRIPT}"], log)

    # read the timing
    setup, hold, slack = corner_slack(WORK / "reports" / DESIGN)
    for corner in CORNERS:
        print(f"{corner}: setup slack {slack[corner, 'max']:.3f} ns, hold slack {slack[corner, 'min']:.3f} ns")

    # read the violations
    route = route_violations(read_text(WORK / "logs" / DESIGN / "5_2_route.json"))
    drc, fill = drc_violations(read_text(WORK / "reports" / DESIGN / "6_drc.lyrdb"))
    print(f"detailed routing: {route[ROUTE_METRICS[0]]} DRC violations")
    print(f"antenna: {route[ROUTE_METRICS[1]]} nets, {route[ROUTE_METRICS[2]]} pins")
    print(f"KLayout DRC: {drc} errors, not counting {fill} of the chip-level density rules")

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {sum(route.values()) + drc}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
