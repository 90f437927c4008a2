"""The controller through the stock flow on sky130hd, then its slack at each Liberty corner alone."""

import json
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "gloss_cal.sdc")
TIMING = os.path.join(ROOT, "flow", "gloss_timing.tcl")
STAGE = os.path.join("sky130hd", "gloss_cal", "base")
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}

# detailed routing differs with the thread count, so the count is fixed
NUM_CORES = "2"

PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$", re.M)
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."


class ReportError(ValueError):
    pass


def route_violations(log, metrics):
    """Violations left after detailed routing, from its log, which must agree with its metrics."""
    if ROUTE_DONE not in log:
        raise ReportError("detailed routing did not complete")
    counts = ROUTE_COUNT.findall(log[:log.index(ROUTE_DONE)])
    if not counts:
        raise ReportError("no violation count in the routing log")
    try:
        recorded = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no violation count in the routing metrics ({error})") from error
    if type(recorded) is not int or recorded != int(counts[-1]):
        raise ReportError(f"the log counts {counts[-1]} violations and the metrics {recorded!r}")
    return recorded


def worst_slack(report, path_type):
    """Worst slack in a report_checks report whose paths are all of one type (max for setup, min for hold)."""
    paths = re.split(r"^Startpoint:", report, flags=re.M)[1:]
    if not paths:
        raise ReportError("no paths in the report")
    slacks = []
    for path in paths:
        types = PATH_TYPE.findall(path)
        if types != [path_type]:
            raise ReportError(f"path type {types} where {path_type} was expected")
        found = SLACK.findall(path)
        if len(found) != 1:
            raise ReportError(f"{len(found)} slack lines in one path")
        text, verdict = found[0]
        try:
            slack = float(text)
        except ValueError as error:
            raise ReportError(f"slack {text!r} is not a number") from error
        if not math.isfinite(slack):
            raise ReportError(f"slack {text!r} is not finite")
        if (verdict == "MET" and slack < 0) or (verdict == "VIOLATED" and slack > 0):
            raise ReportError(f"slack {text} marked {verdict}")
        # a violation rounded to zero stays a violation, one step of the printed resolution
        if verdict == "VIOLATED" and slack == 0:
            slack = -10.0 ** -len(text.partition(".")[2])
        slacks.append(slack)
    return min(slacks)


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as text:
            return text.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def flow_command(work):
    return ["make", "--no-print-directory", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}"]


def liberty_files(work, environment):
    """The flow's own slow and fast Liberty lists, as config.mk sets them."""
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = subprocess.run(flow_command(work) + [f"print-{name}" for name in names], cwd=work,
                             env=environment, capture_output=True, text=True)
    files = {}
    for corner, name in zip(CORNERS, names):
        lines = re.findall(rf"^{name}: (.*)$", printed.stdout, re.M)
        if printed.returncode or len(lines) != 1 or not lines[0].split():
            raise ReportError(f"the flow does not set {name}")
        files[corner] = lines[0].split()
    return files


def run_timing(work, results, corner, liberty, environment):
    """Setup and hold reports of one corner, from the final netlist and its parasitics."""
    if len(liberty) != 1:
        raise ReportError(f"{corner}: one Liberty file expected, not {liberty}")
    reports = {check: os.path.join(work, f"{check}_{corner}.rpt") for check in CHECKS}
    for report in reports.values():
        if os.path.exists(report):
            os.remove(report)
    timing_env = dict(environment, TIMING_LIBERTY=liberty[0], TIMING_SDC=SDC,
                      TIMING_NETLIST=os.path.join(results, "6_final.v"),
                      TIMING_SPEF=os.path.join(results, "6_final.spef"),
                      TIMING_SETUP_REPORT=reports["setup"], TIMING_HOLD_REPORT=reports["hold"])
    with open(os.path.join(work, f"timing_{corner}.log"), "w", encoding="utf-8") as log:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", TIMING], cwd=work,
                              env=timing_env, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ReportError(f"{corner}: sta failed, see timing_{corner}.log")
    return {check: worst_slack(read(reports[check]), path_type) for check, path_type in CHECKS.items()}


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "flow"))
    missing = [tool for tool in ("make", "sta", "yosys", "openroad") if shutil.which(tool) is None]
    if missing or not os.environ.get("FLOW_HOME"):
        print(f"gloss_flow: missing {missing or 'FLOW_HOME'}", file=sys.stderr)
        return 1

    # flow, from a clean work folder
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    os.makedirs(orfs)
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(os.path.join(work, "flow.log"), "w", encoding="utf-8") as log:
        done = subprocess.run(flow_command(orfs) + ["finish"], cwd=orfs, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        print(f"gloss_flow: the flow failed, see {os.path.join(work, 'flow.log')}", file=sys.stderr)
        return 1
    results = os.path.join(orfs, "results", STAGE)
    logs = os.path.join(orfs, "logs", STAGE)
    failed = False

    # routing
    try:
        count = route_violations(read(os.path.join(logs, "5_2_route.log")),
                                 read(os.path.join(logs, "5_2_route.json")))
        print(f"route_violations = {count}")
    except ReportError as error:
        print(f"gloss_flow: routing: {error}", file=sys.stderr)
        failed = True

    # timing, one corner at a time
    try:
        libraries = liberty_files(orfs, environment)
    except ReportError as error:
        print(f"gloss_flow: {error}", file=sys.stderr)
        return 1
    for corner in CORNERS:
        try:
            slacks = run_timing(work, results, corner, libraries[corner], environment)
        except ReportError as error:
            print(f"gloss_flow: timing: {error}", file=sys.stderr)
            failed = True
            continue
        for check, slack in slacks.items():
            print(f"{check}_slack_{corner}_ns = {slack:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
