"""Logic flow: place, route and time ctrl."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from mastlock import cpu
from mastlock.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "ctrl.sdc"
CORNER_SCRIPT = ROOT / "flow" / "corners.tcl"
STAGE = Path("ihp-sg13g2") / "ctrl" / "base"

# Corner libraries, each timed alone with the check that binds there
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", "max"),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", "min"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type:\s*(\S+)\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.?\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)


def number(text, what):
    """A float from a report's field, or an error naming it."""
    if not re.fullmatch(NUMBER, text):
        raise MeasureError(f"{what}: '{text}' is not a number")
    return float(text)


def count(text, what):
    """A whole count from a report's field."""
    if not re.fullmatch(r"\d+", text):
        raise MeasureError(f"{what}: '{text}' is not a count")
    return int(text)


def worst_slack(text, check, name="timing report"):
    """Worst slack over the path groups of an OpenSTA report_checks."""
    slacks = []
    types = []
    for line in text.splitlines():
        path_type = PATH_TYPE.match(line)
        if path_type:
            types.append(path_type.group(1))
        slack = SLACK_LINE.match(line)
        if slack:
            slacks.append(number(slack.group(1), f"{name}, slack"))
        elif "slack" in line and not line.lstrip().startswith(("Startpoint", "Endpoint")):
            raise MeasureError(f"{name}: unparsed slack line '{line.strip()}'")
    if not slacks:
        raise MeasureError(f"{name}: no slack line")
    if len(types) != len(slacks):
        raise MeasureError(f"{name}: {len(slacks)} slacks for {len(types)} paths")
    if any(path_type != check for path_type in types):
        raise MeasureError(f"{name}: paths of type {sorted(set(types))}, not {check}")
    return min(slacks)


def route_violations(log_text, drc_text, name="route log"):
    """Detailed-routing violations at the router's last pass, checked against its DRC report."""
    counts = [count(match.group(1), name) for match in map(ROUTE_COUNT.search, log_text.splitlines())
              if match]
    if not counts:
        raise MeasureError(f"{name}: no count of routing violations")
    entries = sum(1 for line in drc_text.splitlines() if DRC_ENTRY.match(line))
    if entries != counts[-1]:
        raise MeasureError(f"{name}: {counts[-1]} routing violations, "
                           f"but the DRC report lists {entries}")
    return counts[-1]


def antenna_violations(log_text, name="route log"):
    """Nets that break the antenna rule at the last check after routing."""
    counts = [count(match.group(1), name) for match in map(ANTENNA_COUNT.search, log_text.splitlines())
              if match]
    if not counts:
        raise MeasureError(f"{name}: no count of antenna violations")
    return counts[-1]


def timing_checks(text, name="timing checks"):
    """Nothing may be unclocked, looped or generated, or the slacks leave paths out."""
    warnings = [line.strip() for line in text.splitlines() if line.strip()]
    if warnings:
        raise MeasureError(f"{name}: {'; '.join(warnings[:4])}")


def design_size(metrics, name="final metrics"):
    """Cells, cell area, core area and utilisation from the flow's final metrics."""
    keys = {"cells": "finish__design__instance__count__stdcell",
            "cell_area_um2": "finish__design__instance__area__stdcell",
            "core_area_um2": "finish__design__core__area",
            "utilisation_pct": "finish__design__instance__utilization__stdcell"}
    size = {}
    for figure, key in keys.items():
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise MeasureError(f"{name}: no number for {key}")
        size[figure] = float(value)
    size["utilisation_pct"] *= 100
    return size


def read(path):
    """A report's text, which must exist."""
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, env=None):
    """Run one tool with its output in a log."""
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env).returncode
    if status:
        tail = "".join(read(log).splitlines(keepends=True)[-20:])
        raise MeasureError(f"{command[0]} stopped with status {status}, see {log}\n{tail}")


def run_flow(work, rtl, cores):
    """Run the stock flow afresh from synthesis to the final report."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise MeasureError("FLOW_HOME is not set")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}", f"RTL_DIR={rtl}"]
    run(command, work / "flow.log")


def time_corners(work):
    """Time each corner in its own OpenSTA session."""
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "lib"
    reports = {}
    for corner, (library, check) in CORNERS.items():
        report = work / f"timing_{corner}.rpt"
        checks = work / f"timing_{corner}_checks.rpt"
        report.unlink(missing_ok=True)
        checks.unlink(missing_ok=True)
        env = dict(os.environ, CORNER_LIB=str(platform / library), CORNER_CHECK=check,
                   CORNER_REPORT=str(report), CORNER_CHECKS=str(checks), CTRL_SDC=str(SDC),
                   RESULTS_DIR=str(work / "results" / STAGE))
        run(["sta", "-no_init", "-no_splash", "-exit", str(CORNER_SCRIPT)],
            work / f"timing_{corner}.log", env)
        reports[corner] = report
    return reports


def figures(work):
    """The flow's figures from its reports in work."""
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")
    drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antennas = antenna_violations(route_log)
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise MeasureError(f"6_report.json: {error}") from error
    for corner in CORNERS:
        timing_checks(read(work / f"timing_{corner}_checks.rpt"), f"{corner} timing checks")
    result = {
        "setup_slack_ns": worst_slack(read(work / "timing_slow.rpt"), "max", "slow timing"),
        "hold_slack_ns": worst_slack(read(work / "timing_fast.rpt"), "min", "fast timing"),
        "violations": drc + antennas,
        "route_violations": drc,
        "antenna_violations": antennas,
    }
    result.update(design_size(metrics))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow folder (default $SIGNOFF_DIR/orfs)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the *.sv sources")
    # One thread: the router's second thread saved no wall time on a shared machine and cost CPU.
    parser.add_argument("--cores", type=int, default=1)
    arguments = parser.parse_args()
    if arguments.work:
        work = Path(arguments.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        raise MeasureError("give --work or set SIGNOFF_DIR")
    work.mkdir(parents=True, exist_ok=True)

    # flow and corners
    started = time.monotonic()
    print(f"flow: running the stock flow in {work}", file=sys.stderr)
    run_flow(work, Path(arguments.rtl).resolve(), arguments.cores)
    print("flow: timing the slow and fast corners", file=sys.stderr)
    time_corners(work)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - started:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)

    # figures
    result = figures(work)
    result["cpu_s"] = cpu.process_seconds()
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
