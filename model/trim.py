import numpy as np

from .parameters import ModelError

VOTES = 3
WINDOW = 0.5e-3


def _offset_table(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 2 or offsets.shape[1] != 64 or offsets.shape[0] < 1:
        raise ModelError("need offsets of shape (parts, 64), count 0 first")
    if not np.all(np.isfinite(offsets)):
        raise ModelError("an offset is not finite")
    return offsets


def search(offsets, noise_rms=0.0, seed=None, votes=VOTES):
    """The controller's search on N for every part at once; returns the final counts.

    Bit 5 first, each bit is set and kept when most of its decisions are low, that is when Vos plus the
    decision noise is still positive with both inputs at 0 V. Every decision is drawn apart, and SETTLE is
    taken as long enough for out to settle.
    """
    offsets = _offset_table(offsets)
    if not np.isfinite(noise_rms) or noise_rms < 0:
        raise ModelError("decision noise must be finite and not negative")
    if noise_rms > 0 and seed is None:
        raise ModelError("decision noise needs a fixed seed")
    generator = np.random.default_rng(seed)
    rows = np.arange(offsets.shape[0])
    count = np.zeros(offsets.shape[0], dtype=int)
    for bit in range(5, -1, -1):
        trial = count | 1 << bit
        level = offsets[rows, trial]
        if noise_rms > 0:
            noise = noise_rms * generator.standard_normal((rows.size, votes))
        else:
            noise = np.zeros((rows.size, votes))
        lows = np.sum(level[:, None] + noise > 0, axis=1)
        count = np.where(2 * lows > votes, trial, count)
    return count


def residuals(offsets, counts):
    offsets = _offset_table(offsets)
    counts = np.asarray(counts)
    if counts.shape != offsets.shape[:1] or np.any((counts < 0) | (counts > 63)):
        raise ModelError("need one count from 0 to 63 a part")
    return offsets[np.arange(offsets.shape[0]), counts]


def trim_yield(offsets, counts, window=WINDOW):
    """Share of parts in percent whose residual lies within the window and whose search did not saturate."""
    left = residuals(offsets, counts)
    saturated = (counts == 0) | (counts == 63)
    return float(100 * np.mean((np.abs(left) <= window) & ~saturated))


def centred_search(centred, running, noise_rms=0.0, seed=None, votes=VOTES):
    """The search with the centring unit on, and the residual it leaves with the unit off.

    centred and running are the offsets of the same parts with centre high and low. Returns the final counts
    and the residuals at those counts, read from running.
    """
    centred, running = _offset_table(centred), _offset_table(running)
    if centred.shape != running.shape:
        raise ModelError("centred and running offsets must cover the same parts")
    counts = search(centred, noise_rms, seed, votes)
    return counts, residuals(running, counts)


def worst_of_groups(values, group):
    """Largest magnitude in each run of group values, in order; a remainder shorter than group is dropped."""
    values = np.abs(np.asarray(values, dtype=float))
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise ModelError("need finite values in one vector")
    if not isinstance(group, (int, np.integer)) or group < 1 or values.size < group:
        raise ModelError("need at least one whole group")
    whole = values.size // group * group
    return values[:whole].reshape(-1, group).max(axis=1)


def residual_tail(values, limits=(0.4e-3, 0.5e-3), percentiles=(50, 99, 99.99), group=30, confidence=95):
    """Percentiles of |residual|, the share above each limit, and the worst of group parts.

    The worst of group comes from consecutive groups of the population, and is given at the stated
    percentile over those groups. Percentiles and limits are in the residuals' own unit, shares in percent.
    """
    magnitude = np.abs(np.asarray(values, dtype=float))
    if magnitude.ndim != 1 or magnitude.size == 0 or not np.all(np.isfinite(magnitude)):
        raise ModelError("need finite residuals in one vector")
    figures = {f"p{percentile:g}": float(np.percentile(magnitude, percentile)) for percentile in percentiles}
    figures |= {f"above_{limit:g}": float(100 * np.mean(magnitude > limit)) for limit in limits}
    figures[f"worst_of_{group}_p{confidence:g}"] = float(np.percentile(worst_of_groups(magnitude, group), confidence))
    return figures
