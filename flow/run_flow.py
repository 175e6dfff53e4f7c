#!/usr/bin/env python3
# ==============================================================================
# run_flow.py   Stock-flow run of the logic and its figures
# ==============================================================================
import argparse
import hashlib
import json
import math
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "flow" / "config.mk"
TIMING  = ROOT / "flow" / "timing.tcl"
RTL     = ROOT / "rtl"

# Liberty list of each corner, as the flow's own make variables name them
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}
FOLDERS = ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")

# Flow steps, all run by make's default goal: synth, floorplan, place, cts,
# route and finish. The flow's own lvs target fails as installed, so it is
# never called.
FINAL_FILES  = ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds")
ROUTE_METRIC = "detailedroute__route__drc_errors"
TIMING_KEYS  = ("corner", "time_unit_s", "setup_slack", "hold_slack", "setup_path",
                "hold_path", "cells", "taps", "flops", "core_area_um2")

# Slacks beyond this are OpenSTA's infinity: no path was timed
SLACK_LIMIT_NS = 1e3


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Parsers
# ------------------------------------------------------------------------------
def parse_variables(text, names):
    """Values of the flow's make variables from print-NAME lines."""
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name.strip() in names:
            values[name.strip()] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow printed no value for {', '.join(missing)}")
    return values


def finite(value, key):
    try:
        number = float(value)
    except ValueError:
        raise FlowError(f"timing line {key} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise FlowError(f"timing line {key} is not finite: {value!r}")
    return number


def parse_timing(text):
    """One corner's figures from the timing_result lines of timing.tcl."""
    fields = {}
    ended = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "timing_result":
            continue
        if len(words) == 2 and words[1] == "end":
            ended = True
            continue
        if len(words) < 3:
            raise FlowError(f"garbled timing line: {line!r}")
        fields[words[1]] = words[2:]
    if not ended:
        raise FlowError("the timing session stopped before its last line")
    missing = [key for key in TIMING_KEYS if key not in fields]
    if missing:
        raise FlowError(f"the timing session printed no {', '.join(missing)}")

    unit = finite(fields["time_unit_s"][0], "time_unit_s")
    if unit <= 0:
        raise FlowError(f"time unit {unit} s")
    result = {"corner": fields["corner"][0]}
    for kind in ("setup", "hold"):
        slack = finite(fields[f"{kind}_slack"][0], f"{kind}_slack") * unit / 1e-9
        if abs(slack) >= SLACK_LIMIT_NS:
            raise FlowError(f"{result['corner']} {kind} slack {slack:g} ns: no path was timed")
        path = fields[f"{kind}_path"]
        if len(path) != 2:
            raise FlowError(f"garbled {kind} path: {' '.join(path)!r}")
        result[f"{kind}_ns"] = slack
        result[f"{kind}_path"] = tuple(path)
    for key in ("cells", "taps", "flops"):
        count = finite(fields[key][0], key)
        if count < 0 or count != int(count):
            raise FlowError(f"timing line {key} is not a count: {fields[key][0]!r}")
        result[key] = int(count)
    result["core_area_um2"] = finite(fields["core_area_um2"][0], "core_area_um2")
    return result


def worst(results, kind):
    """Worst slack of one kind over the corners, and its corner's result."""
    if not results:
        raise FlowError("no corner was timed")
    chosen = min(results, key=lambda result: result[f"{kind}_ns"])
    return chosen[f"{kind}_ns"], chosen


def parse_route(metrics_text, report_text):
    """Router violations from the route step's metrics, checked against its report."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_METRIC} is not a count: {count!r}")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FlowError(f"the router reported {count} violations but its report lists {listed}")
    return count


# ------------------------------------------------------------------------------
# Flow and timing runs
# ------------------------------------------------------------------------------
def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (pathlib.Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return pathlib.Path(home)


def make_command(home, work, cores, *goals):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={cores}", *goals]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def tail(path, lines=15):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return "(no log)"


def run_flow(home, work, cores, environment):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    cpu = children_cpu()
    start = time.monotonic()
    with open(log, "w") as stream:
        code = subprocess.call(make_command(home, work, cores), cwd=work, env=environment,
                               stdout=stream, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    cpu = children_cpu() - cpu
    if code != 0:
        raise FlowError(f"the flow stopped with exit code {code}; the end of {log}:\n{tail(log)}")
    return cpu, wall


def flow_variables(home, work, cores, environment):
    names = FOLDERS + tuple(CORNERS.values())
    goals = [f"print-{name}" for name in names]
    done = subprocess.run(make_command(home, work, cores, "-s", *goals), cwd=work,
                          env=environment, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"make print failed: {done.stderr.strip()[-500:]}")
    return parse_variables(done.stdout, names)


def time_corner(corner, libraries, results, work, environment):
    log = work / f"timing_{corner}.log"
    session = dict(environment, TIMING_CORNER=corner, TIMING_LIBS=libraries,
                   TIMING_ODB=str(results / "6_final.odb"),
                   TIMING_SDC=str(results / "6_final.sdc"),
                   TIMING_SPEF=str(results / "6_final.spef"))
    with open(log, "w") as stream:
        code = subprocess.call(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)],
                               cwd=work, env=session, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if code != 0:
        raise FlowError(f"the {corner} timing session stopped with exit code {code}; "
                        f"the end of {log}:\n{tail(log)}")
    result = parse_timing(text)
    if result["corner"] != corner:
        raise FlowError(f"the {corner} session reported corner {result['corner']}")
    return result


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError:
        raise FlowError(f"missing {path}") from None


def rtl_digests():
    return [(path.name, hashlib.sha256(path.read_bytes()).hexdigest()[:12])
            for path in sorted(RTL.glob("*.sv"))]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR/flow)")
    arguments = parser.parse_args()
    if arguments.work:
        work = pathlib.Path(arguments.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        raise FlowError("no run folder: give --work or run under signoff")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    home = flow_home()
    cores = len(os.sched_getaffinity(0))
    # A calling make's flags would reach the flow's make and could override
    # its variables (CORNER, for one), so they are dropped.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["TMPDIR"] = "/tmp"
    for name, digest in rtl_digests():
        print(f"rtl {name} sha256 {digest}")

    flow_cpu, flow_wall = run_flow(home, work, cores, environment)
    variables = flow_variables(home, work, cores, environment)
    results = pathlib.Path(variables["RESULTS_DIR"])
    for name in FINAL_FILES:
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    violations = parse_route(read(pathlib.Path(variables["LOG_DIR"]) / "5_2_route.json"),
                             read(pathlib.Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt"))

    timing_cpu = children_cpu()
    corners = [time_corner(corner, variables[key], results, work, environment)
               for corner, key in CORNERS.items()]
    timing_cpu = children_cpu() - timing_cpu

    for result in corners:
        for kind in ("setup", "hold"):
            start, end = result[f"{kind}_path"]
            print(f"{result['corner']} {kind} {result[f'{kind}_ns'] * 1e3:+.1f} ps, "
                  f"worst path {start} to {end}")
    first = corners[0]
    print(f"cells {first['cells']} with {first['taps']} taps and {first['flops']} flops, "
          f"core {first['core_area_um2']:.1f} um2, {cores} cores")
    print(f"flow {flow_cpu:.0f} CPU seconds in {flow_wall:.0f} s, timing {timing_cpu:.0f} CPU seconds")

    setup, _ = worst(corners, "setup")
    hold, _ = worst(corners, "hold")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    for result in corners:
        print(f"setup_slack_{result['corner']}_ns = {result['setup_ns']:.4f}")
        print(f"hold_slack_{result['corner']}_ns = {result['hold_ns']:.4f}")
    print(f"cell_count = {first['cells']}")
    print(f"core_area_um2 = {first['core_area_um2']:.1f}")
    print(f"flow_cpu_s = {flow_cpu:.0f}")
    print(f"flow_wall_s = {flow_wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
