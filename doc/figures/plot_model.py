"""Residual offset after trim of the model's population, with and without decision noise."""
import argparse
import datetime
import importlib.util
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "bench")]

from model.offset import Population  # noqa: E402
from model.parameters import read_parameters  # noqa: E402
from model.trim import residuals, search, trim_yield  # noqa: E402


def bench_settings():
    """Population size and seeds of the model bench, so the figure draws the parts that the bench trims."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench/model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.PARTS, bench.POPULATION_SEED, bench.NOISE_SEED


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?",
                        default=str(ROOT / "build/signoff/rintrim/spec/model/tt/model_parameters.json"),
                        help="model_parameters.json written by the model bench")
    parser.add_argument("--output", default=str(ROOT / "doc/figures/model_residual.png"))
    arguments = parser.parse_args()
    path = Path(arguments.parameters)
    parameters = read_parameters(path)
    parts, population_seed, noise_seed = bench_settings()

    table = Population(parts, population_seed).offsets(parameters)
    quiet = search(table)
    noisy = search(table, parameters.noise_rms, seed=noise_seed)

    figure, axes = plot.subplots(figsize=(6, 3.6), dpi=110)
    bins = np.linspace(-0.3, 0.7, 101)
    for counts, label, colour in ((quiet, "no decision noise", "tab:blue"),
                                  (noisy, f"decision noise {parameters.noise_rms * 1e6:.0f} uV rms", "tab:red")):
        left = residuals(table, counts) * 1e3
        axes.hist(left, bins=bins, histtype="step", color=colour,
                  label=f"{label}, {trim_yield(table, counts):.3f} % within 0.5 mV")
    for edge in (-0.5, 0.5):
        axes.axvline(edge, color="grey", linewidth=0.6)
    axes.set_yscale("log")
    axes.set_ylim(0.7, 3e5)
    axes.set_xlabel("residual offset after trim (mV)")
    axes.set_ylabel(f"parts of {parts:,}")
    axes.set_title(f"rintrim model, {parameters.temp:g} C, step {parameters.step * 1e3:.3f} mV", fontsize=9)
    axes.legend(fontsize=7, loc="upper left")
    axes.grid(alpha=0.3)
    made = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    figure.text(0.01, 0.01, f"parameters: {name}, model bench of {made}", fontsize=6)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plotted {path} into {arguments.output}")


if __name__ == "__main__":
    main()
