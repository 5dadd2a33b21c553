import os
from pathlib import Path

import numpy as np

from .measure import MeasureError, crossing, successive_approximation, trim_bits
from .ngspice import Ngspice

ROOT = Path(__file__).resolve().parents[2]

FINEST_STEP = 1e-6


def corner():
    """The corner that signoff set for this run."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
    return {"header": Path(os.environ["SIGNOFF_HEADER"]), "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"])}


class Macro:
    """The whole macro in its bench fixture, in one ngspice session (one mismatch sample)."""

    def __init__(self, run, ramp=""):
        self.vdd = run["vdd"]
        self.spice = Ngspice(log=run["folder"] / "ngspice.log")
        self.spice.circuit("\n".join([
            "* rintrim command bench",
            f".include {run['header']}",
            f".include {run['netlist']}",
            f".include {ROOT / 'cells/rintrim.spice'}",
            f".include {ROOT / 'bench/fixture.spice'}",
            "vsweep inps ramp dc 0",
            f"vramp ramp 0 dc 0 {ramp}",
        ]))

    def set_count(self, count):
        for bit, level in zip(range(5, -1, -1), trim_bits(count)):
            self.spice.command(f"alter vcode{bit} dc={level * self.vdd}")

    def set_temperature(self, temp):
        self.spice.command(f"option temp={temp}")

    def output_low(self, differential=0.0):
        """One decision: out after an operating point with inp - inn held at the given level."""
        self.spice.command(f"alter vsweep dc={differential}")
        self.spice.command("op")
        return self.spice.value("v(out)") < self.vdd / 2

    def sweep(self, low, high, step):
        self.spice.command(f"dc vsweep {low:.9g} {high:.9g} {step:.9g}")
        differential = self.spice.vector("v(inp)") - self.spice.vector("v(inn)")
        return differential, self.spice.vector("v(out)")

    def trip(self, guess=0.0, span=0.03, points=10, widenings=3):
        """inp - inn at which out rises through vdd / 2, found by narrowing dc sweeps.

        Every sweep starts from a fresh operating point, which costs more than a hundred sweep points, so a
        close guess with a fine step is the fast case.
        """
        for _ in range(widenings + 1):
            step = span / points
            differential, out = self.sweep(guess - span, guess + span, step)
            try:
                level = crossing(differential, out, self.vdd / 2)
                break
            except MeasureError:
                span *= 4
        else:
            raise MeasureError(f"out never crosses vdd / 2 within {guess:g} +- {span / 4:g} V")
        while step > FINEST_STEP:
            step /= 10
            differential, out = self.sweep(level - 15 * step, level + 15 * step, step)
            level = crossing(differential, out, self.vdd / 2)
        return level

    def trim(self, votes=3):
        """The controller's search at the present temperature; returns the count N."""
        def decide(count):
            self.set_count(count)
            return self.output_low(0.0)

        count = successive_approximation(decide, votes)
        self.set_count(count)
        return count


def report(name, value, digits=6):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)
