"""Delay against temperature at the two supply ends, from a delay run with --at temp and vdd."""
import argparse
import datetime
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot

ROOT = Path(__file__).resolve().parents[2]
FOLDER = re.compile(r"^(?P<corner>\w+)_temp_(?P<temp>-?[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
MEASURE = re.compile(r"^(rising|falling)\s*=\s*([-+\d.eE]+)\s")


def read_run(folder):
    """{(vdd, edge): [(temp, delay_ns), ...]} from the delay bench's run logs under spec/delay."""
    curves = {}
    for run in sorted((folder / "spec/delay").iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            raise SystemExit(f"{run}: not a temperature and supply run")
        found = {}
        for line in (run / "run.log").read_text().splitlines():
            hit = MEASURE.match(line)
            if hit:
                found[hit.group(1)] = float(hit.group(2)) * 1e9
        if set(found) != {"rising", "falling"}:
            raise SystemExit(f"{run}: rising and falling delays not both measured")
        for edge, delay in found.items():
            curves.setdefault((float(match["vdd"]), edge), []).append((float(match["temp"]), delay))
    if not curves:
        raise SystemExit(f"{folder}: no delay runs")
    return {key: sorted(points) for key, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/figures/delay_temp"),
                        help="--out folder of the signoff sim delay run")
    parser.add_argument("--output", default=str(ROOT / "doc/figures/delay_vs_temperature.png"))
    arguments = parser.parse_args()
    folder = Path(arguments.run)
    curves = read_run(folder)

    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    colours = {1.05: "tab:red", 1.32: "tab:blue"}
    for (vdd, edge), points in sorted(curves.items()):
        temps, delays = zip(*points)
        axes.plot(temps, delays, "o-" if edge == "rising" else "s--", color=colours.get(vdd, "black"),
                  markersize=4, label=f"{vdd:.2f} V, {edge} out")
    axes.axhline(30, color="grey", linewidth=0.8)
    axes.axhline(15, color="grey", linewidth=0.6, linestyle=":")
    axes.set_ylim(0, 32)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("delay, 10 mV overdrive (ns)")
    axes.set_title("rintrim delay, tt process, extracted core", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    made = datetime.datetime.fromtimestamp(folder.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    figure.text(0.01, 0.01, f"run: signoff sim delay --corner tt --at temp --at vdd, {made}", fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plotted {folder} into {arguments.output}")


if __name__ == "__main__":
    main()
