import os
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .measure import MeasureError, centred_search, crossing, trim_bits
from .ngspice import Ngspice, SpiceError

ROOT = Path(__file__).resolve().parents[2]

FINEST_STEP = 1e-6
TRIP_RESOLUTION = 5e-6
SERVO_GAIN = 1000
OPTRAN_DEFAULT = "1 1 1 100n 10u 0"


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

    def __init__(self, run, ramp="", drive="buffers"):
        """drive is "buffers" (sg13g2_buf_1 on every trim pin) or "direct" (the code sources through 1 Ohm)."""
        if drive not in ("buffers", "direct"):
            raise ValueError(f"unknown trim drive {drive!r}")
        self.vdd = run["vdd"]
        self.folder = run["folder"]
        self.spice = Ngspice(log=run["folder"] / "ngspice.log")
        self.spice.circuit("\n".join([
            "* rintrim command bench",
            f".include {run['header']}",
            f".include {run['netlist']}",
            f".include {ROOT / 'cells/rintrim.spice'}",
            f".include {ROOT / 'bench/macro_fixture.spice'}",
            f".include {ROOT / 'bench/code.spice'}",
            f".include {ROOT / f'bench/trim_{drive}.spice'}",
            "vsweep inps ramp dc 0",
            f"vramp ramp servo dc 0 {ramp}",
            "eservo servo 0 level xdut.pre 0",
            "vlevel level 0 dc 0",
        ]))

    def set_count(self, count):
        trim_bits(count)
        self.spice.command(f"alter vcount dc={count}")

    def set_centre(self, on):
        self.spice.command(f"alter vcentre dc={self.vdd if on else 0.0}")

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
            finer = step / 10
            try:
                differential, out = self._narrow(level, finer)
            except SpiceError as error:
                # a point right at the trip can fail every stepping method; once the last sweep resolves the
                # trip to 5 uV its level stands, and the reason goes to a file, away from the figures
                if step > TRIP_RESOLUTION:
                    raise
                with (self.folder / "trip_notes.log").open("a") as notes:
                    notes.write(f"kept the trip at a step of {step:.3g} V: {error}\n")
                break
            step = finer
            level = crossing(differential, out, self.vdd / 2)
        return level

    def _narrow(self, level, step):
        """A sweep of 30 steps about level, tried again half a step over if a point fails."""
        try:
            return self.sweep(level - 15 * step, level + 15 * step, step)
        except SpiceError:
            return self.sweep(level - 14.5 * step, level + 15.5 * step, step)

    def stage2_level(self, coarse=0.01, fine=2e-4, span=0.01):
        """pre at which out rises through vdd / 2, found with the servo holding pre at a swept level."""
        with self._servo():
            level = self._level_crossing(0.2 * self.vdd, 0.95 * self.vdd, coarse)
            return self._level_crossing(level - span, level + span, fine)

    @contextmanager
    def _servo(self):
        """Servo on, and no transient fallback for an operating point.

        An operating point that fails inside the servo loop falls back to a transient run, which can take
        hours with the loop closed, so it is switched off and the failure is raised instead.
        """
        self.spice.command("optran 1 1 1 0 0 0")
        self.spice.command(f"alter eservo gain={SERVO_GAIN}")
        try:
            yield
        finally:
            self.spice.command("alter eservo gain=0")
            self.spice.command(f"optran {OPTRAN_DEFAULT}")

    def _level_crossing(self, low, high, step):
        self.spice.command(f"dc vlevel {low:.9g} {high:.9g} {step:.9g}")
        return crossing(self.spice.vector("v(level)"), self.spice.vector("v(out)"), self.vdd / 2)

    def offsets(self, level, fraction=1):
        """inp - inn at every count 0..63 with the servo holding pre at the stage-2 trip level.

        One dc sweep of vcount replaces 64 trip searches. The servo gain keeps pre within 1/SERVO_GAIN of the
        input offset of the level, which at 10 mV of input is 10 uV of pre and well under 1 uV of input.
        With fraction = 16 the sweep moves the pins in sixteenths of a count, which needs the direct drive and
        keeps ngspice close to its last solution, so that it rarely falls back to gmin stepping.
        """
        self.spice.command(f"alter vlevel dc={level:.9g}")
        with self._servo():
            self.spice.command(f"dc vcount 0 63 {1 / fraction:.9g}")
            counts = self.spice.vector("v(count)")
            differential = self.spice.vector("v(inp)") - self.spice.vector("v(inn)")
        if counts.shape != (63 * fraction + 1,):
            raise MeasureError(f"the count sweep gave {counts.size} points, {63 * fraction + 1} expected")
        whole = counts[::fraction]
        if np.any(np.abs(whole - np.arange(64)) > 1e-6):
            raise MeasureError("the count sweep did not give counts 0..63")
        return differential[::fraction]

    def trim(self, votes=3):
        """The controller's search at the present temperature, centre high while it decides; returns the count N.

        centre is low when this returns, so trip points taken afterwards are those of the running part.
        """
        # an operating point has no noise, so its decision at a count is the same for every vote
        decisions = {}

        def decide(count):
            if count not in decisions:
                self.set_count(count)
                decisions[count] = self.output_low(0.0)
            return decisions[count]

        count = centred_search(self.set_centre, decide, votes)
        self.set_count(count)
        return count


def report(name, value, digits=6):
    if not np.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)
