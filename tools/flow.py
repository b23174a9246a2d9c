import argparse
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBRARIES = os.path.join(FLOW_HOME, "platforms/ihp-sg13g2/lib")
WORK = os.path.join(ROOT, "build/flow")
RESULTS = os.path.join(WORK, "results/ihp-sg13g2/haltank_logic/base")
LOGS = os.path.join(WORK, "logs/ihp-sg13g2/haltank_logic/base")
CORNER_REPORTS = os.path.join(ROOT, "build/flow_corners")
FLOW_LOG = os.path.join(ROOT, "build/flow.log")
SDC = os.path.join(ROOT, "flow/constraint.sdc")
CORNER_SCRIPT = os.path.join(ROOT, "flow/corner_sta.tcl")

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
DESIGN_KEYS = {
    "cells": "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "core_area_um2": "finish__design__core__area",
    "utilisation": "finish__design__instance__utilization",
}


class FlowError(RuntimeError):
    pass


# REPORTS

def read_slacks(text):
    """Worst setup and hold slack in ns from one corner's report_worst_slack lines."""
    found = {}
    for kind, value in WORST_SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two 'worst slack {kind}' lines")
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"worst slack {kind} reads '{value}'") from None
        if not math.isfinite(number):
            raise FlowError(f"worst slack {kind} reads '{value}', so no path is timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"no 'worst slack {kind}' line")
    return found["max"], found["min"]


def worst_slacks(reports):
    """The worst setup and hold slack over the corners' reports, given as name -> text."""
    if not reports:
        raise FlowError("no corner was timed")
    slacks = {}
    for corner, text in reports.items():
        try:
            slacks[corner] = read_slacks(text)
        except FlowError as error:
            raise FlowError(f"{corner} corner: {error}") from None
    setup = min(slack[0] for slack in slacks.values())
    hold = min(slack[1] for slack in slacks.values())
    return setup, hold, slacks


def read_metrics(text, keys, source):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source} is not JSON: {error}") from None
    values = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{source} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{source}: {key} reads {value!r}")
        values[key] = value
    return values


def route_violations(text, source="5_2_route.json"):
    """Detailed routing's DRC markers plus the nets that break the antenna rule."""
    values = read_metrics(text, ROUTE_KEYS, source)
    for key, value in values.items():
        if value != int(value) or value < 0:
            raise FlowError(f"{source}: {key} reads {value}")
    return sum(int(value) for value in values.values())


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{os.path.relpath(path, ROOT)}: {error.strerror}") from None


# RUNS

def run_flow():
    with open(FLOW_LOG, "w") as log:
        result = subprocess.run(["make", "--no-print-directory", "flow"], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(FLOW_LOG) as log:
            tail = "".join(log.readlines()[-20:])
        raise FlowError(f"make flow exited with {result.returncode} (build/flow.log):\n{tail}")


def time_corner(corner, library):
    os.makedirs(CORNER_REPORTS, exist_ok=True)
    report = os.path.join(CORNER_REPORTS, f"{corner}.rpt")
    environment = dict(os.environ, CORNER_LIB=os.path.join(LIBRARIES, library),
                       FLOW_RESULTS=RESULTS, FLOW_SDC=SDC)
    with open(report, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
                                 CORNER_SCRIPT], cwd=ROOT, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    text = read_file(report)
    if result.returncode != 0 or re.search(r"^\[?ERROR", text, re.M):
        raise FlowError(f"OpenSTA at the {corner} corner failed (build/flow_corners/{corner}.rpt)")
    return text


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--no-make", action="store_true",
                        help="time and count the present build/flow without running make flow")
    arguments = parser.parse_args()

    try:
        if not arguments.no_make:
            run_flow()
        for name in ("6_final.odb", "6_final.spef"):
            if not os.path.exists(os.path.join(RESULTS, name)):
                raise FlowError(f"the flow left no {name}")
        reports = {corner: time_corner(corner, library) for corner, library in CORNERS.items()}
        setup, hold, slacks = worst_slacks(reports)
        violations = route_violations(read_file(os.path.join(LOGS, "5_2_route.json")))
        design = read_metrics(read_file(os.path.join(LOGS, "6_report.json")),
                              DESIGN_KEYS.values(), "6_report.json")
    except FlowError as error:
        sys.exit(f"flow: {error}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    for name, key in DESIGN_KEYS.items():
        print(f"{name} = {design[key]:g}")


if __name__ == "__main__":
    main()
