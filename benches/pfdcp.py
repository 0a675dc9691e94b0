"""PFD, pump, amplifier, filter, forcing network, reference current and phase window with mismatch seeds."""

import math
import re
import resource
import sys
import time as clock_time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import trim as pump_trim  # noqa: E402
from measure import MeasurementError  # noqa: E402

# With mismatch, gmin stepping sometimes passes a singular matrix (vforce's off switches) or gives
# up where source stepping then converges. A run whose operating point fails altogether still
# ends on "source stepping failed" or never reaches its end, and fails on that.
spicerun.FATAL = re.compile(spicerun.FATAL.pattern.replace("singular matrix|", "").replace("gmin stepping failed|", ""),
                            spicerun.FATAL.flags)

SEEDS = range(1, 11)
PERIOD = 4e-9
EDGE = 20e-12
START = 0.5e-9
LEVELS = (0.35, 0.5, 0.65)
WINDOW_LOW, WINDOW_HIGH = 17.0, 20.0
TRIM_BITS = 6

# window search (ps): each seed starts 2 ps either side of the middle of the limits, steps out
# until both edges are bracketed, then splits each bracket in four until it is 0.25 ps wide
WINDOW_CENTRE = 18.5
WINDOW_SPAN = 2.0
WINDOW_RESOLUTION = 0.25
WINDOW_RUNS = 8

# window calibration as the logic runs it: WCLK edges over WCYCLES reference cycles against
# WTARGET, at each word the binary search visits
WCYCLES = 128
WTARGET = 108
REPLICA_DIVIDE = 8
REPLICA_START = 0.2e-9
# the ring's first period after EN is not its own yet; the next one is read, since the ring
# carries no noise and repeats itself from there
REPLICA_SKIP = 1
REPLICA_PERIODS = 1
# a bound (s, s per LSB) above the ring's period at every corner, which sets each run's length
# where no seed-free run of the same word has given its period; with one, a seed's run is sized
# from REPLICA_MARGIN times that period (a seed moves it by about 1%)
REPLICA_BOUND = (130e-12, 35e-12)
REPLICA_MARGIN = 1.25
# the divider is checked once a corner, seed-free, over this many WCLK periods
DIVIDER_PERIODS = 1

PROBE = 3.0

# INWIN is read LATCHED after each REF edge. A run ends CUT after its last REF edge, when the
# pump pulses are over and the rest of a cycle carries only leakage and the clocks' falling
# edges, the same from one cycle to the next within 1 aC (tt, 40 runs).
LATCHED = 1.5e-9
CUT = 1.6e-9

RSHUNT = 1e10
DC_SHUNTS = (1e9, 1e8, 1e7)

# Direct Newton diverges from zero on these decks, so the DC deck goes straight to gmin stepping
DC_GMIN_FACTORS = (3, 10)

# Numerical settings of a transient, tried in turn (gmin factor, reltol, largest step): dynamic
# gmin stepping fails on some seeds at one factor and converges at another, and a run that
# stops on "timestep too small" is made again with the tighter settings the bench used before.
# Where every stepping fails, ngspice falls back on a transient of its own to find the
# operating point; that run is not trusted and is made again too.
# The circuit is never changed to find an operating point. The last attempt lowers ngspice's
# shunt on every node to 1 Gohm, which found the operating point where every stepping failed
# (tt, seed 4, 0.65 VDD, with the clock receivers); its current is taken back out as at 1e10.
ATTEMPTS = ((3, 1e-3, 400e-12, RSHUNT), (10, 1e-3, 400e-12, RSHUNT), (20, 1e-3, 400e-12, RSHUNT),
            (10, 5e-4, 40e-12, RSHUNT), (100, 5e-4, 40e-12, RSHUNT), (100, 2e-4, 40e-12, RSHUNT),
            (10, 1e-3, 400e-12, 1e9))
RETRIED = re.compile(r"operating point could not be simulated|source stepping failed|timestep too small", re.I)
OP_FAILED = re.compile(r"operating point could not be simulated|source stepping failed|gmin stepping failed", re.I)
TIMESTEP = re.compile(r"TRAN:\s+Timestep too small", re.I)

# start-up: EN_BIAS rises at EN_RISE; the sequencer raises EN_RING 128 ns later
EN_RISE = 2e-9
# the current must hold its band over the last fifth of the run, so 170 ns shows settling
# times up to about 134 ns, past the 128 ns that the row allows
SETTLE_STOP = 170e-9
SETTLE_SHARE = 0.01

# code step: the trim's code replaces the reset code at CODE_STEP_AT with the pump's bias settled,
# and the sequencer closes the loop CLOSE_WAIT reference cycles later
CODE_RESET = 32
CODE_STEP_AT = 2e-9

# REF's slow edge: 80 ps from 10 to 90%, a 100 ps ramp, against the bench's own 20 ps ramp
SLOW_EDGE = 80e-12 / 0.8

# idle pump: the held output steps by IDLE_STEP at IDLE_STEP_AT, and G and NG are read over the
# last IDLE_TAIL of the run; an unstable loop grows from that kick to its full swing by about
# 100 ns (ff, iref's NK2 at +20 mV |Vth|)
IDLE_STEP = 5e-3
IDLE_STEP_AT = 20e-9
IDLE_STOP = 400e-9
IDLE_TAIL = 50e-9
# a 100 ps step gives the same swing as a 2 ps one within 0.1% on that case, at 1/20 of the CPU
IDLE_LARGEST_STEP = 100e-12
# before the step both gates must sit still at their operating point, and after it NG must move,
# so a run that started off its operating point or never saw the step fails
IDLE_QUIET = 10e-6
IDLE_KICK = 0.5e-3
# the fixed case beside the seeds: iref's one-fin second-stage load at +20 mV |Vth| (1.7 sigma),
# which starves the second stage; a positive delvtrand lowers a PMOS threshold's magnitude
IDLE_FIXED = ("iref", "NK2", -0.020)


def clock(name, node, offsets, edge=EDGE):
    """A 50-ohm clock source with linear edges edge (s) long, each rising edge shifted by its cycle's offset (ps).

    Every edge crosses mid-swing when a 20 ps edge would, so offsets are between mid-swing crossings.
    """
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = START + cycle * PERIOD + offset * 1e-12 + (EDGE - edge) / 2
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + edge, 1.0), (fall, 1.0), (fall + edge, 0.0)]
    pwl = " ".join(f"{time:.6e} {{vdd*{level:g}}}" for time, level in points)
    return f"V{name} {name}s 0 PWL({pwl})\nR{name} {name}s {node} 50"


def static_bits(names, levels):
    """Static logic inputs, each through the logic's own output stage."""
    lines = []
    for name, level in zip(names, levels):
        lines += [f"V{name} {name}_in 0 {{vdd*{level:g}}}", f"X{name} VDD VSS {name}_in {name} logic_out"]
    return "\n".join(lines)


def code_bits(code):
    return static_bits([f"T{bit}" for bit in range(6)], [code >> bit & 1 for bit in range(6)])


def circuit(code, trim):
    """PFD into the pump and the filter, the forcing network attached and idle, the window on UP and DN.

    REF and FB reach the PFD through a receiver each, as in the IP, so the offset between them
    at which the pump's charge balances is the PFD's and the pump's own. The filter's three
    nodes reach vforce through zero-volt sources, so its off-state leakage is read beside the
    pump's charge. VTUNE carries the V-to-I's input load. The static inputs share two logic
    output stages, one high and one low, to keep the device count down.
    """
    bits = " ".join("HI" if code >> bit & 1 else "LO" for bit in range(6))
    trims = " ".join(f"{'VDD' if trim >> bit & 1 else 'VSS'}" for bit in range(TRIM_BITS))
    return f"""
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VRSTN RSTN_in 0 PWL(0 0 {START / 2:.3e} 0 {START / 2 + EDGE:.3e} {{vdd}})
XRSTN VDD VSS RSTN_in RSTN logic_out
{static_bits(["HI", "LO"], [1, 0])}
Xbias VDD VSS VDD NB PB bias
Xiref VDD VSS NB IU iref
Xrxref VDD VSS REF REFR clkrx
Xrxfb VDD VSS FB FBR clkrx
CREFR REFR VSS {{cw}}
CFBR FBR VSS {{cw}}
Xpfd VDD VSS REFR FBR RSTN UP UPB DN DNB pfd
Xcp VDD VSS UP UPB DN DNB IU DUMP OUTC {bits} cp
Vpump OUTC IN 0
Xamp VDD VSS IN DUMP NB cpamp
Xlf IN C1N VCTRL VSS lf
Vleak1 IN INF 0
Vleak2 C1N C1NF 0
Vleak3 VCTRL VCTRLF 0
Xforce VDD VSS VCTRLF VTUNE INF C1NF LO LO LO LO vforce
CTUNE VTUNE VSS {{30f*cscale}}
Xpwd VDD VSS UP DN RSTN INWIN {trims} pwd
"""


def transient(netlist, name, offsets, trim, code, level=0.5, ref_edge=EDGE):
    """One run with one REF-to-FB offset (ps) per cycle, the filter preset to level x VDD, and
    REF's edges ref_edge (s) long.

    Per cycle: the net charge (C) that the pump leaves on the filter, less what vforce takes
    from it (none for a run of one cycle), and INWIN.
    """
    stop = START + (len(offsets) - 1) * PERIOD + CUT

    # Against a run at reltol 5e-4 and a 5 ps largest step, the first attempt's settings move a
    # static error by +0.03 to +0.34 ps (ff, seeds 1 and 2, code 17, 0.25 and 0.75 VDD).
    # The dynamic flops leave nodes floating with both inputs low: rshunt gives them a path. At
    # 1e10 it takes under 0.1 nA from the filter, and the shunts on the pump output and on
    # vforce's four filter-side nodes, which the ammeters see, are taken back out.
    # Gear, because trap rings on the current through Vpump for the rest of the cycle after each
    # pulse. The default abstol, chgtol and reltol stop with "timestep too small" at some edges.
    def body(factor, reltol, step, shunt):
        return circuit(code, trim) + clock("REF", "REF", [0.0] * len(offsets), ref_edge) + "\n" + clock("FB", "FB", offsets) + f"""
.ic v(IN)={{vdd*{level}}} v(C1N)={{vdd*{level}}} v(VCTRL)={{vdd*{level}}}
.option method=gear rshunt={shunt:g} gminfactor={factor:g} abstol=1e-11 chgtol=1e-16 reltol={reltol:g}
.control
tran 0.5p {stop:.6e} 0 {step:g}
wrdata {name}.dat i(Vpump) v(INWIN) v(OUTC) i(Vleak1) i(Vleak2) i(Vleak3) v(INF) v(C1NF) v(VCTRLF) v(VTUNE)
echo bench_run_complete
.endc
"""

    where = spicerun.folder()
    shunt = attempts(name, body, netlist, where)[3]
    data = np.loadtxt(where / f"{name}.dat", ndmin=2)
    if data.shape[1] != 20:
        raise MeasurementError(f"{name}.dat: {data.shape[1]} columns, expected 20")
    time, inwin = data[:, 0], data[:, 3]
    shunted = (data[:, 5] + data[:, 13] + data[:, 15] + data[:, 17] + data[:, 19]) / shunt
    current = data[:, 1] - data[:, 7] - data[:, 9] - data[:, 11] + shunted
    flags = [np.interp(START + cycle * PERIOD + LATCHED, time, inwin) for cycle in range(len(offsets))]
    return (cycle_charges(time, current, len(offsets)) if len(offsets) > 1 else []), flags


def attempts(name, body, netlist, where):
    """Run the deck body(gmin factor, reltol, step, shunt) gives, at each of ATTEMPTS in turn until one
    runs through; returns the attempt that did."""
    tried, stalled = [ATTEMPTS[0]], set()
    while True:
        try:
            spicerun.run(spicerun.deck(name, body(*tried[-1]), netlist=netlist, includes=["benches/logic_out.spice"]), name, where)
            return tried[-1]
        except spicerun.SimulationFailed as error:
            log = (where / f"{name}.log").read_text()
            if not RETRIED.search(log):
                raise
            if TIMESTEP.search(log) and not OP_FAILED.search(log):
                stalled.add(tried[-1][1:])
            following = next_attempt(tried, stalled)
            if following is None:
                raise
            print(f"{name}: {error}; run again with gmin factor, reltol, step and shunt {following}", file=sys.stderr, flush=True)
            tried.append(following)


def next_attempt(tried, stalled):
    """The attempt to make after the attempts tried, or None once every attempt is spent.

    stalled holds the settings (reltol, step, shunt) under which a transient found its operating
    point and then stopped on "timestep too small". The attempts that share them differ in the
    gmin factor alone, which only moves the operating point, so they are put off until every
    other attempt has failed (at ff such a run failed at factors 3, 10 and 20 alike, and each
    failure cost as much as a whole run).
    """
    left = [attempt for attempt in ATTEMPTS if attempt not in tried]
    left.sort(key=lambda attempt: attempt[1:] in stalled)
    return left[0] if left else None


def cycle_charges(time, current, cycles):
    """Charge (C) of each reference cycle, from 0.5 ns before its REF edge to 0.5 ns before the next.

    The waveform may end CUT after the last REF edge: the rest of the last cycle is taken from
    the same stretch of the cycle before.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(current)):
        raise MeasurementError("the current is not a finite waveform on an increasing time axis")
    if cycles < 2:
        raise MeasurementError("the last cycle's tail needs a cycle before it")
    if time[0] > START - 0.5e-9 or time[-1] < START + (cycles - 1) * PERIOD + CUT - 1e-12:
        raise MeasurementError(f"the waveform from {time[0]:.3g} to {time[-1]:.3g} s does not cover {cycles} cycles")

    def charge(begin, end):
        mask = (time >= begin) & (time <= end)
        if np.count_nonzero(mask) < 2:
            raise MeasurementError(f"fewer than two samples from {begin:.4g} to {end:.4g} s")
        return float(np.trapezoid(current[mask], time[mask]))

    edges = [START + cycle * PERIOD for cycle in range(cycles)]
    charges = [charge(edge - 0.5e-9, edge + PERIOD - 0.5e-9) for edge in edges[:-1]]
    return charges + [charge(edges[-1] - 0.5e-9, edges[-1] + CUT) + charge(edges[-2] + CUT, edges[-2] + PERIOD - 0.5e-9)]


def bracket(offsets, flags, side, vdd):
    """Walking outward on one side: the last offset with INWIN high and the first with it low."""
    inside = outside = None
    for offset, flag in sorted((abs(o), f) for o, f in zip(offsets, flags) if o * side > 0):
        if outside is not None:
            break
        if flag > vdd / 2:
            inside = offset
        else:
            outside = offset
    return inside, outside


def next_offsets(inside, outside):
    """Offsets (ps) for one side's next run, none once its bracket is WINDOW_RESOLUTION wide.

    A missing end is sought WINDOW_SPAN further out, and a wider bracket is split in four.
    """
    if inside is None and outside is None:
        raise MeasurementError("a window side with no offset tried")
    if inside is None:
        if outside <= 0.5:
            raise MeasurementError("INWIN stays low down to 0.5 ps: the window never opens")
        return [max(outside - WINDOW_SPAN, 0.5)]
    if outside is None:
        return [inside + WINDOW_SPAN]
    width = outside - inside
    if width <= WINDOW_RESOLUTION + 1e-9:
        return []
    return [inside + width * k / 4 for k in (1, 2, 3)]


def root(points):
    """Zero of the line through the two points nearest zero charge."""
    if len(points) < 2:
        raise MeasurementError("a root needs two points")
    (x1, y1), (x2, y2) = sorted(points, key=lambda point: abs(point[1]))[:2]
    if y1 == y2:
        raise MeasurementError("the pump charge does not change with the offset")
    return x1 - y1 * (x2 - x1) / (y2 - y1)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"no worst of {values!r}")
    return max(values, key=abs)


def lock_margin(errors, windows):
    """Least distance (ps) from a static error to the window edge on its own side.

    errors {REF edge (s): static errors (ps), positive with FB late} and windows {REF edge (s):
    {1: FB-late edge, -1: FB-early edge}, both positive} are one circuit's. Each error is set
    against the window measured with the same REF edge, because the window's edges and the
    pump's balance point both sit behind the clock receivers and both move with that edge.
    An error at an edge with no window of its own fails. An error of exactly zero takes the
    nearer edge.
    """
    if not errors or set(errors) - set(windows):
        raise MeasurementError(f"no window measured at REF edges {sorted(set(errors) - set(windows))!r}")
    margins = []
    for ref_edge, values in errors.items():
        values, edges = list(values), windows[ref_edge]
        if not values or not all(math.isfinite(error) for error in values):
            raise MeasurementError(f"no lock margin from the static errors {values!r}")
        if set(edges) != {1, -1} or not all(math.isfinite(edges[side]) and edges[side] > 0 for side in (1, -1)):
            raise MeasurementError(f"no lock margin from the window edges {edges!r}")
        margins += [(edges[1] if error > 0 else edges[-1] if error < 0 else min(edges.values())) - abs(error)
                    for error in values]
    return min(margins)


def up_down_mismatch(up, down):
    """Largest |UP - DN| over their mean (%) across the pump levels, with its sign (UP above DN positive)."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if up.shape != down.shape or up.size == 0 or not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("UP and DN must be finite currents at the same levels")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("UP and DN must both flow at every level")
    return worst((up - down) / ((up + down) / 2) * 100)


def current_deviation(up, down, nominal_up, nominal_down):
    """Largest deviation (%) of min(UP, DN) from the seed-free min(UP, DN), across the pump levels, with its sign.

    The loop's gain follows the smaller of the two currents, so that one is compared level by level.
    """
    drawn, nominal = [np.asarray(value, float) for value in (up, down)], [np.asarray(value, float) for value in (nominal_up, nominal_down)]
    if len({value.shape for value in drawn + nominal}) != 1 or drawn[0].size == 0:
        raise MeasurementError("the currents must be given at the same levels")
    if not all(np.all(np.isfinite(value)) and np.all(value > 0) for value in drawn + nominal):
        raise MeasurementError("every current must be finite and flowing")
    return worst((np.minimum(*drawn) / np.minimum(*nominal) - 1) * 100)


def static_error(netlist, tag, trim, code, level, ref_edge=EDGE):
    """Static phase error (ps) at one code and filter level, from two probe cycles either side of zero.

    The first probe is the first cycle after the operating point, which sits within 0.1 ps of
    the same cycle later in a run.
    """
    charges, _ = transient(netlist, tag, [-PROBE, PROBE], trim, code, level, ref_edge)
    return root(list(zip([-PROBE, PROBE], charges)))


def edge_shift(netlist, trim, code):
    """Seed-free static error (ps) at VMID with REF's edge at EDGE and at SLOW_EDGE, FB's at EDGE."""
    return [static_error(netlist, f"ref_edge{edge * 1e12:.0f}", trim, code, 0.5, edge) for edge in (EDGE, SLOW_EDGE)]


def window(netlist, tag, trim, codes, vdd, centre):
    """Static phase error at VMID of each of codes, and both window edges (ps) of one circuit.

    The first run holds the probe cycles of the first code and three offsets a side about
    centre {side: ps}. Each later run narrows the sides whose bracket is still too wide, the
    second at the second code with its probe cycles: the window does not depend on the code.
    Returns the static errors of the codes that were run, and the edges.
    """
    tried = {1: [], -1: []}
    plan = {side: [centre[side] + WINDOW_SPAN * k for k in (-1, 0, 1)] for side in (1, -1)}
    errors = {}
    for run in range(WINDOW_RUNS):
        offsets = [side * offset for side in (1, -1) for offset in plan[side]]
        code = codes[run] if run < len(codes) else codes[0]
        probes = [-PROBE, PROBE] if code not in errors else []
        charges, flags = transient(netlist, f"{tag}_w{run}", probes + offsets, trim, code)
        if probes:
            errors[code] = root(list(zip(probes, charges[:2])))
        for offset, flag in zip(offsets, flags[len(probes):]):
            tried[1 if offset > 0 else -1].append((abs(offset), flag))

        ends = {side: bracket(*zip(*tried[side]), 1, vdd) for side in (1, -1)}
        plan = {side: next_offsets(*ends[side]) for side in (1, -1)}
        if not plan[1] and not plan[-1]:
            return errors, {side: sum(ends[side]) / 2 for side in (1, -1)}
    raise MeasurementError(f"{tag}: window edges still open after {WINDOW_RUNS} runs")


def currents(netlist, tag, codes, vdd):
    """UP and DN currents (A) with the pump output held at each level of LEVELS, for every code.

    UP alone gives the up current; UP and DN together give the difference at the output, with the
    idle branches at rest as in the reset overlap. Held on alone, DN would starve DUMP.
    Returns {code: (up, down)}, each an array over LEVELS, and under "gate" the voltage of iref's
    follower gate G, whose distance from VDD is iref's headroom. With UP alone DUMP sinks
    toward VSS, and some seeds find no operating point there at one shunt value but do at
    another, so the deck is tried at each of DC_SHUNTS in turn. The current the shunt at the
    held output draws is added back.
    """
    for shunt in DC_SHUNTS:
        for factor in DC_GMIN_FACTORS:
            try:
                return dc_currents(netlist, tag, codes, vdd, shunt, factor)
            except spicerun.SimulationFailed as error:
                print(f"{tag}: {error}; run again", file=sys.stderr, flush=True)
    raise spicerun.SimulationFailed(f"{tag}: no operating point at any of the shunts {DC_SHUNTS}")


def dc_currents(netlist, tag, codes, vdd, shunt, factor):
    body = f"""
VDD VDD 0 {{vdd}}
VSS VSS 0 0
{code_bits(0)}
{static_bits(["UP", "UPB", "DN", "DNB"], [1, 0, 0, 1])}
Xbias VDD VSS VDD NB PB bias
Xiref VDD VSS NB IU iref
Xcp VDD VSS UP UPB DN DNB IU DUMP OUTC T0 T1 T2 T3 T4 T5 cp
Vpump OUTC 0 {{vdd/2}}
Xamp VDD VSS OUTC DUMP NB cpamp
.option rshunt={shunt:g} noopiter gminfactor={factor:g}
.control
"""
    sweep = f"dc Vpump {LEVELS[0] * vdd:.6g} {LEVELS[-1] * vdd + 1e-6:.6g} {(LEVELS[1] - LEVELS[0]) * vdd:.6g}"
    vectors = []
    for index, code in enumerate(codes):
        body += "".join(f"alter VT{bit} dc = {vdd if code >> bit & 1 else 0:g}\n" for bit in range(6))
        body += f"alter VDN dc = 0\nalter VDNB dc = {vdd:g}\n{sweep}\nlet up{index} = i(Vpump)\nlet gate = v(xiref.g)\n"
        body += f"alter VDN dc = {vdd:g}\nalter VDNB dc = 0\n{sweep}\nlet net{index} = i(Vpump)\n"
        vectors += [f"dc{2 * index + 1}.up{index}", f"dc{2 * index + 2}.net{index}"]
    body += f"wrdata {tag}.dat {' '.join(vectors)} dc1.gate\necho bench_run_complete\n.endc\n"
    where = spicerun.folder()
    spicerun.run(spicerun.deck(tag, body, netlist=netlist, includes=["benches/logic_out.spice"]), tag, where)
    data = np.loadtxt(where / f"{tag}.dat", ndmin=2)
    if data.shape != (len(LEVELS), 4 * len(codes) + 2):
        raise MeasurementError(f"{tag}: expected {len(LEVELS)} rows of {4 * len(codes) + 2} columns, got {data.shape}")
    result = {"gate": data[:, -1]}
    for index, code in enumerate(codes):
        held = data[:, 4 * index]
        up, net = data[:, 4 * index + 1] + held / shunt, data[:, 4 * index + 3] + held / shunt
        result[code] = (up, up - net)
    return result


def settle_time(time, current, reference):
    """Time (s) after which current stays within SETTLE_SHARE of reference's size around its final value.

    The last fifth of the run must lie inside the band, so a current still moving at the end
    fails rather than giving a time.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(current)):
        raise MeasurementError("the current is not a finite waveform on an increasing time axis")
    if not reference:
        raise MeasurementError("no reference current to settle against")
    final = current[-1]
    outside = np.nonzero(np.abs(current - final) > SETTLE_SHARE * abs(reference))[0]
    if len(outside) == 0:
        return float(time[0])
    if time[-1] - time[outside[-1]] < 0.2 * (time[-1] - time[0]):
        raise MeasurementError("the pump current had not settled by the end of the start-up run")
    return float(time[outside[-1] + 1])


def pump_body(inputs, held, stop, largest, data, save):
    """The deck body of bias, iref, cp and cpamp from their operating point, the pump output
    held by Vpump at held, for attempts(): the largest step is the attempt's or largest (s),
    whichever is smaller."""
    def body(factor, reltol, step, shunt):
        return f"""
VDD VDD 0 {{vdd}}
VSS VSS 0 0
{inputs}
Xbias VDD VSS EN NB PB bias
Xiref VDD VSS NB IU iref
Xcp VDD VSS UP UPB DN DNB IU DUMP OUTC T0 T1 T2 T3 T4 T5 cp
Vpump OUTC 0 {held}
Xamp VDD VSS OUTC DUMP NB cpamp
.option method=gear rshunt={shunt:g} gminfactor={factor:g} reltol={reltol:g}
.control
tran 10p {stop:.4g} 0 {min(step, largest):g}
wrdata {data} {save}
echo bench_run_complete
.endc
"""
    return body


def pump_current(runs, stop):
    """Output current into a held VMID for each (name, inputs) of runs, where inputs are the
    deck's logic sources; bias, iref, cp and cpamp start from their operating point. Returns
    (time, current) a run."""
    results = []
    for name, inputs in runs:
        where = spicerun.folder()
        attempts(name, pump_body(inputs, "{vdd/2}", stop, 100e-12, f"{name}.dat", "i(Vpump)"), None, where)
        data = np.loadtxt(where / f"{name}.dat", ndmin=2)
        results.append((data[:, 0], data[:, 1]))
    return results


def shifted(text, cell, device, shift):
    """The netlist with one device of one cell given a threshold shift (V) as delvtrand."""
    lines, inside, found = [], None, 0
    for line in text.split("\n"):
        words = line.split()
        if words[:1] == [".subckt"]:
            inside = words[1] if len(words) > 1 else None
        elif words[:1] == [".ends"]:
            inside = None
        elif inside == cell and words[:1] == [device]:
            if "delvtrand=" in line:
                raise MeasurementError(f"{cell} {device} already carries a threshold shift")
            line = f"{line} delvtrand={shift:g}"
            found += 1
        lines.append(line)
    if found != 1:
        raise MeasurementError(f"{found} devices {device} in cell {cell}, one expected")
    return "\n".join(lines)


def swing(time, voltage, begin, end):
    """Peak-to-peak (V) of voltage from begin to end (s), both inside the waveform."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(voltage)):
        raise MeasurementError("the voltage is not a finite waveform on an increasing time axis")
    if not (time[0] <= begin < end <= time[-1] * (1 + 1e-9)):
        raise MeasurementError(f"the waveform from {time[0]:.4g} to {time[-1]:.4g} s does not cover {begin:.4g} to {end:.4g} s")
    inside = (time >= begin) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two samples from {begin:.4g} to {end:.4g} s")
    return float(voltage[inside].max() - voltage[inside].min())


def idle_ringing(time, gate, down_gate, stop=IDLE_STOP):
    """Peak-to-peak (mV) of iref's gate G and of cp's down gate NG over the last IDLE_TAIL of an
    idle run of length stop (s), after the held output's step.

    Both must be still before the step, within IDLE_QUIET, and NG must then move by IDLE_KICK.
    """
    for label, voltage in (("G", gate), ("NG", down_gate)):
        before = swing(time, voltage, 0.0, IDLE_STEP_AT)
        if before > IDLE_QUIET:
            raise MeasurementError(f"{label} moves {before * 1e3:.3g} mV before the step: the run is off its operating point")
    kick = swing(time, down_gate, IDLE_STEP_AT, IDLE_STEP_AT + IDLE_TAIL)
    if kick < IDLE_KICK:
        raise MeasurementError(f"NG moves {kick * 1e3:.3g} mV after the step: the step did not reach the pump")
    return [swing(time, voltage, stop - IDLE_TAIL, stop) * 1e3 for voltage in (gate, down_gate)]


def idle_run(netlist, tag, code):
    """The pump idle at code (UP and DN low), its output held at VMID and stepped by IDLE_STEP:
    the peak-to-peak (mV) of G and NG at the end of the run."""
    held = (f"PWL(0 {{vdd/2}} {IDLE_STEP_AT:.4g} {{vdd/2}} {IDLE_STEP_AT + EDGE:.4g} "
            f"{{vdd/2+{IDLE_STEP:g}}})")
    inputs = "\n".join([code_bits(code), static_bits(["EN", "UP", "UPB", "DN", "DNB"], [1, 0, 1, 0, 1])])
    where = spicerun.folder()
    attempts(tag, pump_body(inputs, held, IDLE_STOP, IDLE_LARGEST_STEP, f"{tag}.dat", "v(xiref.g) v(xcp.ng)"),
             netlist, where)
    data = np.loadtxt(where / f"{tag}.dat", ndmin=2)
    if data.shape[1] != 4:
        raise MeasurementError(f"{tag}.dat: {data.shape[1]} columns, expected 4")
    return idle_ringing(data[:, 0], data[:, 1], data[:, 3])


def startup(code, vdd):
    """Pump current from rest after EN_BIAS rises: time to within 1% of settled, with UP alone and with UP and DN.

    bias, iref, cp and cpamp start from their EN-low operating point with the supply up. Returns
    the later of the two times from EN's edge (ns) and the settled UP current (A).
    """
    enable = (f"VEN EN_in 0 PWL(0 0 {EN_RISE:.4g} 0 {EN_RISE + EDGE:.4g} {{vdd}})\n"
              "XEN VDD VSS EN_in EN logic_out")
    runs = [(name, "\n".join([enable, code_bits(code),
                              static_bits(["UP", "UPB", "DN", "DNB"], [1, 0, down, 1 - down])]))
            for name, down in (("startup_up", 0), ("startup_net", 1))]
    (time, up), (_, net) = pump_current(runs, SETTLE_STOP)
    if not up[-1] > 0:
        raise spicerun.SimulationFailed(f"no up current after start-up ({up[-1]:.3g} A)")
    times = [settle_time(time, up, up[-1]), settle_time(time, net, up[-1])]
    return (max(times) - EN_RISE - EDGE / 2) * 1e9, up[-1]


def stepped_bits(names, before, after, at):
    """Logic inputs that change from the levels before to the levels after at time at, each
    through the logic's own output stage."""
    lines = []
    for name, start, end in zip(names, before, after):
        lines += [f"V{name} {name}_in 0 PWL(0 {{vdd*{start:g}}} {at:.4g} {{vdd*{start:g}}} {at + EDGE:.4g} {{vdd*{end:g}}})",
                  f"X{name} VDD VSS {name}_in {name} logic_out"]
    return "\n".join(lines)


def code_step(code, vdd):
    """Pump current after the code steps from CODE_RESET to code with the bias settled: time (ns)
    from the step's edge until the up current and the net current of UP with DN both lie
    within 1% of the settled up current, the settled up current (A), and the up current
    before the step (A).

    Each run starts from its operating point at CODE_RESET with EN high, as the pump stands
    after the band search and the trim's counts.
    """
    bits = [f"T{bit}" for bit in range(6)]
    stepped = stepped_bits(bits, [CODE_RESET >> bit & 1 for bit in range(6)], [code >> bit & 1 for bit in range(6)],
                           CODE_STEP_AT)
    runs = [(name, "\n".join([static_bits(["EN", "UP", "UPB", "DN", "DNB"], [1, 1, 0, down, 1 - down]), stepped]))
            for name, down in ((f"code{code}_step_up", 0), (f"code{code}_step_net", 1))]
    (time, up), (net_time, net) = pump_current(runs, CODE_STEP_AT + SETTLE_STOP)
    if not up[-1] > 0:
        raise spicerun.SimulationFailed(f"no up current after the step to code {code} ({up[-1]:.3g} A)")
    return step_settling(time, up, net_time, net), up[-1], float(np.interp(CODE_STEP_AT, time, up))


def step_settling(time, up, net_time, net):
    """Time (ns) from the code step's edge until the up current and the net current both stay
    within SETTLE_SHARE of the settled up current; what either does before the step is not read."""
    times = []
    for axis, current in ((time, up), (net_time, net)):
        axis, current = np.asarray(axis, float), np.asarray(current, float)
        if axis.shape != current.shape or len(axis) < 2 or axis[0] > CODE_STEP_AT or axis[-1] <= CODE_STEP_AT:
            raise MeasurementError("the code step's run does not cover the step")
        after = axis >= CODE_STEP_AT
        times.append(settle_time(axis[after], current[after], up[-1]))
    return (max(times) - CODE_STEP_AT - EDGE / 2) * 1e9


def rising_times(time, voltage, level):
    """Times (s) at which voltage rises through level, interpolated between samples."""
    time, voltage = np.asarray(time, float), np.asarray(voltage, float)
    if time.shape != voltage.shape or len(time) < 2 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(voltage)):
        raise MeasurementError("the clock is not a finite waveform on an increasing time axis")
    up = np.nonzero((voltage[:-1] < level) & (voltage[1:] >= level))[0]
    return time[up] + (level - voltage[up]) / (voltage[up + 1] - voltage[up]) * (time[up + 1] - time[up])


def clock_period(time, voltage, level, skip, periods):
    """Mean period (s) of a clock over periods cycles, after skip rising edges."""
    edges = rising_times(time, voltage, level)
    if len(edges) < skip + periods + 1:
        raise MeasurementError(f"{len(edges)} rising edges, {skip + periods + 1} needed")
    edges = edges[skip:skip + periods + 1]
    return float(edges[-1] - edges[0]) / periods


def wclk_count(wclk_period):
    """WCLK rising edges the logic counts over WCYCLES reference cycles (the whole periods that fit)."""
    if not (math.isfinite(wclk_period) and wclk_period > 0):
        raise MeasurementError(f"no count from a WCLK period of {wclk_period!r}")
    return int(WCYCLES * PERIOD / wclk_period + 1e-9)


def calibrate(count):
    """The logic's window calibration: W5..W0 from the MSB, a bit kept where the replica still
    counts above WTARGET (too fast, so the window is too narrow). count(word) gives the count."""
    word = 0
    for bit in reversed(range(TRIM_BITS)):
        trial = word | 1 << bit
        if count(trial) > WTARGET:
            word = trial
    return word


def replica_stop(word, expected=None):
    """Length (s) of a replica run at one word: its skipped and measured periods with half a period
    to spare, each taken from a bound above the slowest corner's period, or from REPLICA_MARGIN
    times the expected period (s) where that is shorter."""
    bound = REPLICA_BOUND[0] + REPLICA_BOUND[1] * word
    if expected is not None:
        if not (math.isfinite(expected) and expected > 0):
            raise MeasurementError(f"no replica run length from an expected period of {expected!r}")
        bound = min(bound, REPLICA_MARGIN * expected)
    return REPLICA_START + (REPLICA_SKIP + REPLICA_PERIODS + 1.5) * bound


def replica_deck(word, stop, divider, data, save):
    """The replica with EN raised through the logic's output stage, and the divider where asked;
    the trim bits share two logic output stages, one high and one low."""
    trims = " ".join("HI" if word >> bit & 1 else "LO" for bit in range(TRIM_BITS))
    after = "Xrdiv VDD VSS EN RCLK WCLK replica_div" if divider else "CRCLK RCLK VSS {2f*cscale}"
    return f"""
VDD VDD 0 {{vdd}}
VSS VSS 0 0
{static_bits(["HI", "LO"], [1, 0])}
VEN EN_in 0 PWL(0 0 {REPLICA_START:.3e} 0 {REPLICA_START + EDGE:.3e} {{vdd}})
XEN VDD VSS EN_in EN logic_out
Xrep VDD VSS EN {trims} RCLK pwd_replica
{after}
.option method=gear rshunt={RSHUNT:g} abstol=1e-11 chgtol=1e-16 reltol=1e-3
.control
tran 1p {stop:.4e} 0 5p
wrdata {data} {save}
echo bench_run_complete
.endc
"""


def replica_period(netlist, tag, word, vdd, expected=None):
    """The replica ring's period (s) at one trim word, from its node R0; expected (s), where
    given, sizes the run."""
    body = replica_deck(word, replica_stop(word, expected), False, f"{tag}.dat", "v(xrep.r0)")
    where = spicerun.folder()
    spicerun.run(spicerun.deck(tag, body, netlist=netlist, includes=["benches/logic_out.spice"]), tag, where)
    data = np.loadtxt(where / f"{tag}.dat", ndmin=2)
    return clock_period(data[:, 0], data[:, 1], vdd / 2, REPLICA_SKIP, REPLICA_PERIODS)


def replica_word(netlist, tag, vdd, expected=None):
    """The word the logic's calibration picks for this circuit, the count at each word visited and
    the ring's period there (s); expected {word: s} sizes the runs of the words it holds."""
    counts, periods = {}, {}

    def count(word):
        periods[word] = replica_period(netlist, f"{tag}_rep{word}", word, vdd, (expected or {}).get(word))
        counts[word] = wclk_count(periods[word] * REPLICA_DIVIDE)
        return counts[word]

    return calibrate(count), counts, periods


def divider_check(word, vdd, ring):
    """WCLK's period (s) at one word, seed-free, checked against REPLICA_DIVIDE periods of the ring
    in the same run; ring is the ring's period from a run without the divider."""
    stop = REPLICA_START + (DIVIDER_PERIODS + 2.5) * REPLICA_DIVIDE * ring
    body = replica_deck(word, stop, True, "divider.dat", "v(xrep.r0) v(WCLK)")
    where = spicerun.folder()
    spicerun.run(spicerun.deck("divider", body, includes=["benches/logic_out.spice"]), "divider", where)
    data = np.loadtxt(where / "divider.dat", ndmin=2)
    if data.shape[1] != 4:
        raise MeasurementError(f"divider.dat: {data.shape[1]} columns, expected 4")
    wclk_edges = rising_times(data[:, 0], data[:, 3], vdd / 2)
    if len(wclk_edges) < DIVIDER_PERIODS + 2:
        raise spicerun.SimulationFailed(f"WCLK gave {len(wclk_edges)} rising edges, {DIVIDER_PERIODS + 2} needed")
    first, last = wclk_edges[1], wclk_edges[DIVIDER_PERIODS + 1]
    ring_edges = rising_times(data[:, 0], data[:, 1], vdd / 2)
    inside = ring_edges[(ring_edges >= first) & (ring_edges <= last)]
    if len(inside) < 2:
        raise MeasurementError(f"{len(inside)} ring edges between two WCLK edges")
    ring = (inside[-1] - inside[0]) / (len(inside) - 1)
    wclk = (last - first) / DIVIDER_PERIODS
    if abs(wclk / (REPLICA_DIVIDE * ring) - 1) > 0.005:
        raise spicerun.SimulationFailed(f"WCLK period {wclk:.4g} s is not {REPLICA_DIVIDE} ring periods ({ring:.4g} s)")
    return wclk


def cpu_seconds():
    """User and system time of this script and of every ngspice run it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    began = cpu_seconds(), clock_time.time()
    corner = spicerun.corner()
    vdd = corner["vdd"]
    where = spicerun.folder()
    text = Path(spicerun.setting("NETLIST")).read_text()
    loop_code = pump_trim.loop_code(corner["process"])
    ends = pump_trim.code_range(corner["process"])
    codes = sorted({*ends, loop_code})
    middle = LEVELS.index(0.5)

    settle_ns, icp_settled = startup(loop_code, vdd)
    spicerun.report("startup_ns", settle_ns)

    nominal = currents(spicerun.setting("NETLIST"), "nominal_dc", codes, vdd)
    up, down = nominal[loop_code]
    if abs(up[middle] - icp_settled) > SETTLE_SHARE * up[middle]:
        raise spicerun.SimulationFailed(f"start-up settled at {icp_settled:.4g} A, the operating point gives {up[middle]:.4g} A")
    spicerun.report("iref_headroom_mv", (vdd - nominal["gate"][middle]) * 1e3)

    # The trim's code step from the reset code to each end of the code range
    spent = cpu_seconds()
    held = {**currents(spicerun.setting("NETLIST"), "reset_dc", [CODE_RESET], vdd), **nominal}
    steps = []
    for code in ends:
        step_ns, settled, before = code_step(code, vdd)
        for current, at, when in ((before, CODE_RESET, "before"), (settled, code, "after")):
            if abs(current - held[at][0][middle]) > SETTLE_SHARE * held[at][0][middle]:
                raise spicerun.SimulationFailed(f"code step to {code}: up current {current:.4g} A {when} the step, "
                                                f"the operating point at code {at} gives {held[at][0][middle]:.4g} A")
        print(f"code step {CODE_RESET} to {code}: settled in {step_ns:.1f} ns", file=sys.stderr, flush=True)
        steps.append(step_ns)
    print(f"code step runs: {cpu_seconds() - spent:.0f} CPU-s", file=sys.stderr, flush=True)
    spicerun.report("code_step_ns", max(steps))

    # The idle pump after a small step, on the fixed case here and on each seed below
    idle_code = min(ends)
    fixed = where / "cells_idle_fixed.spice"
    fixed.write_text(shifted(text, *IDLE_FIXED))
    spent = cpu_seconds()
    ringing = {"fixed": idle_run(str(fixed), "idle_fixed", idle_code)}
    idle_cpu = cpu_seconds() - spent

    # The seed-free calibration, and a check that WCLK is the ring divided as the logic assumes
    word, counts, nominal_periods = replica_word(spicerun.setting("NETLIST"), "nominal", vdd)
    wclk = divider_check(word, vdd, replica_period(spicerun.setting("NETLIST"), "divider_ring", word, vdd))
    print(f"start-up, DC and calibration: {cpu_seconds() - began[0]:.0f} CPU-s; seed-free word {word}, counts "
          + ", ".join(f"{trial}: {count}" for trial, count in counts.items()), file=sys.stderr, flush=True)

    centre = {1: WINDOW_CENTRE, -1: WINDOW_CENTRE}
    errors, windows, mismatches, deviations, words, margins = [], [], [], [], [], []
    window_cpu = replica_cpu = 0.0
    for seed in SEEDS:
        path = where / f"cells_seed{seed}.spice"
        path.write_text(spicerun.mismatched(text, seed))
        drawn = currents(str(path), f"seed{seed}_dc", codes, vdd)
        for code in codes:
            mismatches.append(up_down_mismatch(*drawn[code]))
        deviations += [current_deviation(*drawn[code], *nominal[code]) for code in codes]
        spent = cpu_seconds()
        ringing[seed] = idle_run(str(path), f"seed{seed}_idle", idle_code)
        idle_cpu += cpu_seconds() - spent

        # The window is measured at the word the logic's calibration picks on this seed's replica
        spent = cpu_seconds()
        seed_word, seed_counts, _ = replica_word(str(path), f"seed{seed}", vdd, nominal_periods)
        replica_cpu += cpu_seconds() - spent
        words.append(seed_word)

        spent = cpu_seconds()
        at_middle, edges = window(str(path), f"seed{seed}", seed_word, ends, vdd, centre)
        window_cpu += cpu_seconds() - spent
        windows += [edges[1], edges[-1]]

        found = {(code, 0.5): value for code, value in at_middle.items()}
        for code in ends:
            for index, level in enumerate(LEVELS):
                if (code, level) not in found:
                    found[code, level] = static_error(str(path), f"seed{seed}_code{code}_v{index}", seed_word, code, level)
        worst_at = max(found, key=lambda key: abs(found[key]))
        margins.append(lock_margin({EDGE: found.values()}, {EDGE: edges}))
        print(f"seed {seed}: word {seed_word} (counts " + ", ".join(f"{trial}: {count}" for trial, count in seed_counts.items())
              + f"); window {edges[-1]:.3f} / {edges[1]:.3f} ps; worst spe {found[worst_at]:.2f} ps at code {worst_at[0]}, "
              f"VCTRL {worst_at[1]:g} VDD; lock margin {margins[-1]:.2f} ps; UP/DN {max(mismatches[-len(codes):], key=abs):+.2f} %; "
              f"min(UP, DN) {max(deviations[-len(codes):], key=abs):+.2f} %; "
              + ", ".join(f"{code}/{level:g}: {value:.2f}" for (code, level), value in sorted(found.items())),
              file=sys.stderr, flush=True)
        errors += list(found.values())

        # REF's slow edge at the seed's worst code and level joins the static errors only. The
        # window was measured with REF's fast edge, and both move with REF's edge, so the lock
        # margin pairs the fast-edge errors with it.
        slow = static_error(str(path), f"seed{seed}_slow_ref", seed_word, *worst_at, SLOW_EDGE)
        errors.append(slow)
        print(f"seed {seed}: spe {slow:.2f} ps with REF's slow edge", file=sys.stderr, flush=True)

    print(f"window runs over the seeds: {window_cpu:.0f} CPU-s; replica runs {replica_cpu:.0f} CPU-s", file=sys.stderr, flush=True)
    print(f"idle runs at code {idle_code} ({idle_cpu:.0f} CPU-s), G / NG peak to peak (mV): "
          + ", ".join(f"{case}: {gate:.3g} / {down:.3g}" for case, (gate, down) in ringing.items()), file=sys.stderr, flush=True)
    spicerun.report("iref_ringing_mv", worst(gate for gate, _ in ringing.values()))
    spicerun.report("ng_ringing_mv", worst(down for _, down in ringing.values()))
    spicerun.report("spe_ps", abs(worst(errors)))
    fast, slow = edge_shift(spicerun.setting("NETLIST"), word, loop_code)
    spicerun.report("spe_ref_fast_ps", fast)
    spicerun.report("spe_ref_slow_ps", slow)
    spicerun.report("spe_edge_shift_ps", slow - fast)
    spicerun.report("tw_min_ps", min(windows))
    spicerun.report("tw_max_ps", max(windows))
    spicerun.report("lock_margin_ps", min(margins))
    spicerun.report("mismatch_pct", abs(worst(mismatches)))
    spicerun.report("icp_dev_pct", abs(worst(deviations)))
    spicerun.report("icp_ua", sum(nominal[loop_code][k][middle] for k in (0, 1)) / 2 * 1e6)
    spicerun.report("loop_code", loop_code)
    spicerun.report("trim_code", word)
    spicerun.report("trim_code_min", min(words))
    spicerun.report("trim_code_max", max(words))
    spicerun.report("wclk_mhz", 1e-6 / wclk)
    spicerun.report("run_cpu_s", cpu_seconds() - began[0])
    spicerun.report("run_wall_s", clock_time.time() - began[1])


if __name__ == "__main__":
    spicerun.main(main)
