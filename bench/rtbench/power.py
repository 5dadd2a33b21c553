import numpy as np

from .measure import MeasureError


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2 or \
            not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("a waveform needs finite time and signal vectors of one length, at least two points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise at every point")
    return time, signal


def crossings(time, signal, level, rising=True):
    """Every time at which signal crosses level in the given direction, by linear interpolation."""
    time, signal = _waveform(time, signal)
    above = signal > level if rising else signal < level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    share = (level - signal[hits]) / (signal[hits + 1] - signal[hits])
    return time[hits] + share * (time[hits + 1] - time[hits])


def last_crossing(time, signal, level, start, end, rising=True):
    """The last crossing in the given direction between start and end."""
    times = crossings(time, signal, level, rising)
    inside = times[(times >= start) & (times <= end)]
    if inside.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g} "
                           f"between {start:.6g} s and {end:.6g} s")
    return float(inside[-1])


def value_at(time, signal, instant):
    """signal at instant, interpolated; instant must lie within the waveform."""
    time, signal = _waveform(time, signal)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.6g} s lies outside the waveform")
    return float(np.interp(instant, time, signal))


def last_opening(time, gate, cycles, level=0.5):
    """Turn-on and opening of the low side in the last cycle, from its gate.

    The gate must open exactly once a cycle; fewer openings mean a cycle never ended, more a second
    opening within one.
    """
    openings = crossings(time, gate, level, rising=False)
    if openings.size != cycles:
        raise MeasureError(f"the low side opened {openings.size} times in {cycles} cycles")
    opening = float(openings[-1])
    return last_crossing(time, gate, level, time[0], opening), opening


def ramp_delay(time, differential, output, trip, half, start, end):
    """The rising edge of out between start and end, and its delay from inp - inn last rising through trip.

    The edge is the last one in the interval, the one that the opening followed. inp - inn must cross the trip
    between start and that edge; an out that rose before the input reached the trip has no delay on the ramp.
    """
    edge = last_crossing(time, output, half, start, end)
    try:
        crossing = last_crossing(time, differential, trip, start, edge)
    except MeasureError as error:
        raise MeasureError(f"out rose at {edge:.6g} s before inp - inn reached the trip ({error})") from None
    return edge, edge - crossing


def early(current):
    """Current at the opening when the low side opens before zero, else 0."""
    if not np.isfinite(current):
        raise MeasureError("current at the opening is not finite")
    return max(0.0, float(current))
