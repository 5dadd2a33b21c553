import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import numpy as np

from model.offset import ZERO, Population, offsets
from model.parameters import ModelError, read_parameters
from model.trim import VOTES, WINDOW, centred_search

USAGE = """The power-up check's window from the model: false fails of good parts at -40 C, 27 C and 125 C,
and the errors that each window catches.

PARAMETERS is the --out folder of
  signoff sim signoff/rintrim.toml model --corner tt --at temp=-40,27,125 --out PARAMETERS
whose runs each leave model_parameters.json. The table goes to OUT as reStructuredText."""

ROOM = 27.0
TEMPS = (-40.0, ROOM, 125.0)
PARTS = 100_000
POPULATION_SEED = 1
NOISE_SEED = 2
CHECK_SEED = 5
OUT = ROOT / "doc/check_window.rst"

# out levels far beyond any offset, for a comparator whose output is stuck
STUCK_HIGH = -1.0
STUCK_LOW = 1.0


@dataclass(frozen=True)
class Window:
    """W = base + floor(growth |c| / 8), c being the fuse's code."""

    base: int
    growth: int = 0

    @property
    def name(self):
        return f"{self.base}" if self.growth == 0 else f"{self.base} + {self.growth}|c|/8"

    def __call__(self, counts):
        counts = np.asarray(counts)
        return self.base + (self.growth * np.abs(counts - ZERO)) // 8


WINDOWS = (Window(2), Window(4), Window(6), Window(8), Window(10), Window(1, 3), Window(2, 3), Window(3, 3))
CHOSEN = Window(3, 3)


def decide_low(levels, noise_rms, generator, votes=VOTES):
    """Majority of votes decisions, each low when Vos plus its own noise draw is positive."""
    levels = np.asarray(levels, dtype=float)
    noise = noise_rms * generator.standard_normal((levels.size, votes)) if noise_rms > 0 else np.zeros((levels.size, votes))
    return 2 * np.sum(levels[:, None] + noise > 0, axis=1) > votes


def check(table, fuse_counts, window, noise_rms=0.0, seed=None):
    """The controller's check of every part: True where it fails.

    table holds the centred offsets (parts, 64). Out must read low at F - W and high at F + W + 1, and a side
    outside 0..63 is skipped.
    """
    table = np.asarray(table, dtype=float)
    counts = np.asarray(fuse_counts)
    if table.ndim != 2 or table.shape[1] != 64 or counts.shape != table.shape[:1]:
        raise ModelError("need centred offsets of shape (parts, 64) and one fuse count a part")
    if np.any((counts < 0) | (counts > 63)):
        raise ModelError("a fuse count lies outside 0..63")
    if noise_rms > 0 and seed is None:
        raise ModelError("decision noise needs a fixed seed")
    generator = np.random.default_rng(seed)
    rows = np.arange(counts.size)
    width = window(counts)
    lower, upper = counts - width, counts + width + 1
    lower_low = decide_low(table[rows, np.clip(lower, 0, 63)], noise_rms, generator)
    upper_low = decide_low(table[rows, np.clip(upper, 0, 63)], noise_rms, generator)
    return ((lower >= 0) & ~lower_low) | ((upper <= 63) & upper_low)


def one_sided(window=CHOSEN):
    """Fuse counts whose check decides one side only: those where only F + W + 1 is decided, then those
    where only F - W is."""
    counts = np.arange(64)
    width = window(counts)
    return counts[counts - width < 0], counts[counts + width + 1 > 63]


def fuse_pairs():
    """Count-bit masks of every double fuse-bit error: two code bits, or one code bit with the parity fuse."""
    masks = [(1 << first) | (1 << second) for first in range(6) for second in range(first + 1, 6)]
    return masks + [1 << bit for bit in range(6)]


def read_folder(folder):
    """Model parameters by temperature from a model bench run at -40 C, 27 C and 125 C."""
    found = {}
    for path in sorted(Path(folder).glob("spec/model/*/model_parameters.json")):
        parameters = read_parameters(path)
        if parameters.temp in found:
            raise ModelError(f"{path}: a second run at {parameters.temp:g} C")
        found[parameters.temp] = parameters
    if set(found) != set(TEMPS):
        raise ModelError(f"{folder}: parameters at {sorted(found)} C, {list(TEMPS)} C needed")
    return found


class Study:
    """A population trimmed at 27 C with the centred search, then checked at each temperature."""

    def __init__(self, parameters, parts=PARTS, seed=POPULATION_SEED):
        if set(parameters) != set(TEMPS):
            raise ModelError(f"parameters at {list(TEMPS)} C needed")
        self.parameters = parameters
        self.population = Population(parts, seed)
        room = parameters[ROOM]
        counts, left = centred_search(self.population.offsets(room, centre=True), self.population.offsets(room),
                                      room.noise_rms, NOISE_SEED)
        self.good = (np.abs(left) <= WINDOW) & (counts > 0) & (counts < 63)
        if not np.any(self.good):
            raise ModelError("no part trims within the window")
        self.counts = counts[self.good]

    def table(self, temp, segment_open=None, reference=1.0):
        """Centred offsets of the good parts at one temperature, with one segment open or i0 scaled."""
        population = self.population
        errors = population.segment_errors[self.good].copy()
        if segment_open is not None:
            errors[:, segment_open] = -1.0
        parameters = replace(self.parameters[temp], i0=self.parameters[temp].i0 * reference)
        return offsets(parameters, errors, population.balance_error[self.good], population.mismatch[self.good],
                       True, population.centre_error[self.good], population.dac)

    def failing(self, table, temp, window, counts=None, seed=CHECK_SEED):
        counts = self.counts if counts is None else counts
        return float(100 * np.mean(check(table, counts, window, self.parameters[temp].noise_rms, seed)))

    def margin(self, temp, window):
        """Smallest noiseless distance of a good part's decided side from the trip, in steps at temp."""
        table = self.table(temp)
        rows = np.arange(self.counts.size)
        width = window(self.counts)
        lower, upper = self.counts - width, self.counts + width + 1
        low_side = np.where(lower >= 0, table[rows, np.clip(lower, 0, 63)], np.inf)
        high_side = np.where(upper <= 63, -table[rows, np.clip(upper, 0, 63)], np.inf)
        return float(np.min(np.minimum(low_side, high_side)) / self.parameters[temp].step)

    def false_fails(self, windows=WINDOWS):
        """Share of good parts in percent that fail the check of their own code, by window and temperature."""
        tables = {temp: self.table(temp) for temp in TEMPS}
        return {window: {temp: self.failing(tables[temp], temp, window) for temp in TEMPS} for window in windows}

    def ends(self, window=CHOSEN):
        """The one-sided counts with the number of good parts whose fuses hold them, and whether the check of
        each count passes with out stuck on the side it decides and fails with out stuck on the other."""
        groups = []
        for counts, tested, other in zip(one_sided(window), (STUCK_HIGH, STUCK_LOW), (STUCK_LOW, STUCK_HIGH)):
            share = int(np.count_nonzero(np.isin(self.counts, counts)))
            passes = not np.any(check(np.full((counts.size, 64), tested), counts, window))
            caught = bool(np.all(check(np.full((counts.size, 64), other), counts, window)))
            groups.append((counts, share, passes, caught))
        return groups

    def coverage(self, windows=WINDOWS, shifts=(3, 6, 9, 12)):
        """Share of good parts in percent whose check fails under each error, by window and temperature."""
        errors = {}
        for temp in TEMPS:
            healthy = self.table(temp)
            step = self.parameters[temp].step
            cases = {
                "double fuse-bit error": ("pairs", healthy),
                "bias missing, out high": ("table", np.full_like(healthy, STUCK_HIGH)),
                "out stuck low": ("table", np.full_like(healthy, STUCK_LOW)),
                "DAC reference doubled": ("table", self.table(temp, reference=2.0)),
                "DAC reference halved": ("table", self.table(temp, reference=0.5)),
            }
            cases |= {f"segment {segment} open": ("table", self.table(temp, segment_open=segment))
                      for segment in range(6)}
            cases |= {f"offset moved {sign}{shift} steps": ("table", healthy + sign_value * shift * step)
                      for shift in shifts for sign, sign_value in (("+", 1), ("-", -1))}
            for name, (kind, table) in cases.items():
                for window in windows:
                    if kind == "pairs":
                        share = np.mean([self.failing(table, temp, window, self.counts ^ mask, CHECK_SEED + index)
                                         for index, mask in enumerate(fuse_pairs())])
                    else:
                        share = self.failing(table, temp, window)
                    errors.setdefault(name, {}).setdefault(window, {})[temp] = float(share)
        return errors


def _row(cells):
    return "   * - " + "\n     - ".join(cells)


def _span(counts):
    return f"{counts.min()} to {counts.max()}"


def write_table(path, command, study, false_fails, coverage, ends):
    temps = [f"{temp:g} C" for temp in TEMPS]
    lines = [f".. Generated by {command}; edit model/check.py, not this file.", "",
             "Check window from the model", "===========================", "",
             f"{study.population.segment_errors.shape[0]:,} parts are trimmed at 27 C with the centred search and "
             f"decision noise, and {int(study.good.sum()):,} of them land within 0.5 mV. The check of each of those "
             "parts at its own code then runs with decision noise at each temperature. W is the window in counts, "
             "and c is the fuse's code.", "",
             "False fails of good parts", "-------------------------", "",
             ".. list-table::", "   :header-rows: 1", "", _row(["W", *temps, "Least margin, steps"])]
    lines += [_row([window.name, *[f"{shares[temp]:.3f} %" for temp in TEMPS],
                    f"{min(study.margin(temp, window) for temp in TEMPS):.2f}"])
              for window, shares in false_fails.items()]
    lines += ["", "Errors caught", "-------------", "",
              "Each entry is the share of good parts whose check fails with the error, at -40 C, 27 C and 125 C.", "",
              ".. list-table::", "   :header-rows: 1", "", _row(["Error", *[window.name for window in false_fails]])]
    for name, by_window in coverage.items():
        lines.append(_row([name, *[" / ".join(f"{by_window[window][temp]:.1f}" for temp in TEMPS)
                                   for window in false_fails]]))

    lines += ["", "Counts tested on one side", "-------------------------", "",
              f"With W = {CHOSEN.name}, a fuse count within W of 0 or 63 puts one of its two decisions outside "
              "0..63, and the check makes the other decision alone. At these counts an out stuck on the side that "
              "is decided passes the check, while an out stuck on the other side fails it. The last column counts "
              f"the good parts whose fuses hold such a count, of {study.counts.size:,}. The good parts' fuse counts "
              f"span {study.counts.min()} to {study.counts.max()} (codes {study.counts.min() - ZERO} to "
              f"{study.counts.max() - ZERO}).", "",
              ".. list-table::", "   :header-rows: 1", "",
              _row(["Fuse counts", "Codes", "Decision made", "Out stuck high", "Out stuck low", "Good parts"])]
    for (counts, share, passes, caught), decision, stuck in zip(ends, ("F + W + 1, high", "F - W, low"),
                                                                 ("high", "low")):
        verdicts = {stuck: "passes" if passes else "fails",
                    "low" if stuck == "high" else "high": "fails" if caught else "passes"}
        lines.append(_row([_span(counts), _span(counts - ZERO), decision, verdicts["high"], verdicts["low"],
                           f"{share:,}"]))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    options = argparse.ArgumentParser(description=USAGE, formatter_class=argparse.RawDescriptionHelpFormatter)
    options.add_argument("parameters", type=Path)
    options.add_argument("--out", type=Path, default=OUT)
    arguments = options.parse_args()
    try:
        study = Study(read_folder(arguments.parameters))
        false_fails = study.false_fails()
        coverage = study.coverage()
        ends = study.ends()
    except ModelError as problem:
        raise SystemExit(f"check: {problem}")
    command = f"python3 model/check.py {arguments.parameters}"
    write_table(arguments.out, command, study, false_fails, coverage, ends)
    for window, shares in false_fails.items():
        print(f"W {window.name}: " + ", ".join(f"{shares[temp]:.3f} % at {temp:g} C" for temp in TEMPS))
    for counts, share, passes, caught in ends:
        print(f"one-sided counts {_span(counts)}: {share} of {study.counts.size} good parts, stuck out on the decided side "
              f"{'passes' if passes else 'fails'}, on the other {'fails' if caught else 'passes'}")


if __name__ == "__main__":
    main()
