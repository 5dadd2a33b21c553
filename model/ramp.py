import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RegularGridInterpolator
from scipy.optimize import brentq

from .blocks import rising_crossing
from .parameters import ModelError

# the plain-ramp deck starts every ramp 50 mV below the trip, the level of a 1 A peak through 50 mOhm
START = 0.05
SLOPES = (200e3, 50e3, 12.5e3)
LOW_FREQUENCY_POINTS = 3


def _finite(name, values, least=1, ndim=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != ndim or min(values.shape, default=0) < least:
        raise ModelError(f"{name} needs {ndim} axis of at least {least} values")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")
    return values


def _rising(name, values, least=2):
    values = _finite(name, values, least)
    if not np.all(np.diff(values) > 0):
        raise ModelError(f"{name} must rise")
    return values


def _response(frequency, response):
    frequency = _rising("frequency", frequency, LOW_FREQUENCY_POINTS)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequency.shape or not np.all(np.isfinite(response)):
        raise ModelError("a response needs one finite complex value a frequency")
    if frequency[0] <= 0:
        raise ModelError("frequencies must be positive")
    return frequency, response


def group_delay(frequency, response):
    """Low-frequency group delay, from the phase slope over the lowest few points of an ac sweep.

    The response must have no phase inversion at low frequency, that is a positive real part there.
    """
    frequency, response = _response(frequency, response)
    low = response[:LOW_FREQUENCY_POINTS]
    if np.any(low.real <= 0):
        raise ModelError("the response is not positive at low frequency")
    phase = np.unwrap(np.angle(low))
    slope = np.polyfit(2 * np.pi * frequency[:LOW_FREQUENCY_POINTS], phase, 1)[0]
    return float(-slope)


def dc_gain(frequency, response):
    frequency, response = _response(frequency, response)
    return float(abs(response[0]))


def shunt(frequency, impedance):
    """Resistance and capacitance of a node at the lowest frequency of its ac impedance."""
    frequency, impedance = _response(frequency, impedance)
    admittance = 1 / impedance[0]
    if admittance.real <= 0 or admittance.imag <= 0:
        raise ModelError("the node impedance is not a resistor and capacitor")
    return float(1 / admittance.real), float(admittance.imag / (2 * math.pi * frequency[0]))


def crossing_delays(time, drive, output, threshold, level):
    """Time from drive rising through threshold to output rising through level."""
    time = _rising("time", time)
    return rising_crossing(time, output, level) - rising_crossing(time, drive, threshold)


@dataclass(frozen=True, eq=False)
class Ramp:
    """Block results that set the delay on an input ramp, SI units, pre and s2o as offsets and levels.

    gm1, tau_core: the held core's current into pre and its lag. r_pre, tau_pre: pre's own node with the
    input at the trip. load_pre, load_current: the current that rt_stage2 (resistor and clamps) pushes into
    pre against pre less the stage-2 trip level. grid_pre, grid_s2o, charge: the current into s2o against
    pre and s2o. threshold: s2o where out crosses vdd / 2. c2_s2o, c2: s2o's capacitance against its level.
    slew, output_delay: the time from s2o crossing the threshold to out crossing vdd / 2 against s2o's slope.
    tau_s2o: s2o's time constant at the threshold, for the linear estimate only.
    """

    gm1: float
    tau_core: float
    r_pre: float
    tau_pre: float
    load_pre: np.ndarray
    load_current: np.ndarray
    grid_pre: np.ndarray
    grid_s2o: np.ndarray
    charge: np.ndarray
    threshold: float
    c2_s2o: np.ndarray
    c2: np.ndarray
    slew: np.ndarray
    output_delay: np.ndarray
    tau_s2o: float

    def __post_init__(self):
        for name in ("gm1", "tau_core", "r_pre", "tau_pre", "threshold", "tau_s2o"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{name} must be a finite number, not {value!r}")
            if value <= 0:
                raise ModelError(f"{name} must be positive, not {value!r}")
        checked = {
            "load_pre": _rising("load_pre", self.load_pre, 3),
            "load_current": _finite("load_current", self.load_current, 3),
            "grid_pre": _rising("grid_pre", self.grid_pre),
            "grid_s2o": _rising("grid_s2o", self.grid_s2o),
            "charge": _finite("charge", self.charge, 2, ndim=2),
            "c2_s2o": _rising("c2_s2o", self.c2_s2o, 1),
            "c2": _finite("c2", self.c2),
            "slew": _rising("slew", self.slew),
            "output_delay": _finite("output_delay", self.output_delay, 2),
        }
        for name, value in checked.items():
            object.__setattr__(self, name, value)
        pairs = (("load_pre", "load_current"), ("c2_s2o", "c2"), ("slew", "output_delay"))
        if any(checked[first].shape != checked[second].shape for first, second in pairs):
            raise ModelError("every curve needs one value a point")
        if self.charge.shape != (self.grid_pre.size, self.grid_s2o.size):
            raise ModelError("the s2o current needs one value a pre and s2o point")
        if np.any(self.c2 <= 0) or np.any(self.output_delay <= 0) or self.slew[0] <= 0:
            raise ModelError("capacitances, slopes and delays must be positive")
        if not self.load_pre[0] < 0 < self.load_pre[-1] or not self.grid_pre[0] < 0 < self.grid_pre[-1]:
            raise ModelError("the pre curves must span the trip level")
        if not self.grid_s2o[0] < self.threshold < self.grid_s2o[-1]:
            raise ModelError("the s2o grid must span the threshold")
        object.__setattr__(self, "_charge", RegularGridInterpolator((self.grid_pre, self.grid_s2o), self.charge))
        # the core's own output conductance is what pre's admittance holds beyond the stage's load
        stage = -(np.interp(1e-3, self.load_pre, self.load_current)
                  - np.interp(-1e-3, self.load_pre, self.load_current)) / 2e-3
        object.__setattr__(self, "_core_conductance", 1 / self.r_pre - stage)
        object.__setattr__(self, "_load_at_trip", np.interp(0.0, self.load_pre, self.load_current))

    @property
    def c_pre(self):
        return self.tau_pre / self.r_pre

    @property
    def gain(self):
        return self.gm1 * self.r_pre

    @property
    def linear_delay(self):
        """The sum of the time constants: the lag of a linear chain on a ramp that started long before."""
        return self.tau_core + self.tau_pre + self.tau_s2o

    def _pre_current(self, lagged, pre):
        load = np.interp(pre, self.load_pre, self.load_current) - self._load_at_trip
        return self.gm1 * lagged - self._core_conductance * pre + load

    def _s2o_current(self, pre, s2o):
        point = [np.clip(pre, self.grid_pre[0], self.grid_pre[-1]), np.clip(s2o, self.grid_s2o[0], self.grid_s2o[-1])]
        return float(self._charge([point])[0])

    def output_time(self, slope):
        """s2o's delay at its threshold to out crossing vdd / 2, a power law in slope between the points."""
        if not math.isfinite(slope) or slope <= 0:
            raise ModelError("s2o must rise through its threshold")
        logs = np.log(self.slew), np.log(self.output_delay)
        place = np.clip(np.searchsorted(logs[0], math.log(slope)) - 1, 0, self.slew.size - 2)
        exponent = (logs[1][place + 1] - logs[1][place]) / (logs[0][place + 1] - logs[0][place])
        return float(math.exp(logs[1][place] + exponent * (math.log(slope) - logs[0][place])))

    def delay(self, slope, start=START):
        """Delay from the input crossing the trip to out crossing vdd / 2, for a ramp from start below it.

        The input sits at -start until the ramp begins, so every node starts at its dc point there.
        """
        if not math.isfinite(slope) or slope <= 0 or not math.isfinite(start) or start <= 0:
            raise ModelError("a ramp needs a positive slope and start")
        lowest, highest = self.load_pre[0], self.load_pre[-1]

        def pre_rest(lagged):
            return brentq(lambda pre: self._pre_current(lagged, pre), lowest, highest)

        def s2o_rest(pre):
            return brentq(lambda s2o: self._s2o_current(pre, s2o), self.grid_s2o[0], self.grid_s2o[-1])

        def derivative(time, state):
            lagged, pre, s2o = state
            return [(slope * time - lagged) / self.tau_core,
                    self._pre_current(lagged, pre) / self.c_pre,
                    self._s2o_current(pre, s2o) / np.interp(s2o, self.c2_s2o, self.c2)]

        def crossing(time, state):
            return state[2] - self.threshold
        crossing.terminal = True
        crossing.direction = 1

        try:
            pre = pre_rest(-start)
            initial = [-start, pre, s2o_rest(pre)]
        except ValueError as error:
            raise ModelError(f"no rest point at {-start:g} V: {error}") from error
        if initial[2] >= self.threshold:
            raise ModelError("out is already high at the start of the ramp")
        span = start / slope
        solution = solve_ivp(derivative, (-span, span + 1e-6), initial, method="LSODA", events=crossing,
                             rtol=1e-6, atol=[1e-7, 1e-7, 1e-6], max_step=min(self.tau_core, self.tau_pre) / 2)
        if solution.status < 0 or solution.t_events[0].size == 0:
            raise ModelError(f"s2o never reaches its threshold on a ramp of {slope:g} V/s")
        moment = float(solution.t_events[0][0])
        s2o_slope = derivative(moment, solution.y_events[0][0])[2]
        return moment + self.output_time(s2o_slope)


ARRAYS = ("load_pre", "load_current", "grid_pre", "grid_s2o", "charge", "c2_s2o", "c2", "slew", "output_delay")


def write_ramp(ramp, path, temp, delays):
    """The block results and the delays at each slope, for the records."""
    data = {"temp": temp, "slopes": [float(slope) for slope in delays],
            "delays": [float(value) for value in delays.values()]}
    for name in Ramp.__dataclass_fields__:
        value = getattr(ramp, name)
        data[name] = value.tolist() if name in ARRAYS else value
    Path(path).write_text(json.dumps(data) + "\n")


def read_delays(path):
    """Temperature and the delay at each slope (V/s) from a file that write_ramp left."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        temp, slopes, delays = data["temp"], data["slopes"], data["delays"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: {error}") from error
    values = _finite("delays", delays)
    slopes = _finite("slopes", slopes)
    if slopes.shape != values.shape or np.any(values <= 0) or np.any(slopes <= 0):
        raise ModelError(f"{path}: need one positive delay a positive slope")
    if isinstance(temp, bool) or not isinstance(temp, (int, float)) or not math.isfinite(temp):
        raise ModelError(f"{path}: temp must be a finite number")
    return float(temp), dict(zip(slopes.tolist(), values.tolist()))
