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
