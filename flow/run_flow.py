#!/usr/bin/env python3
"""Runs cyc_digital through the stock OpenROAD flow and prints its route violations and worst slacks."""
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "cyc_digital"
CORNERS = ("slow", "fast")
THREADS = 2


class ReportError(Exception):
    pass


def route_violations(metrics):
    """Routing and antenna violations left after detailed routing, from its metrics."""
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        if key not in metrics:
            raise ReportError(f"{key} is missing from the routing metrics")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{key} is not a count: {value!r}")
        total += value
    return total


def corner_slacks(text):
    """Worst slack of each check and corner in the corner report, as {(check, corner): ns}.

    Every path that the report starts must end in a slack line of its own section.
    """
    slacks = {}
    section = None
    open_path = False
    for line in text.splitlines() + ["== end"]:
        header = re.fullmatch(r"== (\S+)(?: (\S+))?", line.strip())
        if header:
            if open_path:
                raise ReportError(f"a path in {section} has no slack line")
            section = header.groups()
            if section in slacks:
                raise ReportError(f"{section[0]} at {section[1]} is reported twice")
            slacks[section] = None
            continue
        if "No paths found" in line:
            raise ReportError(f"no constrained path in {section}")
        if line.startswith("Startpoint:"):
            if open_path or section is None:
                raise ReportError(f"a path in {section} has no slack line")
            open_path = True
        if "slack" not in line:
            continue
        value = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*", line)
        if not value or not open_path:
            raise ReportError(f"unreadable slack line in {section}: {line.strip()!r}")
        open_path = False
        slack = float(value.group(1))
        slacks[section] = slack if slacks[section] is None else min(slacks[section], slack)
    del slacks[("end", None)]
    return slacks


def worst_slacks(text):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    slacks = corner_slacks(text)
    worst = {}
    for check in ("setup", "hold"):
        values = []
        for corner in CORNERS:
            value = slacks.get((check, corner))
            if value is None:
                raise ReportError(f"no {check} slack at the {corner} corner")
            values.append(value)
        worst[check] = min(values)
    return worst


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error}") from error


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except ValueError as error:
        raise ReportError(f"can't read {path}: {error}") from error


def run(root, work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not point at the OpenROAD flow")
    if not Path(root, "rtl", f"{DESIGN}.sv").is_file():
        raise ReportError(f"rtl/{DESIGN}.sv is missing")

    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log_dir = work / "logs" / PLATFORM / DESIGN / "base"
    command = [
        "make", "-C", flow_home,
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        f"{log_dir / '6_report.log'}",
    ]
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    times = os.times()
    print(f"flow CPU time: {times.children_user + times.children_system:.1f} s on {THREADS} threads")
    if status:
        raise ReportError(f"the flow stopped with status {status}, see {work / 'flow.log'}")

    violations = route_violations(read_metrics(log_dir / "5_2_route.json"))
    slacks = worst_slacks(read_text(work / "reports" / PLATFORM / DESIGN / "base" / "6_corner_checks.rpt"))
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") else root / "build" / "flow"
    try:
        run(root, work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
