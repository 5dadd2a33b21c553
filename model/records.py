import argparse
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np

from model.application import ADVANCES, RATES, RON, best_advance, opening_current, opening_offsets, summary
from model.offset import ZERO, Population, worst
from model.parameters import ModelError, read_parameters
from model.ramp import read_delays
from model.trim import WINDOW, centred_search, residuals, search, trim_yield

USAGE = """Long records from the model: DAC linearity over 300 parts at typical, drift from 27 C to
-40 C and 125 C at the 27 C code over a trimmed population, and the current when a DCM buck's low
side opens, for the same population at each temperature, slope and trip advance.

The parameters at each temperature come from the model bench, which this script runs as
  signoff sim signoff/rintrim.toml model --corner tt --at temp=-40,27,125 -j JOBS --out OUT/sim
on the extracted core. Each run leaves model_parameters.json and model_ramp.json in its folder. The figures go to
OUT/model_records.txt, one "name = value" a line, and signoff's output to OUT/sim.log."""

ROOM = 27.0
ENDS = {"cold": -40.0, "hot": 125.0}
TEMPERATURES = {"cold": ENDS["cold"], "room": ROOM, "hot": ENDS["hot"]}
LINEARITY_PARTS = 300
LINEARITY_SEED = 3
DRIFT_PARTS = 100_000
DRIFT_SEED = 1
NOISE_SEED = 2
SAMPLE_PARTS = 30
DRIFT_LIMITS = (3.0e-3, 1.5e-3)


def linearity(table):
    """Steps Vos(c) - Vos(c + 1) of every part, and their DNL against each part's mean step."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 64 or not np.all(np.isfinite(table)):
        raise ModelError("need finite offsets of shape (parts, 64)")
    # counts rise as codes rise, so a step is one count's offset less the next one's
    steps = table[:, :-1] - table[:, 1:]
    mean = (table[:, 0] - table[:, -1]) / 63
    if np.any(mean <= 0):
        raise ModelError("a part's offset does not fall across the code range")
    return steps, steps / mean[:, None] - 1


def drift(room_table, end_table, counts):
    """Vos at the end temperature less Vos at 27 C, both at the 27 C code."""
    return residuals(end_table, counts) - residuals(room_table, counts)


def simulate(folder, jobs):
    """The model bench at tt and each temperature.

    Returns its parameters and its ramp delays, each by temperature, and signoff's exit.
    """
    temps = ",".join(f"{temp:g}" for temp in (ENDS["cold"], ROOM, ENDS["hot"]))
    command = ["signoff", "sim", "signoff/rintrim.toml", "model", "--corner", "tt", "--at", f"temp={temps}",
               "-j", str(jobs), "--out", str(folder)]
    # parameters left by an earlier run must not stand in for a failed one
    shutil.rmtree(folder, ignore_errors=True)
    with open(folder.with_suffix(".log"), "w") as log:
        finished = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    found, delays = {}, {}
    for path in sorted(folder.glob("spec/model/*/model_parameters.json")):
        parameters = read_parameters(path)
        found[parameters.temp] = parameters
    for path in sorted(folder.glob("spec/model/*/model_ramp.json")):
        temp, values = read_delays(path)
        delays[temp] = values
    return found, delays, finished.returncode


def records(parameters):
    """Every figure of the record, in display units, from the parameters at -40 C, 27 C and 125 C."""
    room = parameters[ROOM]
    figures = {"step_mv": room.step * 1e3, "noise_uvrms": room.noise_rms * 1e6}

    sample = Population(LINEARITY_PARTS, LINEARITY_SEED)
    steps, dnl = linearity(sample.offsets(room))
    figures |= {
        "linearity_parts": LINEARITY_PARTS,
        "dnl_worst_lsb": worst(dnl),
        "dnl_sigma_31_to_32_lsb": float(np.std(dnl[:, ZERO - 1])),
        "step_min_mv": float(np.min(steps)) * 1e3,
        "step_max_mv": float(np.max(steps)) * 1e3,
        "nonmonotonic_parts": int(np.sum(np.any(steps <= 0, axis=1))),
    }

    population = Population(DRIFT_PARTS, DRIFT_SEED)
    room_table = population.offsets(room)
    counts = search(room_table, room.noise_rms, seed=NOISE_SEED)
    figures |= {"drift_parts": DRIFT_PARTS, "trim_yield_27c_pct": trim_yield(room_table, counts, WINDOW)}
    for name, temp in ENDS.items():
        change = drift(room_table, population.offsets(parameters[temp]), counts)
        figures |= {
            f"drift_{name}_mean_mv": float(np.mean(change)) * 1e3,
            f"drift_{name}_sigma_mv": float(np.std(change)) * 1e3,
            f"drift_{name}_worst_mv": worst(change) * 1e3,
            f"drift_{name}_worst_of_{SAMPLE_PARTS}_mv": worst(change[:SAMPLE_PARTS]) * 1e3,
        }
        for limit in DRIFT_LIMITS:
            figures[f"drift_{name}_within_{limit * 1e3:g}mv_pct"] = float(100 * np.mean(np.abs(change) <= limit))
    return figures


def application(parameters, delays, population=None):
    """The current when the low side opens, for parts trimmed at 27 C by the centred search.

    Each part runs at each temperature with its 27 C count plus the advance k on the pins, at each rate of
    fall of the inductor current. delays holds the model's ramp delay by temperature and by slope (V/s); the
    slope of a rate is rate times RON. Currents are in mA.
    """
    room = parameters[ROOM]
    population = Population(DRIFT_PARTS, DRIFT_SEED) if population is None else population
    room_table = population.offsets(room)
    counts, _ = centred_search(population.offsets(room, centre=True), room_table, room.noise_rms, seed=NOISE_SEED)
    tables = {name: population.offsets(parameters[temp]) for name, temp in TEMPERATURES.items()}
    figures = {}
    for advance in ADVANCES:
        figures[f"application_k{advance}_clip_pct"] = float(100 * np.mean(opening_offsets(room_table, counts,
                                                                                         advance)[1]))
    shares = {advance: [] for advance in ADVANCES}
    for name, temp in TEMPERATURES.items():
        for rate in RATES:
            slope = rate * RON
            found = [value for key, value in delays.get(temp, {}).items() if abs(key - slope) <= 1e-9 * slope]
            if len(found) != 1:
                raise ModelError(f"no ramp delay at {temp:g} C and {slope:g} V/s")
            ramp_delay = found[0]
            label = f"{name}_{rate / 1e6:g}a_us".replace(".", "p")
            figures[f"application_{label}_ramp_delay_ns"] = ramp_delay * 1e9
            for advance in ADVANCES:
                offset, _ = opening_offsets(tables[name], counts, advance)
                figures_k = summary(opening_current(offset, rate, ramp_delay))
                figures[f"application_{label}_k{advance}_inside_pct"] = figures_k["inside_pct"]
                for statistic in ("mean", "p0.1", "p99.9"):
                    figures[f"application_{label}_k{advance}_{statistic.replace('.', '_')}_ma"] = \
                        figures_k[statistic] * 1e3
                if rate == 1e6:
                    shares[advance].append(figures_k["inside_pct"])
    best, share = best_advance(shares)
    figures["application_best_k_1a_us"] = best
    figures["application_best_k_1a_us_worst_inside_pct"] = share
    return figures


def main():
    options = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    options.add_argument("--out", type=Path, default=ROOT / "build/records/model")
    options.add_argument("--jobs", type=int, default=2)
    arguments = options.parse_args()
    folder = arguments.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)

    parameters, delays, status = simulate(folder / "sim", arguments.jobs)
    lines = ["# model records at tt, 1.2 V; parameters from block simulations on the extracted core",
             f"signoff_sim_exit = {status}"]
    missing = [temp for temp in TEMPERATURES.values() if temp not in parameters or temp not in delays]
    if missing:
        # a failed run is recorded too, and the target fails
        lines.append(f"# failed: the model bench left no parameters or ramp delays at "
                     f"{', '.join(f'{temp:g}' for temp in missing)} C")
        (folder / "model_records.txt").write_text("\n".join(lines) + "\n")
        raise SystemExit("\n".join(lines[1:]) + f", see {folder / 'sim.log'}")
    for temp in sorted(parameters):
        each = parameters[temp]
        lines.append(f"# {temp:g} C: i0 {each.i0 * 1e9:.4f} nA, gm1 {each.gm1 * 1e6:.3f} uS, step "
                     f"{each.step * 1e3:.4f} mV, systematic Vos {each.vos_systematic * 1e3:.4f} mV, "
                     f"decision noise {each.noise_rms * 1e6:.2f} uV rms")
    figures = records(parameters) | application(parameters, delays)
    lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    (folder / "model_records.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
