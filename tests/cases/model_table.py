#!/usr/bin/env python3
"""Writes model_table.json, a made-up block table for the model's tests (not a corner)."""

import json
from pathlib import Path

import numpy as np

VDD = 0.7
VTUNE = [0.175, 0.2333, 0.2917, 0.35, 0.4083, 0.4667, 0.525]

# band 0 at 6.5 GHz down to band 15 at 2.8 GHz at VMID, 1.35 /V of relative gain, slight bow
RATIO = (2.8 / 6.5) ** (1 / 15)
GAIN = 1.35
BOW = -0.4

# UP and DN per code at VCTRL of 0.25, 0.5 and 0.75 VDD, 0.9 uA on average at VMID: UP sags and DN
# grows as VCTRL rises, 3.4% apart at VMID
PUMP_LEVELS = [0.175, 0.35, 0.525]
UP = [0.95e-6, 0.915e-6, 0.87e-6]
DOWN = [0.83e-6, 0.885e-6, 0.93e-6]


def band(index):
    middle = 6.5e9 * RATIO ** index
    return [middle * (1 + GAIN * (v - 0.35) + BOW * (v - 0.35) ** 2) for v in VTUNE]


def noise():
    freq = np.logspace(3, 9, 25)
    return {
        "freq_hz": freq.tolist(),
        "pump_a2_hz": (2e-25 * (1 + 1e6 / freq)).tolist(),
        "vi_a2_hz": (4e-23 * (1 + 3e6 / freq)).tolist(),
        "ring_hz_per_a": 4e12,
        "ring_dbc_hz": (-95 - 20 * np.log10(freq / 1e6) + 10 * np.log10(1 + 3e5 / freq)).tolist(),
        "divider_s_rms": 0.1e-12,
        "buffer_s_rms": 0.1e-12,
    }


def table():
    return {
        "corner": "tt",
        "generator": "tests/cases/model_table.py (made-up test table, not a corner)",
        "vdd_v": VDD,
        "temp_c": 25.0,
        "f_ref_hz": 250e6,
        "vtune_v": VTUNE,
        "band_hz": [band(index) for index in range(16)],
        "iu_a": 0.9e-6,
        "pump_levels_v": PUMP_LEVELS,
        "iu_up_a": UP,
        "iu_dn_a": DOWN,
        "r1_ohm": 4.9e3,
        "c1_f": 33e-12,
        "c2_f": 0.95e-12,
        "r3_ohm": 6e3,
        "c3_f": 0.35e-12,
        "pfd_reset_s": 40e-12,
        "static_error_s": -2e-12,
        "window_trim": [0, 16, 32, 48, 63],
        "window_lo_s": [-14e-12, -16e-12, -18e-12, -20e-12, -22e-12],
        "window_hi_s": [14e-12, 16e-12, 18e-12, 20e-12, 22e-12],
        "replica_hz": [400e6, 310e6, 228e6, 164e6, 120e6],
        "vi_settle_s": 30e-9,
        "noise": noise(),
    }


if __name__ == "__main__":
    path = Path(__file__).with_name("model_table.json")
    path.write_text(json.dumps(table(), indent=1) + "\n")
