"""Trip point against code at the four corners, and the step of 30 samples, from a signoff run's codes tables."""
import argparse
import csv
import datetime
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SAMPLES = 30


def read_table(path):
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    codes = [int(row["code"]) for row in rows]
    if codes != list(range(-32, 32)):
        raise SystemExit(f"{path}: codes -32..31 expected")
    return np.array(codes), np.array([float(row["trip_mv"]) for row in rows])


def stamp(figure, folder):
    made = datetime.datetime.fromtimestamp(folder.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    name = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    figure.text(0.01, 0.01, f"run: signoff run signoff/rintrim.toml, {name}, {made}", fontsize=6)


def corners_figure(folder, output):
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    for corner in CORNERS:
        codes, trips = read_table(folder / corner / "codes.csv")
        axes.plot(codes, trips, ".-", markersize=3, linewidth=0.8, label=corner)
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code c")
    axes.set_ylabel("trip point inp - inn (mV)")
    axes.set_title("rintrim trip point against code, nominal devices, extracted core", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    stamp(figure, folder)
    figure.tight_layout()
    figure.savefig(output)


def samples_figure(folder, output):
    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    for sample in range(1, SAMPLES + 1):
        codes, trips = read_table(folder / f"tt_sample_{sample}" / "codes.csv")
        axes.plot(codes[:-1] + 0.5, trips[:-1] - trips[1:], color="tab:blue", alpha=0.25, linewidth=0.7)
    axes.axhspan(0.28, 0.40, color="tab:green", alpha=0.12, label="nominal window at tt")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("trim code c (step from c - 1/2 to c + 1/2)")
    axes.set_ylabel("step Vos(c) - Vos(c + 1) (mV)")
    axes.set_title(f"rintrim trim step, {SAMPLES} mismatch samples, tt, extracted core", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    stamp(figure, folder)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/rintrim/spec/codes"),
                        help="the codes folder of a signoff run")
    arguments = parser.parse_args()
    folder = Path(arguments.run)
    corners_figure(folder, ROOT / "doc/figures/trip_vs_code.png")
    samples_figure(folder, ROOT / "doc/figures/step_samples.png")
    print(f"plotted {folder}")


if __name__ == "__main__":
    main()
