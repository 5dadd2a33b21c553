"""Current at the low side's opening against slope at the four corners, from a signoff run's application bench."""
import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
from matplotlib.ticker import NullFormatter
from plot_codes import stamp

ROOT = Path(__file__).resolve().parents[2]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
SLOPES = {"0p25a": 0.25, "1a": 1.0, "4a": 4.0}
FIGURE = re.compile(r"^(\w+) = (\S+)$")
WINDOW = 20


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def openings(figures, suffix, path):
    names = [f"opening_{slope}{suffix}_ma" for slope in SLOPES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"{path}: no {', '.join(missing)}")
    return [figures[name] for name in names]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build/signoff/rintrim/spec/app"),
                        help="the app folder of a signoff run")
    arguments = parser.parse_args()
    folder = Path(arguments.run)

    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    slopes = list(SLOPES.values())
    for number, corner in enumerate(CORNERS):
        path = folder / corner / "command.log"
        figures = read_figures(path)
        colour = f"C{number}"
        advance = int(figures.get("advance", -1))
        axes.plot(slopes, openings(figures, "", path), "o-", color=colour, linewidth=1,
                  label=f"{corner}, k = {advance}")
        axes.plot(slopes, openings(figures, "_k0", path), "o--", color=colour, linewidth=0.8, markersize=3,
                  alpha=0.6, label=f"{corner}, k = 0")
    axes.axhspan(-WINDOW, WINDOW, color="tab:green", alpha=0.1, label="plus or minus 20 mA")
    axes.axhline(0, color="grey", linewidth=0.6)
    axes.set_xscale("log")
    axes.set_xticks(slopes, [f"{slope:g}" for slope in slopes])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("inductor current slope while the low side is on (A/us)")
    axes.set_ylabel("current when the low side opens (mA)")
    axes.set_title("rintrim in a DCM buck, 50 mOhm, trimmed at 27 C, nominal devices", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(alpha=0.3)
    stamp(figure, folder)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/figures/application.png")
    print(f"plotted {folder}")


if __name__ == "__main__":
    main()
