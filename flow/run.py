import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
WORK = ROOT / "build/flow"
CORNERS = ("slow", "fast")
CORES = 2
FLOW_SECONDS = 1800
MEASURE_SECONDS = 300

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"srcs: .*")
BOX = re.compile(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+")
ROUTED = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
FINISHED = "[INFO DRT-0198] Complete detail routing."
SETUP = re.compile(r"^worst slack max (\S+)$", re.MULTILINE)
HOLD = re.compile(r"^worst slack min (\S+)$", re.MULTILINE)
ANTENNA = re.compile(r"^antenna nets (\S+)$", re.MULTILINE)
CELLS = re.compile(r"^logic cells (\S+)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def route_violations(report, log):
    """Violations in the detailed router's report, which must match the count its log gives last."""
    count = 0
    pending = None
    for line in report.splitlines():
        line = line.strip()
        if not line:
            continue
        if VIOLATION.fullmatch(line):
            if pending is not None:
                raise FlowError(f"violation without a box: {pending!r}")
            pending = line
            count += 1
        elif pending is not None and SOURCES.fullmatch(line):
            continue
        elif pending is not None and BOX.fullmatch(line):
            pending = None
        else:
            raise FlowError(f"unparsed line in the route report: {line!r}")
    if pending is not None:
        raise FlowError(f"violation without a box: {pending!r}")

    if FINISHED not in log:
        raise FlowError("the detailed router did not finish")
    counts = ROUTED.findall(log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the route report lists {count} violations and its log {counts[-1]}")
    return count


def _number(pattern, text, what, kind=float):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"{len(found)} lines of {what} in the timer's output, 1 expected")
    try:
        value = kind(found[0])
    except ValueError:
        raise FlowError(f"{what} {found[0]!r} is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} {found[0]!r} is not a measured value")
    return value


def corner_figures(text):
    """Setup and hold slack in ns, antenna nets and logic cells from one corner's timer run."""
    setup = _number(SETUP, text, "setup slack")
    hold = _number(HOLD, text, "hold slack")
    antennas = _number(ANTENNA, text, "antenna nets", int)
    cells = _number(CELLS, text, "logic cells", int)
    if antennas < 0 or cells <= 0:
        raise FlowError(f"{antennas} antenna nets and {cells} cells")
    return {"setup": setup, "hold": hold, "antennas": antennas, "cells": cells}


def make(flow_home, *targets, log=None):
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={WORK}", f"NUM_CORES={CORES}", *targets]
    # yosys-abc can hang with a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    if log is None:
        done = subprocess.run(command, capture_output=True, text=True, timeout=FLOW_SECONDS, env=environment,
                              cwd=WORK)
        output = done.stdout
    else:
        with open(log, "w") as stream:
            done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, text=True,
                                  timeout=FLOW_SECONDS, env=environment, cwd=WORK)
        output = ""
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exits with {done.returncode}" + (f", see {log}" if log else ""))
    return output


def settings(flow_home, names):
    output = make(flow_home, *(f"print-{name}" for name in names))
    values = dict(re.findall(r"^(\w+): (.*)$", output, re.MULTILINE))
    if set(values) < set(names) or not all(values[name].strip() for name in names):
        raise FlowError(f"the flow does not give {', '.join(names)}")
    return {name: values[name].strip() for name in names}


def measure(corner, liberty, results):
    environment = dict(os.environ, MEASURE_LIBERTY=liberty, MEASURE_RESULTS=results,
                       MEASURE_SDC=str(FLOW / "constraint.sdc"))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "measure.tcl")],
                          capture_output=True, text=True, timeout=MEASURE_SECONDS, env=environment, cwd=WORK)
    (WORK / f"measure_{corner}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "[ERROR" in done.stdout:
        raise FlowError(f"the timer fails at the {corner} corner, see measure_{corner}.log")
    return corner_figures(done.stdout)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise SystemExit("flow: FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise SystemExit(f"flow: {tool} not found")

    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    try:
        places = settings(flow_home, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        # the flow's lvs target fails as installed, so the run stops at the finished layout
        make(flow_home, "finish", log=WORK / "flow.log")
        report = Path(places["REPORTS_DIR"]) / "5_route_drc.rpt"
        route_log = Path(places["LOG_DIR"]) / "5_2_route.log"
        for path in (report, route_log):
            if not path.exists():
                raise FlowError(f"{path} is missing")
        drc = route_violations(report.read_text(), route_log.read_text())
        figures = {corner: measure(corner, places[f"{corner.upper()}_LIB_FILES"], places["RESULTS_DIR"])
                   for corner in CORNERS}
    except (FlowError, subprocess.TimeoutExpired, OSError) as problem:
        raise SystemExit(f"flow: {problem}")

    antennas = {figures[corner]["antennas"] for corner in CORNERS}
    cells = {figures[corner]["cells"] for corner in CORNERS}
    if len(antennas) != 1 or len(cells) != 1:
        raise SystemExit("flow: the corners' timer runs see different layouts")

    print(f"violations = {drc + antennas.pop()}")
    for corner in CORNERS:
        print(f"slack_ns = {figures[corner]['setup']:.4f}")
        print(f"slack_ns = {figures[corner]['hold']:.4f}")
    print(f"route_violations = {drc}")
    print(f"cells = {cells.pop()}")


if __name__ == "__main__":
    sys.exit(main())
