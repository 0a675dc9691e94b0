"""Reference spur of a locked clock from the phase of its edges."""

from dataclasses import dataclass

import numpy as np

from .tie import time_interval_error


@dataclass
class Spur:
    dbc: float              # each sideband at f_ref, 20 log10(A/2)
    phasor: complex         # phase component at f_ref, A exp(j psi) (rad), referred to t = 0
    harmonic: int           # the largest of harmonics 2 .. harmonics of f_ref
    harmonic_dbc: float


def reference_spur(edges, f_ref, cycles=16, harmonics=4):
    """Spur at f_ref (and its largest harmonic up to the given one) from rising-edge times.

    The edges' phase error theta_k is sampled at the fitted edge times over exactly cycles
    reference periods, so each harmonic h of f_ref falls on a bin:

        c_h = (2 / K) sum_k theta_k exp(-j 2 pi h f_ref t_k),  A_h = |c_h|

    A small sinusoidal phase modulation of amplitude A puts A/2 into each sideband, so the spur
    is 20 log10(A_h / 2) dBc. The reference frequency is taken as the fitted output frequency
    over N, which is f_ref itself in lock.
    """
    tie = time_interval_error(edges, f_ref, cycles)
    if not 2 <= harmonics < tie.per_cycle / 2:
        raise ValueError(f"harmonics must be 2 .. {tie.per_cycle // 2 - 1} with {tie.per_cycle} edges a cycle")
    locked = 1 / (tie.per_cycle * tie.period)
    theta = tie.phase
    phasors = {h: 2 / len(theta) * np.sum(theta * np.exp(-2j * np.pi * h * locked * tie.ideal))
               for h in range(1, harmonics + 1)}
    dbc = {h: 20 * np.log10(abs(c) / 2) for h, c in phasors.items()}
    worst = max(range(2, harmonics + 1), key=lambda h: dbc[h])
    return Spur(float(dbc[1]), complex(phasors[1]), worst, float(dbc[worst]))
