"""Summary of a long mismatch run of the trim or codes bench, from the command logs that signoff sim leaves.

Every sample folder under FOLDER/spec/BENCH/ counts. A sample whose log lacks its bench's main figure, or
has a figure that does not parse, is a failed run.
"""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+) = (\S+)$")
MAIN = {"trim": "residual_mv", "codes": "step_mv"}


class RecordError(ValueError):
    pass


def figures(log):
    """Every 'name = value' line of one sample's log, as lists of floats by name."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError as error:
                raise RecordError(f"unparsed figure line: {line.strip()}") from error
            if not np.isfinite(value):
                raise RecordError(f"figure is not finite: {line.strip()}")
            found.setdefault(match.group(1), []).append(value)
    return found


def collect(folder, bench):
    """Figures of every sample of one bench, and the names of the samples that failed."""
    if bench not in MAIN:
        raise RecordError(f"no summary for bench {bench}")
    samples = sorted(path for path in (Path(folder) / "spec" / bench).glob("*") if path.is_dir())
    if not samples:
        raise RecordError(f"no sample folders under {folder}/spec/{bench}")
    passed, failed = [], []
    for sample in samples:
        log = sample / "command.log"
        try:
            found = figures(log.read_text()) if log.is_file() else {}
        except RecordError:
            found = {}
        if MAIN[bench] in found:
            passed.append(found)
        else:
            failed.append(sample.name)
    return passed, failed


def summary(bench, passed, failed):
    """Rows of (figure, value) for one bench."""
    rows = [("runs", len(passed) + len(failed)), ("failed runs", len(failed))]
    if not passed:
        return rows
    if bench == "trim":
        residual = np.array([sample["residual_mv"][0] for sample in passed])
        rows += [("worst residual (mV)", float(residual.max())),
                 ("runs trimmed to 0.5 mV or less", int(np.sum(residual <= 0.5))),
                 ("runs trimmed to 0.6 mV or less", int(np.sum(residual <= 0.6)))]
    else:
        steps = [np.array(sample["step_mv"]) for sample in passed]
        if any(step.size != 63 for step in steps):
            raise RecordError("a codes sample printed other than 63 steps")
        ranges = np.array([min(sample["range_mv"]) for sample in passed])
        untrimmed = np.array([sample["untrimmed_mv"][0] for sample in passed])
        rows += [("smallest step (mV)", float(min(step.min() for step in steps))),
                 ("largest step (mV)", float(max(step.max() for step in steps))),
                 ("runs with a step at or below 0", int(sum(step.min() <= 0 for step in steps))),
                 ("smallest range (mV)", float(ranges.min())),
                 ("untrimmed offset sigma (mV)", float(untrimmed.std(ddof=1)) if untrimmed.size > 1 else float("nan"))]
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="BENCH:CORNER:FOLDER, one for each signoff sim --out folder")
    arguments = parser.parse_args()
    for run in arguments.runs:
        try:
            bench, corner, folder = run.split(":", 2)
        except ValueError:
            raise SystemExit(f"expected BENCH:CORNER:FOLDER, got {run}")
        passed, failed = collect(folder, bench)
        print(f"{bench} at {corner}")
        for name, value in summary(bench, passed, failed):
            print(f"  {name}: {value:.4g}" if isinstance(value, float) else f"  {name}: {value}")
        if failed:
            print(f"  failed: {', '.join(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
