import os
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .measure import MeasureError, centred_search, crossing, crossing_value, trim_bits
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

    def __init__(self, run, ramp="", drive="buffers", source=None):
        """drive is "buffers" (sg13g2_buf_1 on every trim pin) or "direct" (the code sources through 1 Ohm).

        source, when given, is netlist text that drives node ramp in place of the ramp source and the servo, such
        as a power stage; vsweep stays in series with it for the trim and the trip, and offsets() is not available.
        """
        if drive not in ("buffers", "direct"):
            raise ValueError(f"unknown trim drive {drive!r}")
        if source is not None and ramp:
            raise ValueError("a source replaces the ramp, so give one or the other")
        self.vdd = run["vdd"]
        self.temp = run["temp"]
        self.folder = run["folder"]
        self.spice = Ngspice(log=run["folder"] / "ngspice.log")
        self.text = "\n".join([
            "* rintrim command bench",
            f".include {run['header']}",
            f".include {run['netlist']}",
            f".include {ROOT / 'cells/rintrim.spice'}",
            f".include {ROOT / 'bench/macro_fixture.spice'}",
            f".include {ROOT / 'bench/code.spice'}",
            f".include {ROOT / f'bench/trim_{drive}.spice'}",
            "vsweep inps ramp dc 0",
            *([f"vramp ramp servo dc 0 {ramp}", "eservo servo 0 level xdut.pre 0", "vlevel level 0 dc 0"]
              if source is None else [source]),
        ])
        self.servo = source is None
        self.settings = {}
        self.spice.circuit(self.text)
        self.settle()

    def settle(self):
        """The circuit loaded again with nodesets at its present operating point, and the settings replayed.

        Without nodesets the operating point that starts every analysis takes dynamic gmin stepping, about 700
        Newton iterations; from nodesets near the solution it takes 5 to 30. The seed in the header starts the
        draw again at each load, so the reloaded circuit is the same mismatch sample.
        """
        self.spice.command("op")
        nodesets = [f".nodeset v({name})={value!r}" for name, value in sorted(self.spice.node_voltages().items())]
        self.spice.command("remcirc")
        self.spice.circuit("\n".join([self.text, *nodesets]))
        for command in self.settings.values():
            self.spice.command(command)

    def _set(self, key, command):
        self.settings[key] = command
        self.spice.command(command)

    def set_count(self, count):
        trim_bits(count)
        self._set("count", f"alter vcount dc={count}")

    def set_centre(self, on):
        self._set("centre", f"alter vcentre dc={self.vdd if on else 0.0}")

    def set_temperature(self, temp):
        """A new temperature, and nodesets at its operating point."""
        self._set("temp", f"option temp={temp}")
        if temp != self.temp:
            self.temp = temp
            self.settle()

    def output_low(self, differential=0.0):
        """One decision: out after an operating point with inp - inn held at the given level."""
        self.spice.command(f"alter vsweep dc={differential}")
        self.spice.command("op")
        return self.spice.value("v(out)") < self.vdd / 2

    def sweep(self, low, high, step):
        """inp - inn, out and pre over a dc sweep of the input."""
        self.spice.command(f"dc vsweep {low:.9g} {high:.9g} {step:.9g}")
        differential = self.spice.vector("v(inp)") - self.spice.vector("v(inn)")
        return differential, self.spice.vector("v(out)"), self.spice.vector("v(xdut.pre)")

    def trip(self, guess=0.0, span=0.003, points=10, widenings=3):
        """inp - inn at which out rises through vdd / 2, found by narrowing dc sweeps.

        pre at that point, the stage-2 trip level, is kept in trip_pre. A sweep whose wide steps cross the
        trip costs most, since out swings rail to rail between two points, so a close guess is the fast case.
        """
        for _ in range(widenings + 1):
            step = span / points
            swept = self.sweep(guess - span, guess + span, step)
            try:
                level = crossing(*swept[:2], self.vdd / 2)
                break
            except MeasureError:
                span *= 4
        else:
            raise MeasureError(f"out never crosses vdd / 2 within {guess:g} +- {span / 4:g} V")
        while step > FINEST_STEP:
            finer = step / 10
            try:
                swept = self._narrow(level, finer)
            except SpiceError as error:
                # a point right at the trip can fail every stepping method; once the last sweep resolves the
                # trip to 5 uV its level stands, and the reason goes to a file, away from the figures
                if step > TRIP_RESOLUTION:
                    raise
                with (self.folder / "trip_notes.log").open("a") as notes:
                    notes.write(f"kept the trip at a step of {step:.3g} V: {error}\n")
                break
            step = finer
            level = crossing(*swept[:2], self.vdd / 2)
        differential, out, pre = swept
        self.trip_pre = crossing_value(differential, out, self.vdd / 2, pre)
        return level

    def _narrow(self, level, step):
        """A sweep of 30 steps about level, tried again half a step over if a point fails."""
        try:
            return self.sweep(level - 15 * step, level + 15 * step, step)
        except SpiceError:
            return self.sweep(level - 14.5 * step, level + 15.5 * step, step)

    @contextmanager
    def _servo(self):
        """Servo on, and no transient fallback for an operating point.

        An operating point that fails inside the servo loop falls back to a transient run, which can take
        hours with the loop closed, so it is switched off and the failure is raised instead.
        """
        self._set("optran", "optran 1 1 1 0 0 0")
        self._set("servo", f"alter eservo gain={SERVO_GAIN}")
        try:
            yield
        finally:
            self._set("servo", "alter eservo gain=0")
            self._set("optran", f"optran {OPTRAN_DEFAULT}")

    def offsets(self, level):
        """inp - inn at every count 0..63 with the servo holding pre at the stage-2 trip level.

        One operating point a count replaces 64 trip searches. The servo gain keeps pre within 1/SERVO_GAIN of
        the input offset of the level, which at 10 mV of input is 10 uV of pre and well under 1 uV of input.
        The circuit is settled once with the servo closed, so that the nodesets hold pre at its level; then only
        the DAC's steering changes from count to count, and each operating point needs no gmin stepping. A dc
        sweep of the count instead fell back to gmin stepping wherever a count switched a segment, 64 times a
        run at ss_cold, and nodesets taken with the input at 0 V did so at every count for a sample whose
        untrimmed offset held pre on a clamp.
        """
        if not self.servo:
            raise MeasureError("offsets need the servo, which a source replaces")
        self._set("level", f"alter vlevel dc={level:.9g}")
        differential = []
        with self._servo():
            self.settle()
            for count in range(64):
                self.set_count(count)
                self.spice.command("op")
                differential.append(self.spice.value("v(inp)") - self.spice.value("v(inn)"))
        return np.array(differential)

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
