"""Routed trim logic figures."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "efpa_trim_sar"
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
ROUTE_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    """A flow report that is missing, incomplete or unreadable."""


def progress(message):
    print(f"flow_report: {message}", file=sys.stderr, flush=True)


def run_paths(run):
    """Reports of one flow run folder, by role."""
    run = Path(run)
    stage = Path(PLATFORM) / DESIGN / VARIANT
    paths = {
        "metrics": run / "logs" / stage / "5_2_route.json",
        "drc": run / "reports" / stage / "5_route_drc.rpt",
    }
    for corner in CORNERS:
        paths[corner] = run / "sta" / f"{corner}.rpt"
    return paths


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}") from None


def route_violations(metrics_path, drc_path):
    """Violations left by the detailed router, from its metrics and its DRC report."""
    try:
        metrics = json.loads(_read(metrics_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics_path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{metrics_path} has no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics_path} gives {ROUTE_METRIC} as {count!r}, not a count")

    # Check the count against the violations listed in the report
    listed = len(re.findall(r"^violation type:", _read(drc_path), re.MULTILINE))
    if listed != count:
        raise ReportError(f"{drc_path} lists {listed} violations where {metrics_path} counts {count}")
    return count


def _sections(text):
    sections = {}
    parts = re.split(r"^== (\S+)$", text, flags=re.MULTILINE)
    for name, body in zip(parts[1::2], parts[2::2]):
        if name in sections:
            raise ReportError(f"section {name} appears twice")
        sections[name] = body
    return sections


def worst_slack(path, corner, check):
    """Worst slack in ns of one check (setup or hold) in one corner's timing report."""
    side = CHECKS[check]
    text = _read(path)
    header = re.search(r"^corner (\S+)$", text, re.MULTILINE)
    if header is None or header.group(1) != corner:
        raise ReportError(f"{path} is not a report of the {corner} corner")
    try:
        sections = _sections(text)
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None
    if check not in sections:
        raise ReportError(f"{path} has no {check} section")

    found = re.findall(rf"^worst slack {side} (.*)$", sections[check], re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path} gives the {check} worst slack {len(found)} times")
    try:
        slack = float(found[0])
    except ValueError:
        raise ReportError(f"{path} gives the {check} worst slack as {found[0]!r}") from None
    if not math.isfinite(slack):
        raise ReportError(f"{path} gives the {check} worst slack as {found[0]!r}, so no path was timed")
    return slack


def figures(run):
    """The three figures of a flow run: route violations and the worse slack of both corners."""
    paths = run_paths(run)
    progress(f"reading the detailed route of {run}")
    result = {"route_violations": route_violations(paths["metrics"], paths["drc"])}
    for check in CHECKS:
        slacks = {}
        for corner in CORNERS:
            slacks[corner] = worst_slack(paths[corner], corner, check)
            progress(f"{check} slack at the {corner} corner is {slacks[corner]:.4f} ns")
        result[f"{check}_slack_ns"] = min(slacks.values())
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="flow run folder (the flow's WORK_HOME, with sta/ beside it)")
    args = parser.parse_args(argv)
    try:
        result = figures(args.run)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
