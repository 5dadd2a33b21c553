import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl/rt_trimctl.sv"
BENCHES = ROOT / "bench/logic"
COMPILE_SECONDS = 120
RUN_SECONDS = 900

SEARCH_CASES = ("sweep", "beyond", "noise_trip", "noise_wide", "held_start", "reset_search", "busy_start")
CHECK_CASES = ("fuse_parity", "fuse_intact", "check_pass", "check_window", "check_range", "check_busy", "check_reset",
               "ready_low", "wait_bound", "ready_loss")
RESET_CASES = ("x_start", "reset_values", "restart")
ADVANCE_CASES = ("reset_fuses", "advance_sum", "advance_clip", "advance_timing", "advance_search", "advance_check",
                 "advance_reset")

FAIL = re.compile(r"fail (\w+) (\S.*)")
CASE = re.compile(r"case (\w+) checks=(\d+) failures=(\d+)")
POINT = re.compile(r"point (\S+) unknown=(\d+)")
MEASURE = re.compile(r"measure (\w+) (-?\d+)")
SUMMARY = re.compile(r"summary checks=(\d+) failures=(\d+)(?: points=(\d+) unknown=(\d+))?")


class LogicError(RuntimeError):
    pass


def parse(text, cases, reset=False):
    """Counts from a testbench's output, refusing anything that is not the testbench's own line."""
    fails = {}
    found = {}
    points = []
    measures = {}
    summary = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if summary is not None:
            raise LogicError(f"line {number} follows the summary: {line!r}")
        if match := FAIL.fullmatch(line):
            fails[match[1]] = fails.get(match[1], 0) + 1
        elif match := CASE.fullmatch(line):
            if match[1] in found:
                raise LogicError(f"case {match[1]} reported twice")
            found[match[1]] = (int(match[2]), int(match[3]))
        elif match := POINT.fullmatch(line):
            points.append(int(match[2]))
        elif match := MEASURE.fullmatch(line):
            measures[match[1]] = int(match[2])
        elif (match := SUMMARY.fullmatch(line)) and (match[3] is not None) == reset:
            summary = [int(value) for value in match.groups() if value is not None]
        else:
            raise LogicError(f"unparsed line {number}: {line!r}")

    if summary is None:
        raise LogicError("no summary line")
    if set(found) != set(cases):
        raise LogicError(f"cases {sorted(found)} reported, {sorted(cases)} expected")
    for name, (checks, failures) in found.items():
        if checks == 0:
            raise LogicError(f"case {name} checked nothing")
        if failures > checks or fails.get(name, 0) != failures:
            raise LogicError(f"case {name} counts {failures} failures but prints {fails.get(name, 0)}")
    if set(fails) - set(found):
        raise LogicError(f"failures under unknown cases {sorted(set(fails) - set(found))}")
    checks = sum(count for count, _ in found.values())
    failures = sum(count for _, count in found.values())
    if summary[:2] != [checks, failures]:
        raise LogicError(f"summary {summary[:2]} disagrees with the cases' {checks} checks and {failures} failures")
    result = {"checks": checks, "failures": failures, "measures": measures}
    if reset:
        if not points:
            raise LogicError("no reset checkpoints")
        if summary[2:] != [len(points), sum(points)]:
            raise LogicError(f"summary {summary[2:]} disagrees with {len(points)} checkpoints and {sum(points)} unknown bits")
        result["unknown"] = sum(points)
    elif points:
        raise LogicError("checkpoints outside the reset test")
    return result


def simulate(top, folder):
    """Compile one testbench with the controller and return the simulator's output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} not found")
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-I", str(BENCHES), "-s", top,
                               "-o", str(image), str(BENCHES / f"{top}.sv"), str(RTL)],
                              capture_output=True, text=True, timeout=COMPILE_SECONDS)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicError(f"{top} does not compile (exit {compiled.returncode}), see {top}.compile.log")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=RUN_SECONDS,
                         cwd=folder)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{top} exits with {run.returncode}, see {top}.log")
    if run.stderr.strip():
        raise LogicError(f"{top} writes to stderr, see {top}.log")
    return run.stdout


def main():
    with tempfile.TemporaryDirectory(prefix="logic_") as scratch:
        folder = Path(os.environ.get("SIGNOFF_DIR") or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        try:
            search = parse(simulate("tb_search", folder), SEARCH_CASES)
            check = parse(simulate("tb_check", folder), CHECK_CASES)
            reset = parse(simulate("tb_reset", folder), RESET_CASES, reset=True)
            advance = parse(simulate("tb_advance", folder), ADVANCE_CASES)
        except (LogicError, subprocess.TimeoutExpired, OSError) as problem:
            raise SystemExit(f"logic bench: {problem}")
        if "search_cycles" not in search["measures"]:
            raise SystemExit("logic bench: the search testbench measured no search length")
        if "check_cycles" not in check["measures"]:
            raise SystemExit("logic bench: the check testbench measured no check length")
        if "wait_cycles" not in check["measures"]:
            raise SystemExit("logic bench: the check testbench measured no wait bound")

    benches = (search, check, reset, advance)
    print(f"failures = {sum(bench['failures'] for bench in benches)}")
    print(f"unknown_outputs = {reset['unknown']}")
    print(f"checks = {sum(bench['checks'] for bench in benches)}")
    print(f"search_cycles = {search['measures']['search_cycles']}")
    print(f"check_cycles = {check['measures']['check_cycles']}")
    print(f"wait_cycles = {check['measures']['wait_cycles']}")


if __name__ == "__main__":
    sys.exit(main())
