"""Trip point against code at typical, from the codes bench's table of a signoff run."""
import argparse
import csv
import datetime
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

ROOT = Path(__file__).resolve().parents[2]
RUNS = ["build/signoff/rintrim/spec/codes/tt/codes.csv", "build/signoff/rintrim.sim.codes/spec/codes/tt/codes.csv"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="codes.csv of one run (default: the newest signoff run at tt)")
    parser.add_argument("--output", default=str(ROOT / "doc/figures/trip_vs_code.png"))
    arguments = parser.parse_args()

    candidates = [Path(arguments.table)] if arguments.table else [ROOT / run for run in RUNS if (ROOT / run).is_file()]
    if not candidates:
        raise SystemExit("no codes.csv found; run the codes bench at tt first")
    table = max(candidates, key=lambda path: path.stat().st_mtime)
    with table.open() as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 64:
        raise SystemExit(f"{table}: {len(rows)} codes, 64 expected")
    codes = [int(row["code"]) for row in rows]
    trips = [float(row["trip_mv"]) for row in rows]

    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    axes.step(codes, trips, where="mid", color="tab:blue")
    axes.plot(codes, trips, ".", color="tab:blue", markersize=3)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code c")
    axes.set_ylabel("trip point inp - inn (mV)")
    axes.set_title("rintrim trip point, schematic, tt 27 C 1.2 V, nominal devices", fontsize=9)
    axes.grid(alpha=0.3)
    name = table.relative_to(ROOT) if table.is_relative_to(ROOT) else table
    made = datetime.datetime.fromtimestamp(table.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    figure.text(0.01, 0.01, f"run: {name}, written {made}", fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plotted {table} into {arguments.output}")


if __name__ == "__main__":
    main()
