import numpy as np

from .parameters import ModelError

# one search is 6 bits of SETTLE = 8 plus 3 decisions, and 2 cycles of synchroniser, at 1 MHz
SEARCH_TIME = (6 * (8 + 3) + 2) * 1e-6
DECISION_LOW = 1 / SEARCH_TIME
FIT_ORDER = 2


def _vectors(*vectors, least=2):
    arrays = [np.asarray(vector, dtype=float) for vector in vectors]
    shape = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != shape or array.size < least:
            raise ModelError(f"need vectors of one length, at least {least} long")
        if not np.all(np.isfinite(array)):
            raise ModelError("vector holds a value that is not finite")
    return arrays


def rising_crossing(x, y, level):
    """First x at which y rises through level, by linear interpolation."""
    x, y = _vectors(x, y)
    above = y > level
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    if hits.size == 0:
        raise ModelError(f"no rising crossing of {level:g}")
    index = hits[0]
    return float(x[index] + (level - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def stage2_level(pre, out, vdd):
    """pre at which the second stage's out rises through vdd / 2."""
    return rising_crossing(pre, out, vdd / 2)


def balance(differential, current):
    """Input at which the held pre current is zero, and its slope there (vos_systematic, gm1).

    A quadratic fitted about the zero takes the slope, so a sweep a few hundred microvolts wide gives gm1
    at the trip and not a chord.
    """
    differential, current = _vectors(differential, current, least=FIT_ORDER + 2)
    if not np.all(np.diff(differential) > 0):
        raise ModelError("the input sweep must rise")
    zero = rising_crossing(differential, current, 0.0)
    fit = np.polynomial.Polynomial.fit(differential - zero, current, FIT_ORDER).convert()
    roots = fit.roots()
    roots = roots[np.isreal(roots)].real
    if roots.size == 0:
        raise ModelError("the fitted pre current has no zero")
    shift = roots[np.argmin(np.abs(roots))]
    slope = fit.deriv()(shift)
    if slope <= 0:
        raise ModelError("the pre current does not rise with the input")
    return float(zero + shift), float(slope)


def unit_current(counts, current):
    """Mean DAC unit current from the held pre current at each end of the count range.

    Every count moves one unit from foldn to foldp, which changes the pre current by two units, so the mean
    of the 63 adjacent differences is (I(63) - I(0)) / 126.
    """
    counts, current = _vectors(counts, current)
    ends = [np.nonzero(np.abs(counts - end) < 1e-6)[0] for end in (0, 63)]
    if any(index.size != 1 for index in ends):
        raise ModelError("the count sweep must hold counts 0 and 63 once each")
    unit = (current[ends[1][0]] - current[ends[0][0]]) / (2 * 63)
    if unit <= 0:
        raise ModelError("the pre current does not rise with the count")
    return float(unit)


def _power_integral(frequency, density, low, high):
    """Integral of density squared from low to high, exact where the density is a power law between points."""
    log_frequency = np.log(frequency)
    log_power = 2 * np.log(np.maximum(density, 1e-300))
    bounds = np.log(np.clip([low, high], frequency[0], frequency[-1]))
    inside = (log_frequency > bounds[0]) & (log_frequency < bounds[1])
    grid = np.concatenate([bounds[:1], log_frequency[inside], bounds[1:]])
    power = np.interp(grid, log_frequency, log_power)
    width = np.diff(grid)
    slope = np.diff(power) / width + 1
    start = np.exp(power[:-1] + grid[:-1])
    flat = np.abs(slope * width) < 1e-9
    growth = np.where(flat, width, np.expm1(slope * width) / np.where(flat, 1.0, slope))
    return float(np.sum(start * growth))


def _noise_vectors(frequency, *densities):
    arrays = _vectors(frequency, *densities, least=3)
    if not np.all(np.diff(arrays[0]) > 0) or arrays[0][0] <= 0:
        raise ModelError("frequencies must be positive and rising")
    if any(np.any(density < 0) for density in arrays[1:]):
        raise ModelError("a noise density is negative")
    return arrays


def _within(frequency, low, high):
    # a sweep's end points carry rounding, so the band may pass them by a few parts in 1e9
    slack = 1e-9
    if not (frequency[0] * (1 - slack) <= low < high <= frequency[-1] * (1 + slack)):
        raise ModelError(f"band {low:g} to {high:g} Hz lies outside the sweep")


def band_noise(frequency, input_density, low, high):
    """Input-referred rms noise from low to high."""
    frequency, input_density = _noise_vectors(frequency, input_density)
    _within(frequency, low, high)
    return float(np.sqrt(_power_integral(frequency, input_density, low, high)))


def decision_noise(frequency, output_density, input_density, low=DECISION_LOW):
    """Input-referred rms noise that one decision sees, an estimate from .noise.

    A decision samples out, which follows pre, so the noise at pre from low to the top of the sweep is
    divided by the gain from the input to pre at low. The sweep must run far past pre's pole, which then
    sets the upper edge. Noise slower than one search moves all of its decisions alike and acts as
    offset, which sets low. Each decision is then taken as independent, which is optimistic for the three
    votes of one bit, since they lie only one clock apart.
    """
    frequency, output_density, input_density = _noise_vectors(frequency, output_density, input_density)
    _within(frequency, low, frequency[-1])
    if np.any(input_density <= 0):
        raise ModelError("an input-referred density is not positive")
    gain = np.interp(np.log(low), np.log(frequency), output_density / input_density)
    return float(np.sqrt(_power_integral(frequency, output_density, low, frequency[-1])) / gain)
