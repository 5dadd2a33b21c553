import numpy as np

from .parameters import ModelError

RON = 50e-3
CONTROL_DELAY = 5e-9
WINDOW = 20e-3
RATES = (0.25e6, 1e6, 4e6)
ADVANCES = range(16)
TOP = 63
PERCENTILES = (0.1, 99.9)


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError(f"{name} needs finite values")
    return values


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not np.isfinite(value) \
            or value <= 0:
        raise ModelError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def advanced_counts(counts, advance):
    """The count on the pins, the trimmed count plus the advance and saturating at 63, and whether it clipped."""
    counts = np.asarray(counts)
    if counts.size == 0 or not np.issubdtype(counts.dtype, np.integer) or np.any((counts < 0) | (counts > TOP)):
        raise ModelError("need whole counts from 0 to 63")
    if isinstance(advance, bool) or not isinstance(advance, (int, np.integer)) or not 0 <= advance <= 15:
        raise ModelError(f"the advance is a whole number from 0 to 15, not {advance!r}")
    wanted = counts + advance
    return np.minimum(wanted, TOP), wanted > TOP


def opening_current(offset, rate, ramp_delay, ron=RON, control_delay=CONTROL_DELAY):
    """Inductor current when the low side opens; negative is reverse current.

    While the low side is on, inp - inn is -ron i, which rises at rate ron as the current falls. out rises
    ramp_delay after the input passes the offset, and the low side opens control_delay later.
    """
    offset = _finite("the offset", offset)
    rate, ramp_delay, ron = (_positive(name, value) for name, value in
                             (("rate", rate), ("ramp delay", ramp_delay), ("ron", ron)))
    if isinstance(control_delay, bool) or not np.isfinite(control_delay) or control_delay < 0:
        raise ModelError("the control delay must be finite and not negative")
    return -offset / ron - rate * (ramp_delay + control_delay)


def opening_offsets(table, counts, advance):
    """Each part's offset at its trimmed count plus the advance, and whether its count clipped."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != TOP + 1 or not np.all(np.isfinite(table)):
        raise ModelError("need finite offsets of shape (parts, 64)")
    pins, clipped = advanced_counts(counts, advance)
    if pins.shape != table.shape[:1]:
        raise ModelError("need one count a part")
    return table[np.arange(table.shape[0]), pins], clipped


def summary(currents, window=WINDOW):
    """Share inside +-window in percent, the mean, and the 0.1 and 99.9 percentiles."""
    currents = _finite("the currents", currents)
    figures = {"inside_pct": float(100 * np.mean(np.abs(currents) <= window)), "mean": float(np.mean(currents))}
    for percentile in PERCENTILES:
        figures[f"p{percentile:g}"] = float(np.percentile(currents, percentile))
    return figures


def best_advance(shares):
    """The advance whose worst share over the conditions is largest, and that share.

    shares maps each advance to its shares inside the window, one a condition. A tie goes to the smaller
    advance.
    """
    if not shares:
        raise ModelError("need at least one advance")
    worst = {}
    for advance, values in shares.items():
        worst[advance] = float(np.min(_finite(f"advance {advance}", values)))
    best = min(worst, key=lambda advance: (-worst[advance], advance))
    return best, worst[best]
