#!/usr/bin/env python3
"""SAR logic through the stock OpenROAD flow, with its routing, timing and size figures."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK_HOME = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
NICKNAME = "meredecap_logic"
CORNERS = ("slow", "fast")

# Slacks this large mean that no path was timed.
UNTIMED_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the {what} {path}: {error.strerror}")


def route_violations(route_log, drc_report):
    """Violations left by the detailed router plus antenna nets, from the route log and report."""
    log = read_text(route_log, "route log")
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log,
                        re.MULTILINE)
    if not counts:
        raise FlowError(f"{route_log} has no violation count of the detailed router")
    drc = int(counts[-1])

    # The report lists each violation that is left, so it must agree with the log.
    report = read_text(drc_report, "DRC report")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if listed != drc:
        raise FlowError(f"{drc_report} lists {listed} violations and the route log {drc}")

    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", log,
                         re.MULTILINE)
    if not antenna:
        raise FlowError(f"{route_log} has no antenna check")
    return drc + int(antenna[-1])


def corner_slacks(slack_report):
    """Worst slack of every path group, for each corner and each of setup (max) and hold (min)."""
    text = read_text(slack_report, "slack report")
    slacks = {}
    corner = None
    check = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or set(line.strip()) <= {"-"}:
            continue
        if words[0] == "corner" and len(words) == 2:
            corner = words[1]
            check = None
        elif words in (["max"], ["min"]):
            if corner is None:
                raise FlowError(f"{slack_report}:{number}: {words[0]} before any corner")
            check = words[0]
            if (corner, check) in slacks:
                raise FlowError(f"{slack_report}:{number}: {corner} {check} given twice")
            slacks[corner, check] = []
        elif words == ["Group", "Slack"]:
            if check is None:
                raise FlowError(f"{slack_report}:{number}: table outside a corner section")
        elif check is not None:
            try:
                slack = float(words[-1])
            except ValueError:
                raise FlowError(f"{slack_report}:{number}: unreadable line {line.strip()!r}")
            if len(words) < 2 or abs(slack) >= UNTIMED_NS:
                raise FlowError(f"{slack_report}:{number}: unreadable line {line.strip()!r}")
            slacks[corner, check].append(slack)
        else:
            raise FlowError(f"{slack_report}:{number}: unreadable line {line.strip()!r}")

    for corner in CORNERS:
        for check in ("max", "min"):
            if not slacks.get((corner, check)):
                raise FlowError(f"{slack_report} has no {check} slack at the {corner} corner")
    return {key: min(values) for key, values in slacks.items()}


def worst_slacks(slacks):
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    return setup, hold


def design_size(metrics):
    """Standard-cell area and count of the finished design, fill excluded."""
    text = read_text(metrics, "metrics")
    try:
        values = json.loads(text)
    except ValueError:
        raise FlowError(f"{metrics} is not JSON")
    figures = []
    for key in ("finish__design__instance__area__stdcell", "finish__design__instance__count__stdcell",
                "finish__design__die__area"):
        value = values.get(key) if isinstance(values, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
            raise FlowError(f"{metrics} has no usable {key}")
        figures.append(value)
    return figures[0], int(figures[1]), figures[2]


def flow_home():
    """The OpenROAD flow scripts that FLOW_HOME names."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    return Path(home)


def routed_files(work_home):
    """Routed netlist and parasitics that the flow leaves under its WORK_HOME."""
    results = Path(work_home) / "results" / PLATFORM / NICKNAME / "base"
    return results / "6_final.v", results / "6_final.spef"


def run_flow(flow_home, work_home, log_path):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work_home / folder / PLATFORM / NICKNAME, ignore_errors=True)
    work_home.mkdir(parents=True, exist_ok=True)
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}"]
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise FlowError("make not found on PATH")
    if result.returncode != 0:
        tail = read_text(log_path, "flow log").strip().splitlines()[-15:]
        raise FlowError(f"the flow failed (exit {result.returncode}), see {log_path}:\n"
                        + "\n".join(tail))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of the last run and do not run the flow")
    args = parser.parse_args()

    logs = WORK_HOME / "logs" / PLATFORM / NICKNAME / "base"
    reports = WORK_HOME / "reports" / PLATFORM / NICKNAME / "base"
    try:
        if not args.reports_only:
            home = flow_home()
            start = time.monotonic()
            run_flow(home, WORK_HOME, WORK_HOME / "flow.log")
            print(f"flow_minutes = {(time.monotonic() - start) / 60:.1f}")

        violations = route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt")
        slacks = corner_slacks(reports / "6_corner_slack.rpt")
        setup, hold = worst_slacks(slacks)
        area, cells, die_area = design_size(logs / "6_report.json")
    except FlowError as error:
        print(f"flow_run: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'max']:.3f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'min']:.3f}")
    print(f"area_um2 = {area:.1f}")
    print(f"cell_count = {cells}")
    print(f"die_area_um2 = {die_area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
