"""Preamplifier and latch as the converter sees them: a threshold and an input noise at x, both set by x's common mode."""

from dataclasses import dataclass, field

import numpy as np


@dataclass
class Comparator:
    """cmp = 1 when xp - xn plus the input noise exceeds the threshold; between the tabled common modes both are interpolated."""

    common: np.ndarray = field(default_factory=lambda: np.zeros(1))  # V, common modes of the trip runs
    trip: np.ndarray = field(default_factory=lambda: np.zeros(1))  # V, xp - xn at which the decision turns
    noise_common: np.ndarray = field(default_factory=lambda: np.zeros(1))  # V, common modes of the noise runs
    noise: np.ndarray = field(default_factory=lambda: np.zeros(1))  # V rms at x

    def __post_init__(self):
        for levels, values in ((self.common, self.trip), (self.noise_common, self.noise)):
            if len(levels) != len(values) or not len(levels) or np.any(np.diff(levels) <= 0):
                raise ValueError("a comparator table needs rising common modes, one value each")
        if np.any(self.noise < 0) or not np.all(np.isfinite(np.concatenate([self.trip, self.noise]))):
            raise ValueError("comparator noise must be finite and positive, its trips finite")

    def threshold(self, common):
        return np.interp(common, self.common, self.trip)

    def sigma(self, common):
        return np.interp(common, self.noise_common, self.noise)

    def decide(self, difference, common, rng=None):
        """1 where the decision goes to xp; noise is drawn only when a generator is given."""
        seen = np.asarray(difference, dtype=float)
        if rng is not None:
            seen = seen + self.sigma(common) * rng.standard_normal(seen.shape)
        return (seen > self.threshold(common)).astype(int)
