"""Seeded noise series of a given spectrum, one value a reference cycle, for the plant."""

import math

import numpy as np
from scipy.optimize import nnls

# the band the plant's series cover, as the budget's integral does
F_LOW = 10e3
SECTIONS_PER_DECADE = 3
# the fastest section stays well below the reference, where a cycle is short against it
TOP_SECTION = 0.1


class Shaped:
    """A noise quantity with one-sided PSD S(f), drawn as its mean over each cycle.

    S(f) is fitted between F_LOW and f_ref/2 as a white floor and a sum of first-order sections
    with corners f_j, log-spaced from F_LOW to f_ref/10:

        S(f) = S_w + sum_j s_j / (1 + (f/f_j)^2),    S_w, s_j >= 0

    A section is an Ornstein-Uhlenbeck process of variance sigma_j^2 = pi f_j s_j / 2, carried
    from cycle to cycle exactly,

        x_j[k+1] = a_j x_j[k] + sigma_j sqrt(1 - a_j^2) w,    a_j = exp(-2 pi f_j T)

    and the white floor's mean over a stretch h has variance S_w / (2h). With w standard normal
    draws, a value is sum_j x_j + sqrt(S_w / 2h) w. A 1/f flicker part comes out as equal
    sigma_j, since sum_j s_j / (1 + (f/f_j)^2) tends to (pi/2) s_j f_j / (f ln r) for sections
    a factor r apart.
    """

    def __init__(self, freq, density, period, rng, low=F_LOW):
        freq = np.asarray(freq, float)
        density = np.asarray(density, float)
        high = 0.5 / period
        if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
            raise ValueError(f"noise grid {freq[0]:.3g}..{freq[-1]:.3g} Hz does not cover {low:.3g}..{high:.3g} Hz")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError("a noise density that is not a finite number of zero or more")
        self.period = period
        self.rng = rng

        # fit on a log grid over the band
        grid = np.logspace(math.log10(low), math.log10(high), 200)
        target = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(density, 1e-300))))
        decades = math.log10(TOP_SECTION * high * 2 / low)
        self.corners = np.logspace(math.log10(low), math.log10(TOP_SECTION * high * 2),
                                   max(2, round(decades * SECTIONS_PER_DECADE) + 1))
        basis = np.column_stack([np.ones(grid.size)] + [1 / (1 + (grid / corner) ** 2) for corner in self.corners])
        relative = basis / target[:, None]
        scale = np.linalg.norm(relative, axis=0)
        weights, _ = nnls(relative / scale, np.ones(grid.size), maxiter=50 * scale.size)
        weights = weights / scale
        self.white = float(weights[0])
        self.levels = weights[1:]
        self.fitted = basis @ weights / target
        self.grid = grid

        self.decay = np.exp(-2 * math.pi * self.corners * period)
        self.sigma = np.sqrt(math.pi * self.corners * self.levels / 2)
        self.state = self.sigma * rng.standard_normal(self.corners.size)

    def density(self, freq):
        """The fitted S(f)."""
        freq = np.asarray(freq, float)
        return self.white + np.sum(self.levels[:, None] / (1 + (freq[None, :] / self.corners[:, None]) ** 2), axis=0)

    def draw(self, duration):
        """The quantity's mean over the next stretch of the given length, then one cycle on."""
        value = float(np.sum(self.state))
        if duration > 0:
            value += math.sqrt(self.white / (2 * duration)) * self.rng.standard_normal()
        self.state = self.decay * self.state + self.sigma * np.sqrt(1 - self.decay ** 2) * self.rng.standard_normal(self.state.size)
        return value
