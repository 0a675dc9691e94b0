"""The pump trim's rule, as the logic applies it: code = round(K / dcount).

dcount is the difference of the divider counts over COUNT_CYCLES reference cycles with VTUNE
forced to VHI and to VLO, so it is proportional to the band's gain over N, and holding
code x dcount at K holds Icp x Kvco / N where the loop filter was designed.
"""

import math

F_REF = 250e6
COUNT_CYCLES = 256
CODE_MIN, CODE_MAX = 15, 60

# design point of the loop filter: Icp 48 uA with Kvco 2.5 GHz/V over VLO..VHI at N = 16
ICP_DESIGN = 48e-6
KVCO_DESIGN = 2.5e9
N_DESIGN = 16
VDD_DESIGN = 0.7

# unit current of iref at tt (Iu = 0.3 VDD / (16 Rb)); it puts the codes near 30, 46 and 24 at tt,
# ss and ff, inside CODE_MIN..CODE_MAX with room for the gain's spread over bands and crossings
IU = 0.9e-6

# ring gain over VLO..VHI of the band nearest 4.0 GHz at each process corner (band 6 at tt and ff,
# band 7 at ss), from the osc bench's tuning runs with vi's mirror split for noise (schematic)
KVCO_4GHZ = {"tt": 5.35e9, "ss": 3.08e9, "ff": 6.98e9}


def count(frequency, n):
    """Divider output edges in COUNT_CYCLES reference cycles: what the logic's counter holds."""
    return math.floor(COUNT_CYCLES * frequency / (n * F_REF))


def design_dcount():
    """dcount of the design point, exact (no count rounding)."""
    return COUNT_CYCLES * KVCO_DESIGN * 0.5 * VDD_DESIGN / (N_DESIGN * F_REF)


K = ICP_DESIGN / IU * design_dcount()


# The range of codes the trim uses at a corner, about its 4 GHz code. Until the oscillator
# bench's per-band codes are entered here, the band gains over N are taken to spread by
# GAIN_SPREAD either way about the 4 GHz band's.
GAIN_SPREAD = 1.25


def code_range(process):
    """The least and greatest code the trim is expected to pick at a process corner."""
    code = loop_code(process)
    return max(CODE_MIN + 2, round(code / GAIN_SPREAD)), min(CODE_MAX - 2, round(code * GAIN_SPREAD))


def loop_code(process):
    """The code the trim picks for the band nearest 4.0 GHz (N = 16) at a process corner."""
    return round(K / (design_dcount() * KVCO_4GHZ[process] / KVCO_DESIGN))


def wanted_code(f_lo, f_hi, n):
    """The code the trim's rule asks for from the ring frequencies at VLO and VHI, before the
    logic clips it to CODE_MIN..CODE_MAX; None where the band does not tune at all."""
    dcount = count(f_hi, n) - count(f_lo, n)
    if dcount <= 0:
        return None
    return round(K / dcount)


def pump_code(f_lo, f_hi, n):
    """The code the trim picks from the ring frequencies at VLO and VHI; None where it clips
    (the logic flags CAL_FAIL there)."""
    code = wanted_code(f_lo, f_hi, n)
    return code if code is not None and CODE_MIN <= code <= CODE_MAX else None


# The window word the logic's calibration picks at each process corner, seed-free: the pfdcp
# bench's trim_code in the clean-clone CI run of commit 1650590. The loop and power benches set
# the window (W5..W0) and the replica (WR5..WR0) to it.
WINDOW_WORD = {"tt": 23, "ss": 12, "ff": 44}


def window_word(process):
    """The window word the calibration picks at a process corner."""
    if process not in WINDOW_WORD:
        raise ValueError(f"no calibrated window word for process {process!r}")
    return WINDOW_WORD[process]
