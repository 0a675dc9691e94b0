"""Temperature drift after calibration: how far a locked part can warm or cool before VCTRL
leaves its band's reach."""

import math
from dataclasses import dataclass

import numpy as np

from .control import N_MAX, N_MIN, VHI, VLO
from .loop import calibrations

KELVIN = 273.15

# The ring's frequency at a fixed band, VTUNE and range word goes as (T / T_cal)^g, T absolute,
# with g falling from VLO to VHI, where the tuning current, which hardly follows T, has its
# largest share. Each value is the largest that exponents() finds between a corner's table and
# its table in model/tables/temperature, rounded up.
EXPONENT_VLO = 0.80
EXPONENT_VHI = 0.30


def exponent(table, vtune):
    """g at vtune, linear between VLO and VHI and held beyond them."""
    low, high = table.level(VLO), table.level(VHI)
    share = min(max((vtune - low) / (high - low), 0.0), 1.0)
    return EXPONENT_VLO + share * (EXPONENT_VHI - EXPONENT_VLO)


def scale(table, vtune, kelvin):
    """Ring frequency at kelvin over that at the table's own temperature, at a fixed band and VTUNE."""
    calibrated = table.temp_c + KELVIN
    if kelvin <= 0:
        raise ValueError("absolute temperatures must be positive")
    return (kelvin / calibrated) ** exponent(table, vtune)


def change_for(table, vtune, ratio):
    """The temperature change (K) that scales the ring's frequency at vtune by ratio."""
    return (table.temp_c + KELVIN) * (ratio ** (1 / exponent(table, vtune)) - 1)


def frequency(table, band, vtune, kelvin):
    """The band's frequency at vtune after the part has moved to kelvin."""
    return table.frequency(band, vtune) * scale(table, vtune, kelvin)


@dataclass(frozen=True)
class Case:
    n: int
    band: int
    code: int
    vtune_v: float
    warm_k: float
    cool_k: float


def case(table, n, band, code):
    """Warm-up and cool-down (K) after calibration at the table's temperature until VCTRL, which
    the loop moves to hold n f_ref, reaches VLO and VHI of the band."""
    target = n * table.f_ref_hz
    low, high = table.level(VLO), table.level(VHI)
    if not table.frequency(band, low) < target < table.frequency(band, high):
        raise ValueError(f"band {band} does not reach {target / 1e9:.4f} GHz between VLO and VHI")

    # warming speeds the ring, so VCTRL walks down until VLO gives the target, and cooling up
    warm = change_for(table, low, target / table.frequency(band, low))
    cool = -change_for(table, high, target / table.frequency(band, high))
    return Case(n, band, code, table.vtune_at(band, target), warm, cool)


@dataclass
class Tolerance:
    cases: list

    @property
    def least_warm(self):
        return min(self.cases, key=lambda item: item.warm_k)

    @property
    def least_cool(self):
        return min(self.cases, key=lambda item: item.cool_k)


def tolerance(table, ns=range(N_MIN, N_MAX + 1)):
    """Every N, and every band and code the logic can pick there (CalibrationFailed where it
    cannot calibrate)."""
    return Tolerance([case(table, n, band, code) for n in ns for band, code in calibrations(table, n)])


def exponents(base, other):
    """g at VLO and at VHI, the largest over the bands, from two block tables of one corner at
    two temperatures: ln(f_other / f_base) / ln(T_other / T_base) at each point."""
    if base.corner != other.corner:
        raise ValueError(f"tables of corners {base.corner} and {other.corner}")
    if abs(base.temp_c - other.temp_c) < 1.0:
        raise ValueError(f"both tables are at {base.temp_c:g} C")
    if base.bands != other.bands or not np.allclose(base.vtune_v, other.vtune_v):
        raise ValueError("the tables hold different bands or VTUNE points")
    ratio = math.log((other.temp_c + KELVIN) / (base.temp_c + KELVIN))
    result = []
    for level in VLO, VHI:
        vtune = base.level(level)
        result.append(max(math.log(other.frequency(band, vtune) / base.frequency(band, vtune)) / ratio
                          for band in base.bands))
    return tuple(result)
