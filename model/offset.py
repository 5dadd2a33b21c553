from dataclasses import dataclass

import numpy as np

from .parameters import ModelError, Parameters

COUNTS = np.arange(64)
ZERO = 32
WEIGHTS = 2 ** np.arange(6)
BITS = (COUNTS[:, None] >> np.arange(6)) & 1


@dataclass(frozen=True, eq=False)
class Dac:
    """Segment weights in units, and which segments sit on foldp at each count (64 rows, 0 or 1)."""

    name: str
    weights: np.ndarray
    select: np.ndarray

    def __post_init__(self):
        weights, select = np.asarray(self.weights), np.asarray(self.select)
        if weights.ndim != 1 or select.shape != (64, weights.size):
            raise ModelError(f"{self.name}: need one select column a segment over 64 counts")
        if not np.array_equal(select @ weights, COUNTS) or weights.sum() != 63:
            raise ModelError(f"{self.name}: the segments on foldp must add up to the count")


BINARY = Dac("binary", WEIGHTS, BITS)

# the upper two bits as three 16-unit segments, switched on one by one as N[5:4] rises, so that no carry
# swaps more than 16 units against 15
THERMOMETER = Dac("thermometer", np.array([1, 2, 4, 8, 16, 16, 16]),
                  np.column_stack([BITS[:, :4], *[(COUNTS >> 4) > level for level in range(3)]]).astype(int))

# pelgrom coefficients of the kit's mismatch library, delvto in V um and factuo as a share in um, each for
# one device and divided by sqrt(W L m)
KIT = {
    "lv_nmos": (3.9e-3, 0.5e-2),
    "lv_pmos": (2.2e-3, 0.33e-2),
    "hv_pmos": (4.5e-3, 0.4e-2),
}

# devices outside the DAC whose mismatch reaches Vos(0), one side of each matched pair. The model bench
# replaces gm over gm1 and current over gm1 with those of its own schematic operating point at its corner
# (from_operating_point); the values typed here are that reading at tt, 27 C, for the records and figures.
# The cascodes act only through the drain conductance of the devices below them, under 0.1 mV each, and
# the tail and stage 2 reach the input divided by the preamplifier's gain, so they are left out.
OFFSET_DEVICES = {
    "input pair": {"kind": "hv_pmos", "area": 200.0, "gm_ratio": 1.0, "current_ratio": 0.0513},
    "folding source": {"kind": "lv_nmos", "area": 352.0, "gm_ratio": 2.264, "current_ratio": 0.1228},
    "load mirror": {"kind": "lv_pmos", "area": 12.6, "gm_ratio": 1.208, "current_ratio": 0.0768},
}

# one DAC unit, 0.75 um by 10 um, at gm / I = 23.4 per V (same operating point, xseg5). The reference
# diode and the idac mirror scale every unit alike, so their mismatch would only move i0 and is not drawn.
UNIT_AREA = 7.5
UNIT_GM_OVER_CURRENT = 23.4


# devices read at the operating point: the name in OFFSET_DEVICES, and the instance path under rt_core
OPERATING_POINT = {"input pair": "xpreamp.xinp", "folding source": "xtrimdac.xfixp", "load mirror": "xpreamp.xloadp",
                   "unit": "xtrimdac.xseg5"}


def from_operating_point(points):
    """OFFSET_DEVICES with the ratios of one operating point, and the unit's gm over current.

    points holds (gm, drain current) for every device of OPERATING_POINT. Currents are taken as magnitudes,
    since the kit reports a pMOS drain current with its sign.
    """
    if set(points) != set(OPERATING_POINT):
        raise ModelError(f"the operating point needs {sorted(OPERATING_POINT)}, not {sorted(points)}")
    read = {}
    for name, values in points.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (2,) or not np.all(np.isfinite(values)):
            raise ModelError(f"{name}: need a finite gm and drain current")
        gm, current = values[0], abs(values[1])
        if gm <= 0 or current <= 0:
            raise ModelError(f"{name}: gm and drain current must not be zero or negative")
        read[name] = gm, current
    gm1 = read["input pair"][0]
    devices = {name: {**device, "gm_ratio": float(read[name][0] / gm1), "current_ratio": float(read[name][1] / gm1)}
               for name, device in OFFSET_DEVICES.items()}
    gm, current = read["unit"]
    return devices, float(gm / current)


def device_sigma(kind, area, gm_ratio, current_ratio):
    """Input-referred offset sigma of one device, in volts."""
    threshold, factor = KIT[kind]
    return float(np.hypot(gm_ratio * threshold, current_ratio * factor) / np.sqrt(area))


def offset_sigma(devices=OFFSET_DEVICES):
    """Vos(0) sigma from both halves of every listed pair, without the DAC's own share."""
    return float(np.sqrt(2 * sum(device_sigma(**device) ** 2 for device in devices.values())))


def unit_sigma(area=UNIT_AREA, gm_over_current=UNIT_GM_OVER_CURRENT, kind="lv_nmos"):
    """Relative current sigma of one DAC unit against the shared reference diode."""
    threshold, factor = KIT[kind]
    return float(np.hypot(gm_over_current * threshold, factor) / np.sqrt(area))


def _unit_errors(values, parts, name):
    values = np.zeros(parts) if values is None else np.asarray(values, dtype=float)
    if values.shape != parts:
        raise ModelError(f"the {name} unit needs one error a part")
    return values


def _errors(segment_errors, balance_error, centre_error, dac):
    segments = dac.weights.size
    segment_errors = np.zeros(segments) if segment_errors is None else np.asarray(segment_errors, dtype=float)
    if segment_errors.ndim not in (1, 2) or segment_errors.shape[-1] != segments:
        raise ModelError(f"segment errors need {segments} values a part, segment 0 first")
    parts = segment_errors.shape[:-1]
    balance_error = _unit_errors(balance_error, parts, "balance")
    centre_error = _unit_errors(centre_error, parts, "centring")
    if not all(np.all(np.isfinite(values)) for values in (segment_errors, balance_error, centre_error)):
        raise ModelError("an error is not finite")
    return segment_errors, balance_error, centre_error


def dac_difference(segment_errors=None, balance_error=None, centre=False, centre_error=None, dac=BINARY):
    """Units on foldp less units on foldn at every count, each segment scaled by its own current error.

    Without errors this is 2 N - 64, zero at code 0, and one unit less with the centring unit on foldn.
    With errors of shape (parts, segments) the result is (parts, 64).
    """
    segment_errors, balance_error, centre_error = _errors(segment_errors, balance_error, centre_error, dac)
    weights = dac.weights * (1 + segment_errors)
    foldp = weights @ dac.select.T
    foldn = weights @ (1 - dac.select).T + (1 + balance_error)[..., None]
    if centre:
        foldn = foldn + (1 + centre_error)[..., None]
    return foldp - foldn


def offsets(parameters, segment_errors=None, balance_error=None, mismatch=0.0, centre=False, centre_error=None,
            dac=BINARY):
    """Vos at counts 0 to 63: Vos(0) less the DAC's move from code 0, in units of i0 / gm1.

    Vos(0) is the systematic offset plus the mismatch term plus the DAC's own imbalance at code 0, which is
    zero for nominal devices. With centre set, the centring unit sinks from foldn and raises every offset by
    its own current over gm1, half a nominal step.
    """
    if not isinstance(parameters, Parameters):
        raise ModelError("offsets need a Parameters record")
    if not isinstance(centre, (bool, np.bool_)):
        raise ModelError("centre is on or off")
    difference = dac_difference(segment_errors, balance_error, centre, centre_error, dac)
    mismatch = np.asarray(mismatch, dtype=float)
    if mismatch.shape not in ((), difference.shape[:-1]) or not np.all(np.isfinite(mismatch)):
        raise ModelError("the mismatch term needs one finite value a part")
    untrimmed = parameters.vos_systematic + mismatch - difference[..., ZERO] * parameters.i0 / parameters.gm1
    trim = (difference - difference[..., ZERO:ZERO + 1]) * parameters.step / 2
    return untrimmed[..., None] - trim


class Population:
    """A fixed-seed draw of parts: segment, balance and centring unit current errors and the rest of Vos(0)."""

    def __init__(self, parts, seed, unit=None, offset=None, dac=BINARY):
        if not isinstance(parts, (int, np.integer)) or parts < 1:
            raise ModelError("a population needs a positive whole number of parts")
        unit = unit_sigma() if unit is None else unit
        offset = offset_sigma() if offset is None else offset
        self.dac = dac
        generator = np.random.default_rng(seed)
        self.segment_errors = generator.standard_normal((parts, dac.weights.size)) * unit / np.sqrt(dac.weights)
        self.balance_error = generator.standard_normal(parts) * unit
        self.mismatch = generator.standard_normal(parts) * offset
        # drawn last, so the draws above stay those of a population without the centring unit
        self.centre_error = generator.standard_normal(parts) * unit

    def offsets(self, parameters, centre=False):
        """Vos at every count for every part. Threshold mismatch stays put while i0 / gm1 follows the corner."""
        return offsets(parameters, self.segment_errors, self.balance_error, self.mismatch, centre, self.centre_error,
                       self.dac)


def deviations(model, transistors):
    """Model less transistors at every code, both given in code order -32 to 31."""
    model, transistors = (np.asarray(values, dtype=float) for values in (model, transistors))
    if model.shape != (64,) or transistors.shape != (64,):
        raise ModelError("need 64 offsets from each side, codes -32 to 31")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistors))):
        raise ModelError("an offset is not finite")
    return model - transistors


def worst(values):
    """Largest magnitude, whatever its sign or place."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("need finite values")
    return float(np.max(np.abs(values)))
