#!/usr/bin/env python3
# ==============================================================================
# flow.py                            Slack and violations of the routed trim logic
# ==============================================================================
import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from bench_values import finite

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "isagate_trim"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")

CORNER_ROW = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)$")


class ReportError(Exception):
    """A flow report is missing, incomplete or cannot be read."""


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def _number(text, where):
    return finite(text, where, ReportError)


def parse_corner_slack(text):
    """Setup and hold slack of each corner, from flow/corner_slack.tcl's table."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split() != ["corner", "setup_ns", "hold_ns"]:
        raise ReportError("corner slack report: header line missing")

    slack = {}
    for line in lines[1:]:
        match = CORNER_ROW.match(line)
        if not match:
            raise ReportError(f"corner slack report: unreadable line: {line!r}")
        corner, setup, hold = match.groups()
        if corner in slack:
            raise ReportError(f"corner slack report: corner {corner} listed twice")
        slack[corner] = (_number(setup, f"corner {corner} setup"), _number(hold, f"corner {corner} hold"))

    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise ReportError(f"corner slack report: no row for {', '.join(missing)}")
    return slack


def worst_slack(slack):
    setup = min(slack[corner][0] for corner in CORNERS)
    hold = min(slack[corner][1] for corner in CORNERS)
    return setup, hold


def parse_route_metrics(text):
    """Violations left by the detailed router and its antenna check."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics: not a JSON object")

    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ReportError(f"route metrics: {key} missing")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metrics: {key} is not a count: {value!r}")
        counts[key] = value
    return counts


def parse_drc_database(text):
    """Violations in KLayout's report database of the routed GDS."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"DRC report: not XML ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"DRC report: root element is {root.tag}")
    items = root.find("items")
    if items is None:
        raise ReportError("DRC report: no items section")

    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity")
        count += 1 if multiplicity is None else int(_number(multiplicity, "DRC item multiplicity"))
    return count


# ------------------------------------------------------------------------------
# Flow run
# ------------------------------------------------------------------------------
def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def figures(work):
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    setup, hold = worst_slack(parse_corner_slack(read(reports / "6_corner_slack.rpt")))
    route = parse_route_metrics(read(logs / "5_2_route.json"))
    klayout = parse_drc_database(read(reports / "6_drc.lyrdb"))

    # Counted: the detailed router's remaining violations, the nets that break
    # the antenna rule after routing, and every item of the flow's KLayout DRC
    # of the final GDS (its deck checks the metal stack and the grid only).
    violations = sum(route.values()) + klayout
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "drc_violations": violations}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow_run.log"

    with log.open("w") as output:
        status = subprocess.run(
            [str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT
        ).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail))
        print(f"error: flow/run.sh failed with exit status {status}, see {log}")
        return 1

    try:
        result = figures(work)
    except ReportError as error:
        print(f"error: {error}")
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"drc_violations = {result['drc_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
