"""Oscillator bench: bias, vi, ring and lvlbuf into the divider's first cell and the output buffer."""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr
from measure import MeasurementError, crossings, read_wrdata
from model import regmap
from trim import CODE_MAX, CODE_MIN, wanted_code

# At rest every terminal of a band load sits on one node, so source stepping passes through
# singular matrices on the loads' internal nodes and still converges, and where gmin stepping
# runs first it gives up before source stepping takes over. An operating point that fails
# still ends the run through "source stepping failed".
sr.FATAL = re.compile(sr.FATAL.pattern.replace("singular matrix|", "").replace("gmin stepping failed|", ""),
                      sr.FATAL.flags)

BANDS = 16
POINTS = 7
LOW, HIGH = 0.25, 0.75
COUNT_PCT = 1.6
RESERVE_PCT = 3.0
SETTLE_PCT = 0.5
TARGET_GHZ = 4.0
F_REF_GHZ = 0.25
DIVIDES = range(12, 25)
CYCLES = 2
AGREE = 0.002
SEEDS = range(1, 11)

# time for vi and the ring to follow a step of VTUNE or of the band word; the first state also
# covers the ring's start, which every run makes at VMID as the IP does for the band search
FIRST_NS = 3.5
HOLD_NS = 1.5

# vi's mirror and the ring follow a step with a time constant near 0.3 ns, so a state held for
# a larger jump waits until the jump has decayed to RESIDUAL of the frequency
SETTLE_TAU_NS = 0.3
RESIDUAL = 5e-4

# after a band switch the unselected band nodes follow IRING's new level through their 2-fin
# holds, which takes longer than vi's settling (band 15 to 0 at ff: 0.04% off after 2 ns)
BAND_NS = 2.5

# simulator step
STEP_CAP = 4e-12
POINTS_PER_CYCLE = 40
STEP_FRACTIONS = (1.0, 0.6, 0.3)
last_fraction = [1.0]

# every band at VMID, VHI and VLO; the whole curve only in the band nearest 4 GHz
EDGE_POINTS = (POINTS // 2, POINTS - 1, 0)

# a state's time is set from a guess at or under its frequency: the next band is at most 8% slower,
# and a seed within 20% of nominal (seed 3 runs band 15 at VLO 14% slow at ff); an edge too late
# shows as two windows that disagree, or in the last state as a failed measurement
GUESS = 0.9
STEP_GUESS = 0.92
SEED_GUESS = 0.8
SPARE_CYCLES = 1

# the stepped sources' edge, which ends a state's windows
STEP_EDGE = 20e-12

# a state run alone: at most four runs, its hold at most four times the first
ALONE_RUNS = 4
ALONE_LONGEST = 4

# power-up sequence, its step left to the error control (at most 100 ps while the ring is off): the
# logic raises EN_BIAS once the supply is up, EN_RING BIAS_WAIT reference cycles later
REF_NS = 1 / F_REF_GHZ
RAMP_NS = 50.0
BIAS_ON_NS = 60.0
RING_ON_NS = BIAS_ON_NS + regmap.BIAS_WAIT * REF_NS

# the band search's first count: its band goes out RING_WAIT cycles after EN_RING and is counted
# over BAND_CYCLES after SETTLE_WAIT more
COUNT_START_NS = (regmap.RING_WAIT + regmap.SETTLE_WAIT) * REF_NS
COUNT_NS = regmap.BAND_CYCLES * REF_NS

# the ring's run takes over the state of the bias run this long before EN_RING, which then rises
# where it does in the tuning runs
HANDOFF_NS = 0.1

# vi keeps its filter bypassed for 12 to 20 ns after EN_RING, so the run goes on well past that
# and the final frequency comes from its last 8 ns; the ring must then stay within tolerance for
# 10 ns, which leaves settling up to 35 ns measurable
AFTER_NS = 45.0
FINAL_NS = 8.0
SETTLED_NS = 10.0

# the states the seeds run: the bands and VTUNE points that bound the range and the reach
SEED_STATES = ((0, 3), (0, 6), (0, 0), (1, 3), (1, 6), (15, 3), (15, 0))

CIRCUIT = """
.include "{ring}"
.include "{logic}"
.option method=trap xmu=0.4 rshunt=1e9 gminsteps=0
VDD vdd 0 {supply}
VOSC vosc 0 {supply}
VSS vss 0 0
VT tune_src 0 {tune}
RT tune_src vtune 1k
VEB eb_in 0 {bias_enable}
VER er_in 0 {ring_enable}
XEB vdd vss eb_in en_bias logic_out
XER vdd vss er_in en_ring logic_out
{bits}
XBIAS vdd vss en_bias nb pb bias
XVI vosc vss vtune nb en_ring iring vi
XRING iring vss ring b0 b1 b2 b3 ring
XLVL vdd vss ring ck lvlbuf
XDIV vdd vss ck vss vss divck divmod div23
XOUT vdd vss ck ckout outbuf
CDIV divck 0 0.2f
CMOD divmod 0 0.2f
CLOAD ckout 0 50f
CNB nb 0 {{cw}}
CVT vtune 0 {{cw}}
CIR iring 0 {{cw}}
CRG ring 0 {{cw}}
CCK ck 0 {{cw}}
"""


def tune_points(vdd):
    return np.linspace(LOW, HIGH, POINTS) * vdd


def pwl(times, levels, edge=STEP_EDGE):
    """A stepped PWL: level k from times[k], each step taking one edge."""
    pairs = [(0.0, levels[0])]
    for when, level in zip(times[1:], levels[1:]):
        pairs += [(when - edge, pairs[-1][1]), (when, level)]
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs) + ")"


def bit_drivers(vdd, times, bands):
    """Band bits through the logic's own output stage, from the supply it shares."""
    lines = []
    for bit in range(4):
        levels = [vdd * ((band >> bit) & 1) for band in bands]
        lines += [f"VBI{bit} bi{bit} 0 {pwl(times, levels)}", f"XB{bit} vdd vss bi{bit} b{bit} logic_out"]
    return "\n".join(lines)


def circuit(vdd, tune, bits, bias_enable=None, ring_enable=None, supply=None):
    return CIRCUIT.format(ring=sr.ROOT / "spice" / "ring.spice", logic=sr.ROOT / "benches" / "logic_out.spice",
                          supply=supply or vdd, tune=tune, bits=bits,
                          bias_enable=bias_enable or vdd,
                          ring_enable=ring_enable or f"pwl(0 0 0.1n 0 0.12n {vdd})")


def holds(guesses, longer=1, bands=None):
    """Settling hold of each state (s): the first covers the ring's start, the others grow with
    the jump in frequency from the state before, and a change of band waits at least BAND_NS."""
    bands = bands or [0] * len(guesses)
    result = [FIRST_NS]
    for index in range(1, len(guesses)):
        jump = abs(guesses[index] / guesses[index - 1] - 1)
        hold = max(HOLD_NS, SETTLE_TAU_NS * math.log(max(jump, RESIDUAL) / RESIDUAL))
        result.append(max(hold, BAND_NS) if bands[index] != bands[index - 1] else hold)
    return [ns * longer * 1e-9 for ns in result]


def schedule(guesses, longer=1, bands=None):
    """Start of each state and the end of the run: a settling hold, then two windows of CYCLES."""
    starts, now = [], 0.0
    for hold, ghz in zip(holds(guesses, longer, bands), guesses):
        starts.append(now)
        now += hold + (2 * CYCLES + SPARE_CYCLES) / (ghz * 1e9)
    return starts, now


def stepped(vdd, states, guesses, fraction=1.0, longer=1, name="stepped", fastest=None):
    """One run through (band, point) states, writing the buffer's output and the vi + ring supply
    current to NAME.txt for the states' windows. The step is sized from the fastest guess (GHz),
    by default the fastest state's."""
    tune = tune_points(vdd)
    bands = [band for band, _ in states]
    starts, stop = schedule(guesses, longer, bands)
    bits = bit_drivers(vdd, starts, bands)
    body = circuit(vdd, pwl(starts, [tune[point] for _, point in states]), bits)
    step = min(STEP_CAP, GUESS / (POINTS_PER_CYCLE * (fastest or max(guesses)) * 1e9)) * fraction
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt v(ck) i(vosc)",
             "echo bench_run_complete", ".endc"]
    return body, "\n".join(lines)


class NotSettled(sr.SimulationFailed):
    """A state whose two frequency windows disagree or do not fit in it (short). The period (s)
    its edges showed, where it had two or more, sizes the state's run alone."""

    def __init__(self, message, period=None, short=False):
        super().__init__(message)
        self.period = period
        self.short = short


def waveform(path, names):
    """Time and the named columns of a wrdata file as ngspice wrote them, without interpolation.
    A source breakpoint repeats a time point, and only the last row at a time is kept."""
    with open(path) as file:
        header = file.readline().split()
    if header[:1] != ["time"] or any(name not in header for name in names):
        raise MeasurementError(f"{path}: header {header} lacks time or one of {names}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: {data.shape} rows and columns under a header of {len(header)}")
    steps = np.diff(data[:, 0])
    if np.any(steps < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    data = data[np.append(steps > 0, True)]
    return {"time": data[:, 0], **{name: data[:, header.index(name)] for name in names}}


def windows(edges, begin, end, label, cycles=CYCLES):
    """A state's frequency (GHz) and the span (s) of its two windows, from the rising edges
    between the end of its hold and the start of the next state. The windows run from edge to
    edge over whole periods, so neither starts on a part of a cycle, and a state whose edges
    stop short of two windows fails like one whose windows disagree."""
    edges = np.asarray(edges, float)
    inside = edges[(edges > begin) & (edges < end)]
    period = float(np.mean(np.diff(inside))) if inside.size >= 2 else None
    if inside.size < 2 * cycles + 1:
        raise NotSettled(f"{label} has {inside.size} edges before the next state, {2 * cycles + 1} needed", period,
                         short=True)
    first = cycles / (inside[cycles] - inside[0]) / 1e9
    second = cycles / (inside[2 * cycles] - inside[cycles]) / 1e9
    if not 0.3 < first < 30 or abs(second / first - 1) > AGREE:
        raise NotSettled(f"{label} has not settled: {first:.4f} then {second:.4f} GHz", period)
    return (first + second) / 2, (float(inside[0]), float(inside[2 * cycles]))


def mean_over(time, value, span):
    """Mean of a waveform over a span, interpolated at both ends."""
    begin, end = span
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    levels = np.concatenate([[np.interp(begin, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.trapezoid(levels, points) / (end - begin))


def alone_guess(error, guess, margin=SEED_GUESS):
    """The guess (GHz) for a state run alone: under the rate its edges showed, where they showed one."""
    if error.period is None:
        return guess * margin
    return min(guess, margin / error.period / 1e9)


def state_label(name, vdd, state):
    return f"{name}: band {state[0]} at VTUNE {tune_points(vdd)[state[1]]:.3f} V"


def run_states(vdd, states, guesses, name, netlist_text=None):
    """Frequency (GHz) and vi + ring power (mW) of each state. A state that fails is run again
    alone from its own operating point, sized from the period it showed, and only that state:
    the slow cold crossing runs up to 30% under the guess and settles more slowly. The state
    alone keeps the run's step, since the frequency moves by about 0.1% with the step."""
    netlist = None
    if netlist_text is not None:
        netlist = sr.folder() / f"{name}.cells.spice"
        netlist.write_text(netlist_text)
    found = stepped_run(vdd, states, guesses, name, netlist)
    for index, result in enumerate(found):
        if isinstance(result, NotSettled):
            print(f"{result}; that state runs again alone", file=sys.stderr, flush=True)
            found[index] = state_alone(vdd, states[index], alone_guess(result, guesses[index]),
                                       f"{name}_s{index:02d}", netlist, max(guesses))
    return found


def state_alone(vdd, state, guess, name, netlist, fastest):
    longer = 1
    for run in range(ALONE_RUNS):
        result, = stepped_run(vdd, [state], [guess], name, netlist, longer, fastest)
        if not isinstance(result, NotSettled):
            return result
        if run == ALONE_RUNS - 1 or not (result.short or longer < ALONE_LONGEST):
            raise result
        longer, guess = retry_alone(result, guess, longer)


def retry_alone(error, guess, longer):
    """The hold (times its first) and guess (GHz) of a state alone's next run: a state whose
    edges ran out runs again sized from them, one still moving with its hold doubled."""
    if error.short:
        print(f"{error}; run again sized from its edges", file=sys.stderr, flush=True)
        return longer, alone_guess(error, guess)
    print(f"{error}; run again with its hold doubled", file=sys.stderr, flush=True)
    return 2 * longer, guess


def stepped_run(vdd, states, guesses, name, netlist, longer=1, fastest=None):
    """Each state's (GHz, mW), or the NotSettled that it failed with."""
    resilient(name, lambda fraction: sr.deck(
        f"osc: {name}", "".join(stepped(vdd, states, guesses, fraction, longer, name, fastest)), netlist=netlist))
    data = waveform(sr.folder() / f"{name}.txt", ["v(ck)", "i(vosc)"])
    edges = crossings(data["time"], data["v(ck)"], vdd / 2, least=0)
    starts, stop = schedule(guesses, longer, [band for band, _ in states])
    holds_s = holds(guesses, longer, [band for band, _ in states])
    ends = [start - STEP_EDGE for start in starts[1:]] + [stop]
    result = []
    for state, start, hold, end in zip(states, starts, holds_s, ends):
        try:
            ghz, span = windows(edges, start + hold, end, state_label(name, vdd, state))
            result.append((ghz, -mean_over(data["time"], data["i(vosc)"], span) * vdd * 1e3))
        except NotSettled as error:
            result.append(error)
    return result


def resilient(name, deck_at):
    """The log of the deck that deck_at(fraction) writes for a fraction of its step."""
    # trap steps of BSIM-CMG stall now and then in the ring's first cycles, and at ff nearly
    # always; such a run is made again at 0.6 of the step, then at 0.3 with gear, and the runs
    # after it start at the step that last ran
    stepping = False
    fractions = list(STEP_FRACTIONS[STEP_FRACTIONS.index(last_fraction[0]):])
    while True:
        text = deck_at(fractions[0])
        if fractions[0] == STEP_FRACTIONS[-1]:
            text = text.replace("method=trap", "method=gear")
        if stepping:
            text = text.replace(" gminsteps=0", "")
        try:
            log = sr.run(text, name, minutes=20)
            last_fraction[0] = fractions[0]
            return log
        except sr.SimulationFailed:
            log = sr.folder() / f"{name}.log"
            text = log.read_text() if log.exists() else ""
            # source stepping alone misses the operating point of some seeds, and the run then
            # stalls at its first time point; gmin stepping ahead of it finds one
            if "source stepping failed" in text and not stepping:
                stepping = True
                print(f"{name}: operating point failed, run again with gmin stepping", file=sys.stderr)
                continue
            if len(fractions) == 1 or "Timestep too small" not in text:
                raise
            fractions.pop(0)
            print(f"{name}: time step stalled, run again at {fractions[0]:g} of the step", file=sys.stderr)


def tuning_table(vdd):
    """Every band at VHI, VMID and VLO, then the rest of the curve of the band nearest 4 GHz;
    points not run stay NaN."""
    table = np.full((BANDS, POINTS), np.nan)
    power = np.full((BANDS, POINTS), np.nan)

    def run(states, guesses, name):
        for (band, point), (ghz, milliwatts) in zip(states, run_states(vdd, states, guesses, name)):
            table[band, point] = ghz
            power[band, point] = milliwatts

    # two bands a run: from an even band to the next only B0 rises, and its switch settles at once
    guess = np.linspace(4.0, 6.0, POINTS)
    for band in range(0, BANDS, 2):
        states = [(band + odd, point) for odd in (0, 1) for point in EDGE_POINTS]
        guesses = [guess[point] * STEP_GUESS ** odd for odd in (0, 1) for point in EDGE_POINTS]
        run(states, guesses, f"band{band:02d}_{band + 1:02d}")
        guess = STEP_GUESS * GUESS * table[band + 1]

    nearest = nearest_band(table)
    inner = [point for point in range(POINTS) if point not in EDGE_POINTS]
    inner = [point for point in reversed(inner) if point < POINTS // 2] + [point for point in inner if point > POINTS // 2]
    edges = sorted(EDGE_POINTS)
    tune = tune_points(vdd)
    curve = np.interp(tune[inner], tune[edges], table[nearest, edges])
    run([(nearest, point) for point in inner], list(GUESS * curve), f"band{nearest:02d}_curve")
    return table, power


def nearest_band(table):
    """The band nearest 4 GHz at VMID, whose whole curve is run."""
    return int(np.nanargmin(np.abs(table[:, POINTS // 2] - TARGET_GHZ)))


def seed_extremes(vdd, table):
    """The bounding states over the mismatch seeds: fmin, fmax, band 0 and 15 at VMID, reach of bands 0 and 1."""
    text = Path(sr.setting("NETLIST")).read_text()
    guesses = [SEED_GUESS * table[band, point] for band, point in SEED_STATES]
    worst = {"fmin": -np.inf, "fmax": np.inf, "b0": np.inf, "b15": -np.inf, "reach": np.inf}
    for seed in SEEDS:
        found = run_states(vdd, SEED_STATES, guesses, f"seed{seed:02d}", sr.mismatched(text, seed))
        ghz = {state: value for state, (value, _) in zip(SEED_STATES, found)}
        mid = POINTS // 2
        step = ghz[0, mid] - ghz[1, mid]
        down = (ghz[0, mid] - ghz[0, 0]) / ghz[0, mid] * 100 - (step / 2 / ghz[0, mid] * 100 + COUNT_PCT + RESERVE_PCT)
        up = (ghz[1, POINTS - 1] - ghz[1, mid]) / ghz[1, mid] * 100 - (step / 2 / ghz[1, mid] * 100 + COUNT_PCT + RESERVE_PCT)
        print(f"seed {seed}: fmax {ghz[0, POINTS - 1]:.4f}, band 0 at VMID {ghz[0, mid]:.4f}, "
              f"band 15 at VMID {ghz[15, mid]:.4f}, fmin {ghz[15, 0]:.4f} GHz, reach {min(down, up):.2f}%")
        worst["fmin"] = max(worst["fmin"], ghz[15, 0])
        worst["fmax"] = min(worst["fmax"], ghz[0, POINTS - 1])
        worst["b0"] = min(worst["b0"], ghz[0, mid])
        worst["b15"] = max(worst["b15"], ghz[15, mid])
        worst["reach"] = min(worst["reach"], down, up)
    return worst


def settle_time(edges, start, final_ghz, window=CYCLES, tolerance_pct=SETTLE_PCT, hold=30e-9):
    """Time from start until the windowed frequency stays within tolerance of final; it must hold for `hold`."""
    edges = np.asarray(edges, float)
    edges = edges[edges > start]
    if edges.size < 2 * window + 2:
        raise MeasurementError("too few ring edges after EN to judge settling")
    ghz = window / (edges[window:] - edges[:-window]) / 1e9
    at = edges[window:]
    outside = np.nonzero(np.abs(ghz / final_ghz - 1) * 100 > tolerance_pct)[0]
    if outside.size == 0:
        return at[0] - start
    last = outside[-1]
    if last + 1 >= at.size or at[-1] - at[last] < hold:
        raise MeasurementError(f"the ring is not within {tolerance_pct}% of {final_ghz:.4f} GHz by the end of the run")
    return at[last + 1] - start


def count_window(ring_on):
    """Start and end (s) of the band search's first count for EN_RING at ring_on (s)."""
    begin = ring_on + COUNT_START_NS * 1e-9
    return begin, begin + COUNT_NS * 1e-9


def mean_frequency(edges, begin, end, least=8):
    """Mean frequency (GHz) of rising edges over [begin, end], as a counter sees it: whole cycles
    inside, and the part cycle at each end interpolated between the edges around it."""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasurementError("the ring's edges are not an increasing list")
    if not end > begin:
        raise MeasurementError(f"count window {begin:.4g} to {end:.4g} s is empty")
    if edges[0] > begin or edges[-1] < end:
        raise MeasurementError(f"the ring's edges ({edges[0]:.4g} to {edges[-1]:.4g} s) do not span the count "
                               f"window {begin:.4g} to {end:.4g} s")
    inside = np.count_nonzero((edges >= begin) & (edges <= end))
    if inside < least:
        raise MeasurementError(f"{inside} ring edges in the count window, {least} needed")
    cycles = np.interp([begin, end], edges, np.arange(edges.size))
    return float(cycles[1] - cycles[0]) / (end - begin) / 1e9


def start_error_pct(counted, settled):
    """The first count's mean frequency against the settled one (%), negative when slow."""
    if not (counted > 0 and settled > 0):
        raise MeasurementError(f"frequencies {counted} and {settled} GHz are not both positive")
    return (counted / settled - 1) * 100


def last_point(path):
    """Node voltages (V) at the last time point of an ascii raw file, by node name; device
    nodes (with a #) and currents are left out."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    text = path.read_text()
    parts = text.split("\nValues:\n")
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    if len(parts) != 2 or "\nVariables:\n" not in parts[0] or not variables or not points:
        raise MeasurementError(f"{path} is not an ascii raw file of one plot")
    names = re.findall(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$", parts[0].split("\nVariables:\n")[1], re.M)
    count, rows = int(variables[1]), int(points[1])
    if len(names) != count or [int(index) for index, _, _ in names] != list(range(count)) or names[0][1] != "time":
        raise MeasurementError(f"{path}: {len(names)} variables listed under a count of {count}")
    words = parts[1].split()
    if rows < 1 or len(words) != rows * (count + 1):
        raise MeasurementError(f"{path}: {len(words)} numbers for {rows} points of {count} variables")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise MeasurementError(f"{path}: a value of its last point is not a number") from None
    if int(words[-count - 1]) != rows - 1 or not all(math.isfinite(value) for value in last):
        raise MeasurementError(f"{path}: its last point is garbled")
    state = {}
    for (_, name, kind), value in zip(names, last):
        node = re.fullmatch(r"v\(([^()#]+)\)", name)
        if kind == "voltage" and node:
            state[node[1].lower()] = value
    return state


def preset(state, body):
    """.ic lines that start a run where the state left off, on every node that no source drives."""
    driven = {match.lower() for match in re.findall(r"^V\w*\s+(\S+)\s", body, re.M)} | {"0"}
    lines = [f".ic v({node})={value:.9g}" for node, value in state.items() if node not in driven]
    if not lines:
        raise MeasurementError("the bias run left no node to start the ring's run from")
    return "\n".join(lines)


def power_up(vdd, band):
    """The IP's own sequence: supply ramp and EN_BIAS from 0 V with the ring held off, then
    EN_RING from that run's last state through the band search's first count window. Returns
    the settling after EN_RING (ns), the time from the ramp's start (ns), NB at EN_RING against
    its operating point (%), the ring's final frequency and its mean over the count (GHz)."""
    ns = 1e-9
    bits = "\n".join(f"VBI{bit} bi{bit} 0 {vdd * ((band >> bit) & 1)}\nXB{bit} vdd vss bi{bit} b{bit} logic_out"
                     for bit in range(4))

    # bias from the supply ramp, ring held off; NB's operating point after it
    handoff = (RING_ON_NS - HANDOFF_NS) * ns
    supply = f"dc {vdd} pwl(0 0 {RAMP_NS * ns:.4g} {vdd})"
    bias_enable = f"dc {vdd} pwl(0 0 {BIAS_ON_NS * ns:.4g} 0 {BIAS_ON_NS * ns + 20e-12:.6g} {vdd})"
    tune = f"dc {vdd / 2} pwl(0 0 {RAMP_NS * ns:.4g} {vdd / 2})"
    body = circuit(vdd, tune, bits, bias_enable, "0", supply)
    control = "\n".join([
        ".control", "set noaskquit", "set filetype=ascii",
        f"tran 100p {handoff:.6g} {handoff - 0.5 * ns:.6g} 100p uic",
        "write power_up_state.raw",
        f"meas tran nb_on find v(nb) at={handoff:.6g}",
        "print nb_on",
        "op", "let nb_settled = v(nb)",
        "print nb_settled",
        "echo bench_run_complete", ".endc"])
    log = sr.run_or_gmin(sr.deck("osc: supply ramp and EN_BIAS", body + control), "power_up_bias", minutes=20)
    nb_on, nb_settled = sr.need(sr.values(log), "nb_on", "nb_settled")
    nb_pct = (nb_on / nb_settled - 1) * 100

    # EN_RING from the bias run's state, at the tuning runs' step, through the first count
    ring_on = HANDOFF_NS * ns
    begin, end = count_window(ring_on)
    stop = end + 1 * ns
    body = circuit(vdd, vdd / 2, bits,
                   ring_enable=f"pwl(0 0 {ring_on:.4g} 0 {ring_on + 20e-12:.6g} {vdd})")
    body += "\n" + preset(last_point(sr.folder() / "power_up_state.raw"), body)

    def deck_at(fraction):
        step = min(STEP_CAP, GUESS / (POINTS_PER_CYCLE * TARGET_GHZ * 1e9)) * fraction
        control = "\n".join([
            ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            "wrdata power_up.txt v(ck)",
            "echo bench_run_complete", ".endc"])
        return sr.deck("osc: EN_RING", body + "\n" + control)

    resilient("power_up_ring", deck_at)
    data = read_wrdata(sr.folder() / "power_up.txt", ["ck"])
    edges = crossings(data["time"], data["ck"], vdd / 2, least=4 * CYCLES)
    tail = edges[edges > stop - FINAL_NS * ns]
    if tail.size < 2 * CYCLES:
        raise MeasurementError("too few ring edges at the end of the EN_RING run")
    final = (tail.size - 1) / (tail[-1] - tail[0]) / 1e9
    from_ring = settle_time(edges, ring_on, final, hold=SETTLED_NS * ns) * 1e9
    counted = mean_frequency(edges, begin, end)
    return from_ring, RING_ON_NS + from_ring, nb_pct, final, counted


def margins(table):
    """Least overlap of adjacent bands (% of the wider span) and least reach margin (%)."""
    low, mid, high = table[:, 0], table[:, POINTS // 2], table[:, -1]
    overlap = []
    reach = []
    for band in range(BANDS - 1):
        fast, slow = band, band + 1
        span = max(high[fast] - low[fast], high[slow] - low[slow])
        overlap.append((high[slow] - low[fast]) / span * 100)
        step = mid[fast] - mid[slow]
        down = (mid[fast] - low[fast]) / mid[fast] * 100 - (step / 2 / mid[fast] * 100 + COUNT_PCT + RESERVE_PCT)
        up = (high[slow] - mid[slow]) / mid[slow] * 100 - (step / 2 / mid[slow] * 100 + COUNT_PCT + RESERVE_PCT)
        reach += [down, up]
    return min(overlap), min(reach)


def gains(table, vdd, band):
    """Kvco at VMID and the least over greatest gain where the band can lock."""
    tune = tune_points(vdd)
    curve = table[band]
    centre = POINTS // 2
    kvco = (curve[centre + 1] - curve[centre - 1]) / (tune[centre + 1] - tune[centre - 1])
    mid = curve[centre]

    # each end reaches half way to its own neighbour, band 0 and band 15 to their one neighbour
    def step(neighbour):
        return abs(table[neighbour, centre] - mid)

    slower = step(band + 1) if band + 1 < BANDS else step(band - 1)
    faster = step(band - 1) if band > 0 else step(band + 1)
    low = np.interp(mid - slower / 2 - mid * COUNT_PCT / 100, curve, tune)
    high = np.interp(mid + faster / 2 + mid * COUNT_PCT / 100, curve, tune)
    slopes = np.diff(curve) / np.diff(tune)
    used = [slope for left, right, slope in zip(tune[:-1], tune[1:], slopes) if right > low and left < high]
    return kvco, min(used) / max(used), (low, high)


def searched_band(at_mid, target):
    """The band the logic's search settles on: binary from the MSB at VMID, then the nearer of it
    and the next. at_mid(band) gives a band's frequency at VMID."""
    band = 0
    for bit in (8, 4, 2, 1):
        if at_mid(band | bit) >= target:
            band |= bit
    candidates = [b for b in (band, band + 1) if b < BANDS]
    return min(candidates, key=lambda b: abs(at_mid(b) - target))


def trim_codes(table):
    """For every N, the band the search picks and the pump code the trim's rule asks for from its
    VLO and VHI, before the logic's clip; None where the band does not tune."""
    mid = table[:, POINTS // 2]
    codes = {}
    for n in DIVIDES:
        band = searched_band(lambda b: mid[b], n * F_REF_GHZ)
        codes[n] = (band, wanted_code(table[band, 0] * 1e9, table[band, -1] * 1e9, n))
    return codes


def clipped(code):
    """Whether the logic clips a wanted code (and flags CAL_FAIL)."""
    return code is None or not CODE_MIN <= code <= CODE_MAX


def code_figures(codes):
    """Least and greatest code the trim's rule asks for over N, clipped ones included, so that a
    clipped code shows how far it lies outside the range; and how many N the logic would clip."""
    wanted = [code for _, code in codes.values() if code is not None]
    if not wanted:
        raise MeasurementError("no band the search picks tunes: the trim has no code for any N")
    return min(wanted), max(wanted), sum(clipped(code) for _, code in codes.values())


def plot(table, vdd, where, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    tune = tune_points(vdd)
    figure, axes = plt.subplots(figsize=(6, 4.5), dpi=90)
    colours = plt.cm.viridis(np.linspace(0, 0.9, BANDS))
    for band in range(BANDS):
        run = np.isfinite(table[band])
        axes.plot(tune[run], table[band, run], marker=".", color=colours[band], lw=1)
        axes.annotate(str(band), (tune[-1], table[band, -1]), fontsize=6, xytext=(3, 0), textcoords="offset points")
    axes.axhspan(3.0, 6.0, color="0.9", zorder=0)
    axes.set_xlabel("VTUNE (V)")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_title(f"Tuning curves, bands 0-15, {name} (schematic, osc bench)", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(where / f"tuning_{name}.png")
    plt.close(figure)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60


def bench():
    corner = sr.corner()
    vdd = corner["vdd"]
    where = sr.folder()

    # tuning curves, one run a band, VTUNE stepped from VHI down
    table, power = tuning_table(vdd)
    np.savetxt(where / "tuning.csv", table, delimiter=",", fmt="%.5f",
               header="GHz, nan where not run; rows band 0..15, columns VTUNE "
               + " ".join(f"{v:.4f}" for v in tune_points(vdd)))
    plot(table, vdd, where, corner["name"])
    mid = table[:, POINTS // 2]
    overlap, reach = margins(table)
    nearest = nearest_band(table)
    kvco, ratio, _ = gains(table, vdd, nearest)
    fastest = int(np.argmin(np.abs(mid - 6.0)))

    # pump codes the trim picks
    codes = trim_codes(table)
    for n, (band, code) in codes.items():
        print(f"N = {n}: band {band}, VLO {table[band, 0]:.4f} GHz, VHI {table[band, -1]:.4f} GHz, "
              f"code {code}{' (clipped)' if clipped(code) else ''}")
    least, greatest, codes_clipped = code_figures(codes)

    # mismatch seeds on the bounding states
    worst = seed_extremes(vdd, table)

    # power-up sequence in the band nearest 4 GHz
    settle_ns, power_up_ns, nb_pct, final, counted = power_up(vdd, nearest)
    start_pct = start_error_pct(counted, mid[nearest])
    print(f"power-up: NB at EN_RING {nb_pct:+.3f}% off its operating point, band {nearest} at {counted:.5f} GHz "
          f"over the first count against {mid[nearest]:.5f} GHz settled, {final:.5f} GHz at the end")

    sr.report("fmin_ghz", max(table[-1, 0], worst["fmin"]))
    sr.report("fmax_ghz", min(table[0, -1], worst["fmax"]))
    sr.report("fmin_nominal_ghz", table[-1, 0])
    sr.report("fmax_nominal_ghz", table[0, -1])
    sr.report("overlap_pct", overlap)
    sr.report("f_mid_b0", min(mid[0], worst["b0"]))
    for band in range(1, BANDS - 1):
        sr.report(f"f_mid_b{band}", mid[band])
    sr.report("f_mid_b15", max(mid[15], worst["b15"]))
    sr.report("f_mid_b0_nominal", mid[0])
    sr.report("f_mid_b15_nominal", mid[15])
    sr.report("reach_margin_pct", min(reach, worst["reach"]))
    sr.report("reach_margin_nominal_pct", reach)
    sr.report("kvco_band", nearest)
    sr.report("kvco_ghz_per_v", kvco)
    sr.report("gain_ratio", ratio)
    sr.report("code_min", least)
    sr.report("code_max", greatest)
    sr.report("codes_clipped", codes_clipped)
    sr.report("settle_ns", settle_ns)
    sr.report("power_up_ns", power_up_ns)
    sr.report("nb_at_ring_enable_pct", nb_pct)
    sr.report("nb_at_ring_enable_abs_pct", abs(nb_pct))
    sr.report("ring_start_pct", start_pct)
    sr.report("ring_start_abs_pct", abs(start_pct))
    sr.report("ring_vi_mw_6ghz", power[fastest, POINTS // 2])
    sr.report("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    sr.main(bench)
