"""Interim stand-ins for blocks.pump_units, params.load of a loop table, model.loop.response_at and
measure.step_response_figures until their own versions are merged; installed only where missing."""

import json
import math
from collections import namedtuple
from pathlib import Path

import numpy as np

import blocks
import measure
import pfdcp
import spicerun as sr
import trim
from measure import MeasurementError
from model import loop as model_loop
from model import params


def pump_units(process, vdd):
    codes = sorted({*trim.code_range(process), trim.loop_code(process)})
    drawn = pfdcp.currents(sr.setting("NETLIST"), "pump_dc", codes, vdd)
    levels = [share * vdd for share in pfdcp.LEVELS]
    up = [blocks.unit_current(codes, [drawn[code][0][index] for code in codes]) for index in range(len(levels))]
    dn = [blocks.unit_current(codes, [drawn[code][1][index] for code in codes]) for index in range(len(levels))]
    middle = pfdcp.LEVELS.index(0.5)
    mean = blocks.unit_current(codes, [(drawn[code][0][middle] + drawn[code][1][middle]) / 2 for code in codes])
    return levels, up, dn, mean


original_load = params.load


def load(path):
    data = json.loads(Path(path).read_text())
    if "bands" not in data:
        return original_load(path)
    full = dict(data)
    full["band_hz"] = [data["band_hz"][0]] * params.BANDS
    full.update({"window_trim": [32], "window_lo_s": [-1e-9], "window_hi_s": [1e-9], "replica_hz": [],
                 "vi_settle_s": 0.0,
                 "noise": {"freq_hz": [1e3, 1e9], "pump_a2_hz": [1e-30, 1e-30], "vi_a2_hz": [1e-30, 1e-30],
                           "ring_hz_per_a": 1.0, "ring_dbc_hz": [-100.0, -160.0], "divider_s_rms": 0.0,
                           "buffer_s_rms": 0.0}})
    table = params.parse(full, str(path))
    levels = np.array(data["pump_levels_v"])
    gain = np.minimum(data["iu_up_a"], data["iu_dn_a"])
    object.__setattr__(table, "pump_gain", lambda vtune: float(np.interp(vtune, levels, gain)))
    return table


def sampled_response(icp, kvco, n, loop_filter, t_ref, freq=model_loop.GRID, aliases=400):
    freq = np.asarray(freq)[np.asarray(freq) < 0.5 / t_ref]
    k = np.arange(-aliases, aliases + 1)

    def gain(s):
        return icp * kvco * loop_filter.impedance(s) / (n * s)

    s = 2j * np.pi * freq
    around = gain(s[:, None] + 2j * np.pi * k[None, :] / t_ref).sum(axis=1)
    return bandwidth_of(freq, np.abs(gain(s) / (1 + around)))


def bandwidth_of(freq, curve):
    level = 1 / math.sqrt(2)
    top = int(np.argmax(curve))
    below = np.nonzero(curve[top:] < level)[0]
    if len(below) == 0:
        raise ValueError("the response never falls 3 dB inside the grid")
    at = top + int(below[0])
    x0, x1 = math.log(freq[at - 1]), math.log(freq[at])
    y0, y1 = curve[at - 1], curve[at]
    return math.exp(x0 + (y0 - level) / (y0 - y1) * (x1 - x0)), 20 * math.log10(float(np.max(curve)))


def response_at(table, n, code, kvco, vtune):
    return sampled_response(code * table.pump_gain(vtune), kvco, n, model_loop.LoopFilter.of(table), table.t_ref)


Response = namedtuple("Response", "bandwidth_hz peaking_db")


def step_response_figures(errors, step_at, period, tail=16):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or not np.all(np.isfinite(errors)):
        raise MeasurementError("phase errors must be one finite series")
    if not 1 <= step_at < len(errors) - tail - 1:
        raise MeasurementError(f"{len(errors)} errors leave no settled tail of {tail} after the step at {step_at}")
    final = float(np.mean(errors[-tail:]))
    step = final - errors[step_at]
    if abs(step) < 1e-15:
        raise MeasurementError("no step in the phase error series")
    response = (errors[step_at:] - errors[step_at]) / step
    if np.max(np.abs(response[-tail:] - 1)) > 0.02:
        raise MeasurementError("the phase error has not settled at the end of the series")
    impulse = np.diff(response, prepend=0.0)
    freq = model_loop.GRID[model_loop.GRID < 0.5 / period]
    turns = np.exp(-2j * np.pi * freq[:, None] * period * np.arange(len(impulse))[None, :])
    curve = np.abs(turns @ impulse) / response[-1]
    try:
        return Response(*bandwidth_of(freq, curve))
    except ValueError as error:
        raise MeasurementError(str(error)) from None


if not hasattr(blocks, "pump_units"):
    blocks.pump_units = pump_units
if not hasattr(params.Table, "pump_gain"):
    params.load = load
if not hasattr(model_loop, "response_at"):
    model_loop.response_at = response_at
if not hasattr(measure, "step_response_figures"):
    measure.step_response_figures = step_response_figures
