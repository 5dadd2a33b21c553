import numpy as np

CODES = range(-32, 32)


class MeasureError(ValueError):
    pass


def trim_bits(count):
    """Pin levels trim5..trim0 for the offset-binary count N = c + 32."""
    if not 0 <= count <= 63:
        raise MeasureError(f"count {count} outside 0..63")
    return [1 - (count >> 5 & 1)] + [count >> bit & 1 for bit in range(4, -1, -1)]


def code_of_count(count):
    return count - 32


def count_of_code(code):
    if code not in CODES:
        raise MeasureError(f"code {code} outside -32..31")
    return code + 32


def successive_approximation(output_low, votes=3):
    """The controller's search on N, from bit 5 down, keeping a bit on a majority of low decisions.

    output_low(count) returns True when out is low with both inputs at 0 V, that is when Vos is still positive.
    """
    count = 0
    for bit in range(5, -1, -1):
        trial = count | 1 << bit
        lows = sum(bool(output_low(trial)) for _ in range(votes))
        if 2 * lows > votes:
            count = trial
    return count


def centred_search(set_centre, output_low, votes=3):
    """successive_approximation with the centring unit on for every decision, and off again afterwards.

    The residual that counts is read with centre low, the part's running state, so centre is dropped even
    when a decision fails.
    """
    set_centre(True)
    try:
        return successive_approximation(output_low, votes)
    finally:
        set_centre(False)


def centring_shift(centred, running, offsets):
    """Trip with centre high less trip with centre low, and that shift over the mean step of the 64 codes."""
    offsets = _code_vector(offsets)
    if not (np.isfinite(centred) and np.isfinite(running)):
        raise MeasureError("centring shift needs two finite trip points")
    mean_step = (offsets[0] - offsets[-1]) / 63
    if mean_step <= 0:
        raise MeasureError("the trip does not fall across the code range")
    shift = float(centred - running)
    return shift, shift / mean_step


def crossing(x, y, level, rising=True):
    """First x where y crosses level in the given direction, by linear interpolation."""
    return crossing_value(x, y, level, x, rising)


def crossing_value(x, y, level, z, rising=True):
    """z where y first crosses level in the given direction, interpolated on the segment of that crossing."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    z = np.asarray(z, dtype=float)
    if x.shape != y.shape or z.shape != y.shape or x.size < 2 or \
            not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(z))):
        raise MeasureError("crossing needs finite vectors of one length, at least two points each")
    above = y > level if rising else y < level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    index = hits[0]
    share = (level - y[index]) / (y[index + 1] - y[index])
    return float(z[index] + share * (z[index + 1] - z[index]))


def steps(offsets):
    """Vos(c) - Vos(c + 1) for c = -32..30, from the 64 trip points in code order."""
    offsets = _code_vector(offsets)
    return offsets[:-1] - offsets[1:]


def trim_range(offsets):
    """Shift from code 0 towards each end: Vos(-32) - Vos(0) and Vos(0) - Vos(31)."""
    offsets = _code_vector(offsets)
    zero = offsets[32]
    return float(offsets[0] - zero), float(zero - offsets[63])


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


def ramp_trips(time, differential, output, half, start, end):
    """Input levels at which out rises and then falls again on an up-and-down ramp between start and end."""
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    keep = (time >= start) & (time <= end)
    rise_time = crossing(time[keep], output[keep], half, rising=True)
    after = keep & (time >= rise_time)
    fall_time = crossing(time[after], output[after], half, rising=False)
    rising_level = float(np.interp(rise_time, time, differential))
    falling_level = float(np.interp(fall_time, time, differential))
    return rising_level, falling_level


def trip_and_lag(rising_level, falling_level):
    """Mean of the two trip levels, and half their difference (positive when out lags the ramp)."""
    return (rising_level + falling_level) / 2, (rising_level - falling_level) / 2


def _code_vector(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (64,) or not np.all(np.isfinite(offsets)):
        raise MeasureError("need 64 finite trip points, codes -32..31")
    return offsets
