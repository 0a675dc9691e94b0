"""Temperature drift after calibration: how far a locked part can warm or cool before VCTRL
leaves its band's reach."""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass

import numpy as np

from . import params
from .control import N_MAX, N_MIN, VHI, VLO
from .loop import PUMP_SPREAD, LoopFilter, Row, Sweep, calibrations, sampled_response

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


def paired(base, other):
    """Absolute temperatures of two block tables of one corner that differ in temperature alone."""
    if base.corner != other.corner:
        raise ValueError(f"tables of corners {base.corner} and {other.corner}")
    if abs(base.temp_c - other.temp_c) < 1.0:
        raise ValueError(f"both tables are at {base.temp_c:g} C")
    if (base.bands != other.bands or not np.allclose(base.vtune_v, other.vtune_v)
            or not np.allclose(base.pump_levels_v, other.pump_levels_v)):
        raise ValueError("the tables hold different bands, VTUNE points or pump levels")
    return base.temp_c + KELVIN, other.temp_c + KELVIN


def exponents(base, other):
    """g at VLO and at VHI, the largest over the bands, from two block tables of one corner at
    two temperatures: ln(f_other / f_base) / ln(T_other / T_base) at each point."""
    own, far = paired(base, other)
    ratio = math.log(far / own)
    result = []
    for level in VLO, VHI:
        vtune = base.level(level)
        result.append(max(math.log(other.frequency(band, vtune) / base.frequency(band, vtune)) / ratio
                          for band in base.bands))
    return tuple(result)


def between(base, other, kelvin):
    """base's table at kelvin between its own temperature and other's: every band frequency and
    pump current a power of absolute temperature through both tables' values, so that the
    curve's slope is also the measured one at either end."""
    own, far = paired(base, other)
    if not min(own, far) <= kelvin <= max(own, far):
        raise ValueError(f"{kelvin - KELVIN:g} C lies outside {base.temp_c:g} to {other.temp_c:g} C")
    share = math.log(kelvin / own) / math.log(far / own)

    def moved(mine, theirs):
        return mine * (theirs / mine) ** share

    return dataclasses.replace(base, temp_c=kelvin - KELVIN, band_hz=moved(base.band_hz, other.band_hz),
                               iu_up_a=moved(base.iu_up_a, other.iu_up_a), iu_dn_a=moved(base.iu_dn_a, other.iu_dn_a))


@dataclass
class After(Sweep):
    """The cases of a sweep after a drift of change_k kelvin, with those that lost lock."""
    change_k: float = 0.0
    lost: list = dataclasses.field(default_factory=list)


def bandwidth_after(base, other, change, ns=range(N_MIN, N_MAX + 1)):
    """Every case calibrated on base, after the part has moved by change kelvin towards other's
    temperature: VCTRL where the band then gives N f_ref, Kvco and the pump gain there, and the
    bandwidth and peaking at both ends of Icp's spread. A case whose VCTRL has passed VLO or VHI
    has lost lock and goes to lost as (n, band, code)."""
    own, far = paired(base, other)
    table = between(base, other, own + math.copysign(change, far - own))
    loop_filter = LoopFilter.of(table)
    spreads = np.array([1 - PUMP_SPREAD, 1 + PUMP_SPREAD])
    low, high = table.level(VLO), table.level(VHI)
    rows, lost = [], []
    for n in ns:
        target = n * table.f_ref_hz
        for band, code in calibrations(base, n):
            if not table.frequency(band, low) <= target <= table.frequency(band, high):
                lost.append((n, band, code))
                continue
            vtune = table.vtune_at(band, target)
            kvco = table.gain(band, vtune)
            icp = code * table.pump_gain(vtune) * spreads
            bandwidth, peaking = sampled_response(icp, np.full(2, kvco), n, loop_filter, table.t_ref)
            rows += [Row(n, band, code, vtune, kvco, float(current), float(spread), float(bw), float(db))
                     for current, spread, bw, db in zip(icp, spreads, bandwidth, peaking)]
    return After(rows, change_k=change, lost=lost)


def first_loss(base, other, step=1.0, ns=range(N_MIN, N_MAX + 1)):
    """The least move towards other's temperature, in steps of step kelvin, at which a case
    calibrated on base has VCTRL past VLO or VHI; None if none has at other's temperature."""
    own, far = paired(base, other)
    cases = [(n, band) for n in ns for band, _ in calibrations(base, n)]
    for index in range(1, math.floor(abs(far - own) / step) + 1):
        change = index * step
        table = between(base, other, own + math.copysign(change, far - own))
        low, high = table.level(VLO), table.level(VHI)
        if any(not table.frequency(band, low) <= n * table.f_ref_hz <= table.frequency(band, high)
               for n, band in cases):
            return change
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model.drift",
                                     description="bandwidth and lock after a drift, from a corner's block table "
                                                 "and one of the same corner at another temperature")
    parser.add_argument("table", help="block table the part is calibrated on")
    parser.add_argument("other", help="block table of the same corner at another temperature")
    parser.add_argument("--step", type=float, default=20.0, help="kelvin between the lines (default 20)")
    args = parser.parse_args(argv)
    base, other = params.load(args.table), params.load(args.other)
    own, far = paired(base, other)
    print(f"model.drift: calibrated at {base.temp_c:g} C on {args.table}, moving towards {other.temp_c:g} C "
          f"({args.other}), every case of N {N_MIN} to {N_MAX}, Icp at both ends of its spread")
    change = 0.0
    while change <= abs(far - own) + 1e-9:
        result = bandwidth_after(base, other, change)
        where = f"{base.temp_c + math.copysign(change, far - own):g} C"
        if result.rows:
            print(f"model.drift: {change:g} K ({where}): bandwidth {result.slowest.bandwidth_hz / 1e6:.2f} "
                  f"(N {result.slowest.n}, band {result.slowest.band}) to {result.fastest.bandwidth_hz / 1e6:.2f} MHz "
                  f"(N {result.fastest.n}, band {result.fastest.band}), peaking {result.peakiest.peaking_db:.2f} dB, "
                  f"{len(result.lost)} cases past VLO or VHI")
        else:
            print(f"model.drift: {change:g} K ({where}): every case past VLO or VHI")
        change += args.step
    loss = first_loss(base, other)
    if loss is None:
        print(f"model.drift: no case reaches VLO or VHI by {other.temp_c:g} C")
    else:
        print(f"model.drift: the first case reaches VLO or VHI after {loss:g} K")
    return 0


if __name__ == "__main__":
    sys.exit(main())
