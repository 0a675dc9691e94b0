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

    The quantity is a white floor and a sum of first-order sections j, each an Ornstein-Uhlenbeck
    process of variance sigma_j^2 and corner f_j, carried from cycle to cycle exactly:

        x_j[k+1] = a_j x_j[k] + sigma_j sqrt(1 - a_j^2) w,    a_j = exp(-2 pi f_j T)
        value_k  = sum_j x_j[k] + sqrt(S_w / 2h) w

    with w independent standard normal draws and h the stretch the value is held over (the
    white floor's mean over h has variance S_w / 2h). Sampled once a cycle, the series has

        S(f) = S_w + sum_j sigma_j^2 2T (1 - a_j^2) / (1 - 2 a_j cos(2 pi f T) + a_j^2)

    which is fitted to the given S(f) between F_LOW and f_ref/2 by non-negative least squares
    on the relative error, with corners three a decade from F_LOW/10 to f_ref/10. Well below
    f_ref a section is the Lorentzian (2 sigma_j^2 / pi f_j) / (1 + (f/f_j)^2), so a 1/f part
    comes out as equal sigma_j.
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
        # a decade of sections below the band lets the fit follow a slope steeper than 1/f there
        bottom, top = low / 10, TOP_SECTION * high * 2
        decades = math.log10(top / bottom)
        self.corners = np.logspace(math.log10(bottom), math.log10(top), round(decades * SECTIONS_PER_DECADE) + 1)
        self.decay = np.exp(-2 * math.pi * self.corners * period)
        cosine = np.cos(2 * math.pi * grid * period)[:, None]
        sections = 2 * period * (1 - self.decay ** 2) / (1 - 2 * self.decay * cosine + self.decay ** 2)
        basis = np.column_stack([np.ones(grid.size), sections])
        relative = basis / target[:, None]
        scale = np.linalg.norm(relative, axis=0)
        weights, _ = nnls(relative / scale, np.ones(grid.size), maxiter=50 * scale.size)
        weights = weights / scale
        self.white = float(weights[0])
        self.variances = weights[1:]
        self.fitted = basis @ weights / target
        self.grid = grid

        self.sigma = np.sqrt(self.variances)
        self.state = self.sigma * rng.standard_normal(self.corners.size)

    def draw(self, duration):
        """The quantity's mean over the next stretch of the given length, then one cycle on."""
        value = float(np.sum(self.state))
        if duration > 0:
            value += math.sqrt(self.white / (2 * duration)) * self.rng.standard_normal()
        self.state = self.decay * self.state + self.sigma * np.sqrt(1 - self.decay ** 2) * self.rng.standard_normal(self.state.size)
        return value
