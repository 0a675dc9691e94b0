"""Blocks bench: every block at the corner, reduced to the model's block table, then the model."""

import json
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402
import osc  # noqa: E402
import pfdcp  # noqa: E402
import trim  # noqa: E402
import bringup  # noqa: E402
from measure import MeasurementError, crossings, read_wrdata, rise_slew  # noqa: E402

F_REF = 250e6
T_REF = 1 / F_REF
BANDS = 16

# VTUNE points of the table: the osc bench's seven-point grid over VLO..VHI
TUNE_POINTS = tuple(range(osc.POINTS))
MIDDLE = osc.POINTS // 2
TARGET_HZ = 4.0e9

# noise grid, five points a decade
NOISE_START, NOISE_STOP, NOISE_PER_DECADE = 1e3, 1e9, 5

# ---- Tuning walk

# EN_RING rises with a middle band at VMID; that state is held long enough to time vi's settling
SETTLE_BAND = 7
SETTLE_STATE_NS = 8.0
SETTLE_HOLD_NS = 4.0
SETTLE_PCT = 0.5

# A state's time comes from a guess at or under its frequency: band 0 at VMID near 6.6 GHz, each
# band about 6% under the one before, the curve 25% lower at VLO and 15% higher at VHI (less
# than at tt, since the slow corner's curve is flatter), and 15% to spare. A guess
# too low only lengthens the state.
GUESS_B0_GHZ = 6.6
GUESS_BAND_RATIO = 0.94
GUESS_SPAN_DOWN, GUESS_SPAN_UP = 0.25, 0.15
GUESS_SPARE = 0.85

# band 7 at VMID runs at 0.90 to 0.92 of the guess's nominal at tt, ss and ff (the committed
# tables); where it runs slower than 0.89, as at the cold crossings, every guess of the walk is
# lowered by as much
GUESS_FIT = 0.89

# the holds take the jump from VMID to VHI as the fastest corner's, so the slow corner's vi has
# settled too (band 0 at VHI was still 0.9% off after 1.7 ns at ss)
JUMP_SPAN_UP = 0.3

# 20 steps a cycle of the fastest state, since the frequencies feed gains and band steps, where
# 0.1% is plenty; BSIM-CMG stalls on the ring's edges above osc's 4 ps cap
POINTS_PER_CYCLE = 20
STEP_CAP = osc.STEP_CAP

# control inputs of the bench: a source behind 50 ohm with 20 ps edges
SOURCE_OHMS = 50


def walk_states():
    """(band, point) of every state: the settling state, then each band in turn, VTUNE snaking
    up and down so that a band switch keeps VTUNE where it was."""
    states = [(SETTLE_BAND, MIDDLE)]
    for band in range(BANDS):
        points = TUNE_POINTS if band % 2 == 0 else tuple(reversed(TUNE_POINTS))
        states += [(band, point) for point in points]
    return states


def guess_ghz(band, point, span_up=GUESS_SPAN_UP):
    share = (point - MIDDLE) / MIDDLE
    span = span_up if share > 0 else GUESS_SPAN_DOWN
    return GUESS_SPARE * GUESS_B0_GHZ * GUESS_BAND_RATIO ** band * (1 + span * share)


def driven(name, node, source):
    return f"V{name} {node}_src 0 {source}\nR{name} {node}_src {node} {SOURCE_OHMS}"


def oscillator(vdd, tune, bands, starts, ring_enable, ring=None):
    """Bias, vi and ring into lvlbuf. IRING reaches the ring through an ammeter."""
    bits = "\n".join(driven(f"B{bit}", f"b{bit}", osc.pwl(starts, [vdd * (band >> bit & 1) for band in bands]))
                     for bit in range(4))
    ring = ring or "XRING iring vss ring b0 b1 b2 b3 ring"
    return f"""
.include "{sr.ROOT / 'spice' / 'ring.spice'}"
.option method=trap xmu=0.4 rshunt=1e9 gminsteps=0
VDD vdd 0 {vdd}
VSS vss 0 0
{driven("T", "vtune", tune)}
{driven("ER", "en_ring", ring_enable)}
{bits}
XBIAS vdd vss vdd nb pb bias
XVI vdd vss vtune nb en_ring iring_vi vi
VIR iring_vi iring 0
{ring}
XLVL vdd vss ring ck lvlbuf
CNB nb 0 {{cw}}
CVT vtune 0 {{cw}}
CIR iring 0 {{cw}}
CRG ring 0 {{cw}}
CCK ck 0 {{cw}}
"""


def walk_schedule(states, guesses, longer=1, settling=True):
    """Start and hold (s) of every state and the end of the run."""
    bands = [band for band, _ in states]
    holds = osc.holds([guess_ghz(*state, span_up=JUMP_SPAN_UP) for state in states], longer, bands)
    if settling:
        holds[0] = max(holds[0], SETTLE_STATE_NS * 1e-9 * longer)
    starts, now = [], 0.0
    for hold, ghz in zip(holds, guesses):
        starts.append(now)
        now += hold + (2 * osc.CYCLES + osc.SPARE_CYCLES) / (ghz * 1e9)
    return starts, holds, now


def walk_deck(vdd, states, guesses, schedule, fraction, name="walk", fastest=None):
    """One transient through the states, writing the ring clock, the IRING current and level.
    The step is sized from the fastest guess (GHz), by default the fastest state's."""
    starts, _, stop = schedule
    bands = [band for band, _ in states]
    tune = osc.tune_points(vdd)
    body = oscillator(vdd, osc.pwl(starts, [tune[point] for _, point in states]), bands, starts,
                      f"pwl(0 0 0.1n 0 0.12n {vdd})")
    # the divider's first cell on the ring clock, as in the divider
    body += "XDIV vdd vss ck vss vss divck divmod div23\nCDIV divck 0 0.2f\nCMOD divmod 0 0.2f\n"
    step = min(STEP_CAP, osc.GUESS / (POINTS_PER_CYCLE * (fastest or max(guesses)) * 1e9)) * fraction
    lines = [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}", f"wrdata {name}.txt v(ck) i(vir) v(iring)",
             "echo bench_run_complete", ".endc"]
    return sr.deck(f"blocks: tuning {name}", body + "\n".join(lines))


def walk_run(vdd, states, guesses, name, longer=1, settling=True, fastest=None):
    """Each state's (GHz, IRING current, IRING level) or the NotSettled it failed with, and the
    ring's edges."""
    schedule = walk_schedule(states, guesses, longer, settling)
    osc.resilient(name, lambda fraction: walk_deck(vdd, states, guesses, schedule, fraction, name, fastest))
    data = osc.waveform(sr.folder() / f"{name}.txt", ["v(ck)", "i(vir)", "v(iring)"])
    edges = crossings(data["time"], data["v(ck)"], vdd / 2, least=0)
    starts, holds, stop = schedule
    ends = [start - osc.STEP_EDGE for start in starts[1:]] + [stop]
    results = []
    for (band, point), start, hold, end in zip(states, starts, holds, ends):
        try:
            ghz, span = osc.windows(edges, start + hold, end, f"{name}: band {band} at point {point}")
            results.append((ghz, osc.mean_over(data["time"], data["i(vir)"], span),
                            osc.mean_over(data["time"], data["v(iring)"], span)))
        except osc.NotSettled as error:
            results.append(error)
    return results, edges, starts


def state_alone(vdd, state, guess, name, settling, fastest):
    """One state run alone from its own operating point at the walk's step, as osc.state_alone."""
    longer = 1
    for run in range(osc.ALONE_RUNS):
        (result,), edges, _ = walk_run(vdd, [state], [guess], name, longer, settling, fastest)
        if not isinstance(result, osc.NotSettled):
            return result, edges
        if run == osc.ALONE_RUNS - 1 or not (result.short or longer < osc.ALONE_LONGEST):
            raise result
        longer, guess = osc.retry_alone(result, guess, longer)


def tuning_walk(vdd):
    """band_hz (Hz) over the table's VTUNE points, vi's settling time (s), and each band's
    IRING current (A) and level (V) at those points."""
    states = walk_states()
    guesses = [guess_ghz(*state) for state in states]
    fastest = max(guesses)

    # first look: the settling state alone
    (looked, _, _), _ = state_alone(vdd, states[0], guesses[0], "walk_look", True, fastest)
    scale = min(1.0, looked / (guesses[0] / GUESS_SPARE) / GUESS_FIT)
    if scale < 1:
        print(f"walk: band {SETTLE_BAND} at VMID runs at {looked:.4f} GHz, so every guess is taken "
              f"{(1 - scale) * 100:.1f}% lower", file=sys.stderr, flush=True)
    guesses = [guess * scale for guess in guesses]

    # The walk keeps the settling state at its head: started from rest, band 0 at the next
    # point read 1.4% low at the cold crossing, where the band nodes follow IRING slowly.
    results, edges, starts = walk_run(vdd, states, guesses, "walk", fastest=fastest)
    settle_edges = edges[edges < starts[1]]
    for index, result in enumerate(results):
        if isinstance(result, osc.NotSettled):
            print(f"{result}; that state runs again alone", file=sys.stderr, flush=True)
            results[index], alone = state_alone(vdd, states[index], osc.alone_guess(result, guesses[index]),
                                                f"walk_s{index:03d}", index == 0, fastest)
            if index == 0:
                settle_edges = alone

    band_hz = np.full((BANDS, len(TUNE_POINTS)), np.nan)
    current = np.full_like(band_hz, np.nan)
    level = np.full_like(band_hz, np.nan)
    for (band, point), (ghz, amps, volts) in zip(states[1:], results[1:]):
        column = TUNE_POINTS.index(point)
        band_hz[band, column] = ghz * 1e9
        current[band, column], level[band, column] = amps, volts
    settle = osc.settle_time(settle_edges, 0.11e-9, results[0][0], tolerance_pct=SETTLE_PCT, hold=SETTLE_HOLD_NS * 1e-9)
    return band_hz, settle, current, level


# A one-band walk sizes each state from the frequency measured at its level, taken this much low
# since the forced deck runs up to 3.3% faster than the walk's (tt, band 7 at VLO)
MEASURED_SPARE = 0.9


def band_walk(vdd, band, measured):
    """One band's frequencies (Hz) over the table's VTUNE points, on the tuning walk's deck and
    step, after its settling state. measured(vtune) gives a frequency there (Hz), from which each
    state's count is sized where the full walk takes a guess; a state that fails runs again alone,
    as in the full walk."""
    points = TUNE_POINTS if band % 2 == 0 else tuple(reversed(TUNE_POINTS))
    states = [(SETTLE_BAND, MIDDLE)] + [(band, point) for point in points]
    tune = osc.tune_points(vdd)
    guesses = [MEASURED_SPARE * measured(tune[point]) / 1e9 for _, point in states]
    # the full walk's step, set by its fastest state
    fastest = max(guess_ghz(*state) for state in walk_states())

    results, _, _ = walk_run(vdd, states, guesses, f"walk_b{band}", fastest=fastest)
    for index, result in enumerate(results):
        if isinstance(result, osc.NotSettled):
            print(f"{result}; that state runs again alone", file=sys.stderr, flush=True)
            results[index], _ = state_alone(vdd, states[index], osc.alone_guess(result, guesses[index]),
                                            f"walk_b{band}_s{index}", index == 0, fastest)
    found = {point: ghz * 1e9 for (_, point), (ghz, _, _) in zip(states[1:], results[1:])}
    return [found[point] for point in TUNE_POINTS]


def nearest_band(band_hz, target=TARGET_HZ):
    """The band whose VMID frequency, the middle column of an odd number of VTUNE points, is
    nearest the target."""
    band_hz = np.asarray(band_hz)
    return int(np.argmin(np.abs(band_hz[:, band_hz.shape[1] // 2] - target)))


# ---- Filter

FIT_FREQUENCIES = (1e5, 1e6, 1e7, 1e8)
FIT_TOLERANCE = 0.01


def shunt_fit(frequencies, admittance):
    """Conductance (S) and capacitance (F) of a parallel G-C from its complex admittance at
    several frequencies. An admittance that is not G + jwC within FIT_TOLERANCE fails, so a
    filter wired differently from its drawing shows rather than fits."""
    frequencies = np.asarray(frequencies, float)
    admittance = np.asarray(admittance, complex)
    if frequencies.shape != admittance.shape or frequencies.size < 2:
        raise MeasurementError("an admittance fit needs one value for each of at least two frequencies")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittance)) and np.all(frequencies > 0)):
        raise MeasurementError("an admittance fit needs finite values at positive frequencies")
    omega = 2 * np.pi * frequencies
    conductance = float(np.mean(admittance.real))
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega ** 2))
    model = conductance + 1j * omega * capacitance
    if np.max(np.abs(admittance - model) / np.abs(admittance)) > FIT_TOLERANCE:
        raise MeasurementError(f"the admittance is not a parallel G-C: G {conductance:.4g} S, C {capacitance:.4g} F "
                               f"leaves {np.max(np.abs(admittance - model) / np.abs(admittance)):.2%}")
    return conductance, capacitance


def filter_values():
    """R1, C1, C2, R3, C3 of the lf leaf from three .ac drives: IN with C1N and VCTRL shorted,
    C1N with IN shorted, VCTRL with IN shorted. Each capacitance includes its node's wire load."""
    body = """
VA ina 0 dc 0 ac 1
XA ina c1a vca 0 lf
VA1 c1a 0 0
VA3 vca 0 0
VB c1b 0 dc 0 ac 1
XB inb c1b vcb 0 lf
VB0 inb 0 0
VC vcc 0 dc 0 ac 1
XC inc c1c vcc 0 lf
VC0 inc 0 0
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
"""
    # one .ac point a run; the plots are read back in order
    body += "".join(f"ac lin 1 {f:g} {f:g}\n" for f in FIT_FREQUENCIES)
    vectors = ["i(va)", "i(va1)", "i(va3)", "i(vb)", "i(vc)"]
    for index in range(len(FIT_FREQUENCIES)):
        body += f"setplot ac{index + 1}\n"
        for name, vector in zip(("ya", "y1", "y3", "yb", "yc"), vectors):
            body += f"let re_{name}_{index} = real({vector})\nlet im_{name}_{index} = imag({vector})\n"
            body += f"print re_{name}_{index} im_{name}_{index}\n"
    body += "echo bench_run_complete\n.endc\n"
    log = sr.run(sr.deck("blocks: filter admittances", body), "filter")
    found = sr.values(log)

    def admittance(name, sign):
        return [sign * complex(*sr.need(found, f"re_{name}_{index}", f"im_{name}_{index}"))
                for index in range(len(FIT_FREQUENCIES))]

    # an ammeter's current flows into its + node, so a driving source reads minus the admittance
    g1, _ = shunt_fit(FIT_FREQUENCIES, admittance("y1", 1))
    g3, _ = shunt_fit(FIT_FREQUENCIES, admittance("y3", 1))
    g_in, c2 = shunt_fit(FIT_FREQUENCIES, admittance("ya", -1))
    gb, c1 = shunt_fit(FIT_FREQUENCIES, admittance("yb", -1))
    gc, c3 = shunt_fit(FIT_FREQUENCIES, admittance("yc", -1))
    for seen, expected, name in ((g_in, g1 + g3, "IN"), (gb, g1, "C1N"), (gc, g3, "VCTRL")):
        if abs(seen / expected - 1) > FIT_TOLERANCE:
            raise MeasurementError(f"the conductance at {name} is {seen:.4g} S, its resistors give {expected:.4g} S")
    return {"r1_ohm": 1 / g1, "c1_f": c1, "c2_f": c2, "r3_ohm": 1 / g3, "c3_f": c3}


# ---- Pump

LINEARITY = 0.03

# Toward either rail UP or DN loses headroom and compresses with the code: at ss, 0.75 VDD, UP
# falls from 600 to 559 nA a code over codes 34 to 54 and strays 4.5% from its fit. The fits
# away from VMID are held to EDGE_LINEARITY, and each level's stray is printed.
EDGE_LINEARITY = 0.06


def unit_current(codes, currents, linearity=LINEARITY):
    """Iu (A): the slope through zero of Icp over the code. A code whose current strays from the
    line by more than linearity fails."""
    codes = np.asarray(codes, float)
    currents = np.asarray(currents, float)
    if codes.shape != currents.shape or codes.size < 2 or not np.all(np.isfinite(currents)) or np.any(codes <= 0):
        raise MeasurementError("a unit current needs a finite current for each of at least two positive codes")
    unit = float(np.sum(codes * currents) / np.sum(codes ** 2))
    if unit <= 0:
        raise MeasurementError(f"the pump current does not rise with the code ({unit:.4g} A a code)")
    stray = np.max(np.abs(currents / (unit * codes) - 1))
    if stray > linearity:
        raise MeasurementError(f"Icp strays {stray:.1%} from code x Iu")
    return unit


def pump_fit(codes, drawn, levels=pfdcp.LEVELS):
    """Iu (A a code) of UP and of DN at each pump level, and the mean of the two at VMID, each the
    fit through zero over the codes. drawn[code] holds (up, down) over the levels, as
    pfdcp.currents gives it."""
    for code in codes:
        if code not in drawn or any(np.shape(side) != (len(levels),) for side in drawn[code]):
            raise MeasurementError(f"the pump currents at code {code} do not cover the {len(levels)} levels")
    middle = levels.index(0.5)
    fits = []
    for side in (0, 1):
        fits.append([])
        for index in range(len(levels)):
            currents = [drawn[code][side][index] for code in codes]
            fits[side].append(unit_current(codes, currents, LINEARITY if index == middle else EDGE_LINEARITY))
            stray = np.max(np.abs(np.asarray(currents) / (fits[side][-1] * np.asarray(codes)) - 1))
            print(f"pump: {('UP', 'DN')[side]} at {levels[index]:g} VDD strays {stray:.1%} from its fit",
                  file=sys.stderr, flush=True)
    up, down = fits
    mean = unit_current(codes, [(drawn[code][0][middle] + drawn[code][1][middle]) / 2 for code in codes])
    return up, down, mean


def pump_units(process, vdd):
    """The pump levels (V) and Iu of UP and of DN at each, with the output held there, and the
    mean of UP and DN at VMID, from DC operating points over the codes the trim uses at the
    corner: Icp compresses by about 5% from code 16 to 48 at ss, so Iu is taken where the loop
    runs. With the reset overlap the gain at lock is the smaller current's, so the model takes
    the least of the two."""
    codes = sorted({*trim.code_range(process), trim.loop_code(process)})
    up, down, mean = pump_fit(codes, pfdcp.currents(sr.setting("NETLIST"), "pump_dc", codes, vdd))
    return [level * vdd for level in pfdcp.LEVELS], up, down, mean


# ---- Phase detector, reset and window

# the table holds the words the calibration visits at the corner and both ends of the trim
WINDOW_ENDS = (0, 63)
WINDOW_SEARCH_PS = (0.0, 128.0)
WINDOW_RESOLUTION_PS = 0.25
# a word off the calibration's own is sought from a guess this far either side of the line
# through the measured words nearest it
GUESS_PS = 1.0
PROBE_FLOOR_PS = 0.5
WINDOW_RUN_LIMIT = 24
# W5..W0 change this far after a REF edge, in the idle part of the cycle
WORD_CHANGE = 2.0e-9


PROBE_PS = 3.0


def window_deck(name, cycles, code, vdd, nodeset="", analysis=None, factor=3, reltol=1e-3, step=400e-12, shunt=1e10):
    """PFD into the pump and the phase window, one (FB offset ps, trim word) a cycle.

    The pump's output is held at VMID through an ammeter and DUMP by the pump's own amplifier:
    the window depends on UP and DN as the pump loads them, not on the filter.
    """
    offsets = [offset for offset, _ in cycles]
    times = [0.0] + [pfdcp.START + index * pfdcp.PERIOD + WORD_CHANGE for index in range(len(cycles) - 1)]
    words = [word for _, word in cycles]
    trims = "\n".join(driven(f"W{bit}", f"w{bit}", osc.pwl(times, [vdd * (word >> bit & 1) for word in words]))
                      for bit in range(6))
    codes = "\n".join(driven(f"C{bit}", f"t{bit}", vdd * (code >> bit & 1)) for bit in range(6))
    stop = pfdcp.START + (len(cycles) - 1) * pfdcp.PERIOD + pfdcp.CUT
    analysis = analysis or [f"tran 0.5p {stop:.6e} 0 {step:g}", f"wrdata {name}.txt v(inwin) v(up) v(dn) i(vout)"]
    return f"""
VDD vdd 0 {vdd}
VSS vss 0 0
VRST rstn_in 0 pwl(0 0 {pfdcp.START / 2:.3e} 0 {pfdcp.START / 2 + pfdcp.EDGE:.3e} {vdd})
XRST vdd vss rstn_in rstn logic_out
{codes}
{trims}
{pfdcp.clock("REF", "ref", [0.0] * len(cycles))}
{pfdcp.clock("FB", "fb", offsets)}
Xbias vdd vss vdd nb pb bias
Xiref vdd vss nb iu iref
Xrxref vdd vss ref refr clkrx
Xrxfb vdd vss fb fbr clkrx
Crefr refr vss {{cw}}
Cfbr fbr vss {{cw}}
Xpfd vdd vss refr fbr rstn up upb dn dnb pfd
Xcp vdd vss up upb dn dnb iu dump outc t0 t1 t2 t3 t4 t5 cp
Xamp vdd vss outc dump nb cpamp
VOUT outc held 0
VHOLD held 0 {vdd / 2}
Xpwd vdd vss up dn rstn inwin w0 w1 w2 w3 w4 w5 pwd
.option method=gear rshunt={shunt:g} gminfactor={factor:g} abstol=1e-11 chgtol=1e-16 reltol={reltol:g}
{nodeset}
.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12
{chr(10).join(analysis)}
echo bench_run_complete
.endc
"""


NODE_VALUE = re.compile(r"^([a-z_][\w.]*) = ([-+]?\d\.\d+e[-+]\d+)$", re.M)


def nodesets(log):
    """.nodeset lines for every node an `op` printed, so later runs of the same deck start Newton
    at the operating point; direct Newton from zero diverges on this deck, and gmin stepping
    costs as much as five cycles of transient."""
    found = NODE_VALUE.findall(log)
    if len(found) < 10:
        raise MeasurementError("the operating point printed too few node voltages")
    return "\n".join(f".nodeset v({node})={value}" for node, value in found)


def transient_stalled(log):
    """Whether a run stalled in its transient from an operating point that direct Newton found,
    so that attempts differing from it only in gmin stepping would stall alike."""
    text = log.lower()
    return "timestep too small" in text and "stepping" not in text


def window_attempts(name, body):
    """pfdcp.attempts for the window decks, less the attempts that cannot change the outcome.

    Attempts that share reltol, step and shunt differ only in gmin stepping, which these decks
    never reach (their nodesets give direct Newton the operating point), so once one stalls in
    its transient the others would stall alike and are skipped. At ff every window run stalled
    at the 400 ps steps of the first three attempts and most at the fourth's too (single-bench
    blocks run at ff), and each stall was run twice more as it was."""
    skipped = None
    for attempt in pfdcp.ATTEMPTS:
        if attempt[1:] == skipped:
            continue
        try:
            sr.run(sr.deck(name, body(*attempt), includes=["benches/logic_out.spice"]), name, sr.folder())
            return attempt
        except sr.SimulationFailed as error:
            log = (sr.folder() / f"{name}.log").read_text()
            if attempt == pfdcp.ATTEMPTS[-1] or not pfdcp.RETRIED.search(log):
                raise
            skipped = attempt[1:] if transient_stalled(log) else None
            following = [later for later in pfdcp.ATTEMPTS[pfdcp.ATTEMPTS.index(attempt) + 1:] if later[1:] != skipped]
            print(f"{name}: {error}; run again with gmin factor, reltol, step and shunt {following[0]}",
                  file=sys.stderr, flush=True)


def window_run(name, cycles, code, vdd, nodeset):
    """INWIN as latched in each cycle, and the waveforms. A run that stalls is made again with the
    pfdcp bench's tighter settings."""
    window_attempts(name, lambda *settings: window_deck(name, cycles, code, vdd, nodeset, None, *settings))
    data = read_wrdata(sr.folder() / f"{name}.txt", ["inwin", "up", "dn", "i(vout)"])
    flags = [float(np.interp(pfdcp.START + index * pfdcp.PERIOD + pfdcp.LATCHED, data["time"], data["inwin"])) > vdd / 2
             for index in range(len(cycles))]
    return flags, data


def overlap(time, up, down, level, start, stop):
    """Width (s) of the first interval in [start, stop] where UP and DN are both above level."""
    time = np.asarray(time, float)
    both = np.minimum(np.asarray(up, float), np.asarray(down, float))
    inside = (time >= start) & (time <= stop)
    rises = crossings(time[inside], both[inside], level, rising=True, least=1)
    falls = crossings(time[inside], both[inside], level, rising=False, least=1)
    falls = falls[falls > rises[0]]
    if falls.size == 0:
        raise MeasurementError("UP and DN never fall after they are both high")
    return float(falls[0] - rises[0])


def cycle_charge(time, current, cycle):
    """Charge (C) into the held output over one reference cycle, from 0.5 ns before its REF edge."""
    begin = pfdcp.START + cycle * pfdcp.PERIOD - 0.5e-9
    mask = (time >= begin) & (time <= begin + pfdcp.PERIOD)
    if np.count_nonzero(mask) < 2 or time[-1] < begin + pfdcp.PERIOD:
        raise MeasurementError(f"the run does not cover cycle {cycle}")
    return float(np.trapezoid(current[mask], time[mask]))


class Bracket:
    """One window edge, sought by halving: inside is the largest |offset| with INWIN high seen
    so far, outside the least with it low. A bracket made from a guess first tries both its
    ends, and moves while an end proves wrong, twice as far each time."""

    def __init__(self, inside, outside, guessed=False):
        self.inside, self.outside, self.tested_outside = inside, outside, False
        self.inside_known = not guessed
        self.guessed = guessed
        self.step = outside - inside

    def probes(self):
        if self.guessed and not (self.inside_known and self.tested_outside):
            return [end for end, known in ((self.inside, self.inside_known), (self.outside, self.tested_outside))
                    if not known]
        return [self.probe()]

    def probe(self):
        return (self.inside + self.outside) / 2

    def record(self, offset, flag):
        if flag:
            if self.tested_outside and offset >= self.outside:
                raise MeasurementError(f"INWIN is high at {offset:g} ps but was low at {self.outside:g} ps")
            if offset >= self.outside:
                self.step *= 2
                self.outside = offset + self.step
            self.inside = max(self.inside, offset)
            self.inside_known = True
        else:
            if self.inside_known and offset <= self.inside:
                raise MeasurementError(f"INWIN is low at {offset:g} ps but was high at {self.inside:g} ps")
            if offset <= self.inside:
                if offset <= PROBE_FLOOR_PS:
                    raise MeasurementError(f"INWIN is low at {offset:g} ps: the window never opens")
                self.step *= 2
                self.inside = max(offset - self.step, PROBE_FLOOR_PS)
            self.outside = min(self.outside, offset)
            self.tested_outside = True

    def done(self, resolution):
        known = self.inside_known and self.tested_outside if self.guessed else True
        return known and self.outside - self.inside <= resolution + 1e-9

    def edge(self):
        if not self.tested_outside:
            raise MeasurementError(f"INWIN is still high at {self.inside:g} ps: the window is wider than the search")
        return (self.inside + self.outside) / 2


def guess_edge(words, edges, word):
    """An edge (ps) at word, on the line through the two measured words nearest it."""
    if len(words) < 2:
        raise MeasurementError("a guess at a window edge needs two measured words")
    nearest = sorted(range(len(words)), key=lambda index: (abs(words[index] - word), words[index]))[:2]
    (w1, e1), (w2, e2) = [(words[index], edges[index]) for index in nearest]
    return e1 + (e2 - e1) * (word - w1) / (w2 - w1)


def phase_detector(vdd, code, loop_word, words):
    """PFD reset overlap (s), static phase error (s, FB minus REF), and the words at which the
    window opens with both its edges (s) at each.

    The first run starts with a cycle at zero offset for every word, whose INWIN must be high
    at the loop's word, then two cycles FB PROBE_PS early and late at the loop's word, whose
    charges give the static error as the zero of the line through them. The edges at the ends
    of the trim and at the loop's word are halved together from WINDOW_SEARCH_PS, one probe a
    side for every edge still open. The other words then start from a guess on the line through
    the measured words nearest them. The off-state leakage of the forcing network, under 0.1 ps
    of static error in the pfdcp bench, is not in this deck.
    """
    words = sorted(set(words))
    anchors = sorted({*WINDOW_ENDS, loop_word} & set(words))
    first = words[0]
    # the operating point takes the same retries as the runs: at ss, -40 C every stepping fails
    # with the first settings
    pfdcp.attempts("window_op", lambda *settings: window_deck("window_op", [(0.0, first)], code, vdd, "",
                                                               ["op", "print all"], *settings), None, sr.folder())
    nodeset = nodesets((sr.folder() / "window_op.log").read_text())
    checks = [(0.0, word) for word in (first, *words[:0:-1])]
    probes = [(-PROBE_PS, loop_word), (PROBE_PS, loop_word)]
    brackets = {(word, side): Bracket(*WINDOW_SEARCH_PS) for word in anchors for side in (1, -1)}
    guessed = [word for word in words if word not in anchors]
    closed = []
    run = 0
    while True:
        if all(bracket.done(WINDOW_RESOLUTION_PS) for bracket in brackets.values()):
            if not guessed:
                break
            # the last word's window is ragged (its FB-late edge lies inside word 32's at tt), so
            # the guesses come from the first word and the loop's
            measured = [word for word in anchors if word not in closed and word != WINDOW_ENDS[-1]
                        and all(brackets[word, side].tested_outside for side in (1, -1))]
            for word in guessed:
                if word in closed:
                    continue
                for side in (1, -1):
                    guess = guess_edge(measured, [brackets[known, side].edge() for known in measured], word)
                    brackets[word, side] = Bracket(max(guess - GUESS_PS, PROBE_FLOOR_PS), guess + GUESS_PS, guessed=True)
            guessed = []
            continue
        if run == WINDOW_RUN_LIMIT:
            raise MeasurementError(f"window edges still open after {WINDOW_RUN_LIMIT} runs")
        asked = [(key, offset) for key, bracket in brackets.items() if not bracket.done(WINDOW_RESOLUTION_PS)
                 for offset in bracket.probes()]
        lead = checks + probes if run == 0 else []
        cycles = lead + [(side * offset, word) for (word, side), offset in asked]
        flags, data = window_run(f"window{run}", cycles, code, vdd, nodeset)
        if run == 0:
            closed = [word for (_, word), flag in zip(checks, flags) if not flag]
            if loop_word in closed:
                raise MeasurementError(f"INWIN is low at zero offset at the loop's word {loop_word}")
            # the second zero-offset cycle gives the reset overlap
            start = pfdcp.START + pfdcp.PERIOD - 0.2e-9
            reset = overlap(data["time"], data["up"], data["dn"], vdd / 2, start, start + 1e-9)
            charges = [cycle_charge(data["time"], data["i(vout)"], len(checks) + index) for index in range(len(probes))]
            error = pfdcp.root(list(zip([offset for offset, _ in probes], charges))) * 1e-12
        for ((word, side), offset), flag in zip(asked, flags[len(lead):]):
            if word not in closed:
                brackets[word, side].record(offset, flag)
                if brackets[word, side].inside > WINDOW_SEARCH_PS[1]:
                    raise MeasurementError(f"the window at word {word} is wider than {WINDOW_SEARCH_PS[1]:g} ps")
        for word in closed:
            brackets.pop((word, 1), None)
            brackets.pop((word, -1), None)
        run += 1
    # A word whose window never opens, or whose edge lies beyond the search, is left out of the
    # table: the model holds bounded windows only, and the calibration must not settle there.
    unbounded = [word for word in words if word not in closed
                 and not all(brackets[word, side].tested_outside for side in (1, -1))]
    if loop_word in unbounded:
        brackets[loop_word, 1].edge()
        brackets[loop_word, -1].edge()
    for word in closed:
        print(f"window closed at zero offset at word {word}: left out of the table", file=sys.stderr, flush=True)
    for word in unbounded:
        print(f"window at word {word} still open at {WINDOW_SEARCH_PS[1]:g} ps: left out of the table",
              file=sys.stderr, flush=True)
    kept = [word for word in words if word not in closed + unbounded]
    for word in kept:
        print(f"window at word {word}: {-brackets[word, -1].edge():.3f} to {brackets[word, 1].edge():.3f} ps",
              file=sys.stderr, flush=True)
    low = [-brackets[word, -1].edge() * 1e-12 for word in kept]
    high = [brackets[word, 1].edge() * 1e-12 for word in kept]
    return reset, error, kept, low, high


def reset_and_static_error(vdd, code, word):
    """PFD reset overlap (s) and static phase error (s, FB minus REF) at one code and window word,
    from phase_detector's first cycles alone: two at zero offset, the second giving the overlap,
    then FB PROBE_PS early and late. A last cycle at zero offset lets the late probe's charge be
    read over its whole cycle."""
    log = sr.run(sr.deck("blocks: phase detector operating point",
                         window_deck("reset_op", [(0.0, word)], code, vdd, analysis=["op", "print all"]),
                         includes=["benches/logic_out.spice"]), "reset_op")
    probes = [(-PROBE_PS, word), (PROBE_PS, word)]
    cycles = [(0.0, word), (0.0, word), *probes, (0.0, word)]
    _, data = window_run("reset", cycles, code, vdd, nodesets(log))
    start = pfdcp.START + pfdcp.PERIOD - 0.2e-9
    reset = overlap(data["time"], data["up"], data["dn"], vdd / 2, start, start + 1e-9)
    charges = [cycle_charge(data["time"], data["i(vout)"], 2 + index) for index in range(len(probes))]
    error = pfdcp.root(list(zip([offset for offset, _ in probes], charges))) * 1e-12
    return reset, error


# ---- Window replica

def replica_calibration(vdd):
    """The logic's window calibration on the seed-free replica: the word it picks, and WCLK's
    frequency (Hz) at every word it visits and at both ends of the trim. WCLK is the replica
    ring's period times the divide ratio, and is checked once through replica_div at the word
    picked."""
    netlist = sr.setting("NETLIST")
    periods = {}

    def ring(word):
        if word not in periods:
            periods[word] = pfdcp.replica_period(netlist, f"replica{word}", word, vdd)
        return periods[word]

    word = pfdcp.calibrate(lambda trial: pfdcp.wclk_count(ring(trial) * pfdcp.REPLICA_DIVIDE))
    for end in WINDOW_ENDS:
        ring(end)
    pfdcp.divider_check(word, vdd, ring(word))
    return word, {trial: 1 / (period * pfdcp.REPLICA_DIVIDE) for trial, period in sorted(periods.items())}


# ---- Noise

def noise_grid(per_decade=NOISE_PER_DECADE):
    decades = math.log10(NOISE_STOP / NOISE_START)
    return np.logspace(math.log10(NOISE_START), math.log10(NOISE_STOP), int(round(decades * per_decade)) + 1)


def noise_control(outputs, per_decade=NOISE_PER_DECADE, shares=None):
    """A dummy input and control lines: one .noise a named output node (the current through an
    ammeter, by a unit-gain CCVS), each spectrum written to its own file, and with shares, the
    (suffix, vector) pairs of each output whose share of its spectrum goes to a file of its own.
    The input only names the analysis's gain reference, which nothing here reads."""
    source = "VNIN"
    lines = ["VNIN nin 0 dc 0 ac 1", "RNIN nin 0 1", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for index, (name, node) in enumerate(outputs):
        # a device's share is kept only when the analysis summarises every point
        summary = " 1" if shares else ""
        lines += [f"noise v({node}) {source} dec {per_decade} {NOISE_START:g} {NOISE_STOP:g}{summary}",
                  f"setplot noise{2 * index + 1}", f"wrdata {name}.txt onoise_spectrum"]
        lines += [f"wrdata {name}_{suffix}.txt {vector}" for suffix, vector in (shares[index] if shares else ())]
    return "\n".join(lines + ["echo bench_run_complete", ".endc"])


def read_spectrum(path, per_decade=NOISE_PER_DECADE):
    """A .noise spectrum written by wrdata, as A^2/Hz on the bench's grid; a coarser one is
    interpolated onto it, log against log, since device noise is white plus a power law."""
    with open(path) as file:
        rows = [line.split() for line in file if line.strip()]
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: a row that is not a number") from None
    grid = noise_grid(per_decade)
    if data.ndim != 2 or data.shape != (grid.size, 2) or not np.allclose(data[:, 0], grid, rtol=1e-6):
        raise MeasurementError(f"{path}: expected {grid.size} rows of frequency and density on the noise grid")
    if not np.all(np.isfinite(data[:, 1])) or np.any(data[:, 1] < 0):
        raise MeasurementError(f"{path}: a density that is not a finite positive number")
    density = data[:, 1] ** 2
    if per_decade == NOISE_PER_DECADE:
        return density
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: a density of zero cannot be interpolated")
    return np.exp(np.interp(np.log(noise_grid()), np.log(grid), np.log(density)))


def white_floor(density):
    """The white part of a spectrum: its least value over the grid, where flicker has faded."""
    return float(np.min(density))


def switched_average(density, duty):
    """A source that reaches its output for a share duty of each cycle, averaged over the
    cycle. Its white part is sampled, so it scales with the duty; its flicker, slow against the
    cycle, passes as the mean of the window, so with the duty squared."""
    density = np.asarray(density, float)
    if not 0 < duty <= 1:
        raise MeasurementError(f"a duty of {duty:g} is not in (0, 1]")
    floor = white_floor(density)
    return duty * floor + duty ** 2 * (density - floor)


def pump_noise(code, vdd, reset):
    """Pump output current noise at lock (A^2/Hz), cycle-averaged: UP and DN both on, as in the
    reset overlap, with OUT at VMID; they reach the filter for the overlap of each cycle."""
    bits = "\n".join(driven(f"C{bit}", f"t{bit}", vdd * (code >> bit & 1)) for bit in range(6))
    switches = "\n".join(f"V{name} {name} 0 {vdd * level}" for name, level in (("up", 1), ("upb", 0), ("dn", 1), ("dnb", 0)))
    body = f"""
VDD vdd 0 {vdd}
VSS vss 0 0
{bits}
{switches}
Xbias vdd vss vdd nb pb bias
Xiref vdd vss nb iu iref
Xcp vdd vss up upb dn dnb iu dump outc t0 t1 t2 t3 t4 t5 cp
Xamp vdd vss outc dump nb cpamp
VPUMP outc held 0
VHOLD held 0 {vdd / 2}
HPUMP pump_noise 0 VPUMP 1
.option sparse
{noise_control([("pump_noise", "pump_noise")])}
"""
    sr.run(sr.deck("blocks: pump noise at lock", body), "pump_noise")
    return switched_average(read_spectrum(sr.folder() / "pump_noise.txt"), reset / T_REF)


def vi_noise(vdd, level):
    """vi's output current noise (A^2/Hz) with VTUNE at VMID and IRING held at the ring's level."""
    body = f"""
VDD vdd 0 {vdd}
VSS vss 0 0
VT vtune 0 {vdd / 2}
Xbias vdd vss vdd nb pb bias
Xvi vdd vss vtune nb vdd iring_vi vi
VIR iring_vi held 0
VHOLD held 0 {level}
HVI vi_noise 0 VIR 1
.option sparse
{noise_control([("vi_noise", "vi_noise")])}
"""
    sr.run(sr.deck("blocks: vi output noise", body), "vi_noise")
    return read_spectrum(sr.folder() / "vi_noise.txt")


# ---- Ring phase noise from the impulse sensitivity function

KICKS = 24
KICK_CYCLES = 4
KICK_SKIP = 2
KICK_SHARE = 0.01
KICK_WIDTH = 2e-12
KICK_SWEEP = 1.5
ISF_START_NS = 3.0
ISF_POINTS_PER_CYCLE = 100
STAGES = 3

# the stage's spectra at every bias point, one point a decade
STAGE_PER_DECADE = 1
# the stage's inverter devices, whose flicker is measured one by one
STAGE_DEVICES = ("np", "nn")


def kick_pwl(times, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge (C), one at each time."""
    peak = 2 * charge / width
    points = [(0.0, 0.0)]
    for time in times:
        points += [(time - width / 2, 0.0), (time, peak), (time + width / 2, 0.0)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def isf_fit(edges, kicks, period, skip=KICK_SKIP):
    """Phase step (s) that each kick leaves on the edge train, with the period and first edge.

    The edges are t_j = t_0 + j T + the sum of the steps of the kicks before them; the first
    `skip` edges after each kick are left out while the ring's amplitude recovers. Solved as one
    least-squares problem, so the period comes from the whole run.
    """
    edges = np.asarray(edges, float)
    kicks = np.asarray(kicks, float)
    if edges.size < 4 or kicks.size < 1 or not np.all(np.diff(edges) > 0):
        raise MeasurementError("an ISF fit needs an increasing edge train and at least one kick")
    index = np.rint((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise MeasurementError("the edge train skips or repeats a cycle against the expected period")
    keep = np.ones(edges.size, bool)
    for kick in kicks:
        after = np.flatnonzero(edges > kick)
        if after.size <= skip:
            raise MeasurementError("a kick too close to the end of the run")
        keep[after[:skip]] = False
    columns = [np.ones(edges.size), index] + [(edges > kick).astype(float) for kick in kicks]
    matrix = np.stack(columns, axis=1)[keep]
    solution, *_ = np.linalg.lstsq(matrix, edges[keep], rcond=None)
    return solution[2:], solution[1], solution[0]


def phase_noise(frequency, carrier, phases, sensitivity, densities):
    """Single-sideband phase noise (dBc/Hz) of a ring of STAGES identical stages at offsets
    frequency, from the timing sensitivity h (s/C) of one stage's output node at cycle phases
    (0..1) and the noise current density (A^2/Hz) that each of the stage's devices puts on that
    node (devices by phases by frequencies; rows by phase and columns by frequency for one).

    White noise turns into phase by the mean of h^2 Sw over the cycle, Sw the devices' white
    parts together. A device's flicker is slow against the cycle, so it is one source whose
    strength follows that device's bias, and it turns into phase by its own mean of h sqrt(Sf).
    The devices are uncorrelated, so their flicker terms add in power:
    L = STAGES w0^2 (<h^2 Sw> + sum over devices of <h sqrt(Sf)>^2) / (2 (2 pi f)^2).
    """
    frequency = np.asarray(frequency, float)
    phases = np.asarray(phases, float)
    sensitivity = np.asarray(sensitivity, float)
    densities = np.asarray(densities, float)
    if densities.ndim == 2:
        densities = densities[None]
    if densities.ndim != 3 or densities.shape[1:] != (phases.size, frequency.size) or sensitivity.shape != phases.shape:
        raise MeasurementError("one sensitivity, and one spectrum of each device, are needed at each phase")
    if phases.size < 4 or np.any(np.diff(np.sort(phases)) <= 0) or np.any((phases < 0) | (phases >= 1)):
        raise MeasurementError("the phases must be distinct, in [0, 1), at least four")
    if not (np.all(np.isfinite(densities)) and np.all(np.isfinite(sensitivity))) or np.any(densities < 0):
        raise MeasurementError("a sensitivity or a density that is not a finite number")
    order = np.argsort(phases)
    phases, sensitivity, densities = phases[order], sensitivity[order], densities[:, order]
    # each phase stands for half the gap to either neighbour, around the cycle
    weights = (np.roll(phases, -1) - np.roll(phases, 1)) % 1.0 / 2
    white = densities.min(axis=2)
    flicker = np.clip(densities - white[:, :, None], 0, None)
    omega = 2 * np.pi * carrier
    spread = np.sum(weights * sensitivity ** 2 * white.sum(axis=0))
    means = np.sum(weights[None, :, None] * sensitivity[None, :, None] * np.sqrt(flicker), axis=1)
    ssb = STAGES * omega ** 2 * (spread + np.sum(means ** 2, axis=0)) / (2 * (2 * np.pi * frequency) ** 2)
    return 10 * np.log10(ssb)


def ring_isf(vdd, band, guess_hz, current):
    """The ring at one band and VMID, kicked KICKS times at n1 with KICK_SHARE of a cycle's charge
    in pulses spread over the cycle. Returns the carrier (Hz), the kick phases, the timing
    sensitivity (s/C) at each, and the node levels (ring, n1, IRING) at each phase."""
    period = 1 / guess_hz
    charge = KICK_SHARE * current * period
    start = ISF_START_NS * 1e-9
    # The guess comes from the walk, where the unselected band nodes had another history, and may
    # be a few tenths of a percent off. Over the run that drifts the kicks by a third of a cycle,
    # so they step through one and a half cycles and cover every phase.
    kicks = [start + (KICK_CYCLES * index + 2 + KICK_SWEEP * index / KICKS) * period for index in range(KICKS)]
    stop = kicks[-1] + (KICK_CYCLES + 1) * period
    stages = ("X1 iring vss ring n1 b0 b1 b2 b3 ring_stage\nX2 iring vss n1 n2 b0 b1 b2 b3 ring_stage\n"
              "X3 iring vss n2 ring b0 b1 b2 b3 ring_stage\nCN1 n1 0 {cw}\nCN2 n2 0 {cw}")
    body = oscillator(vdd, vdd / 2, [band], [0.0], f"pwl(0 0 0.1n 0 0.12n {vdd})", ring=stages)
    body += f"IKICK 0 n1 {kick_pwl(kicks, charge)}\n"

    def deck_at(fraction):
        step = period / ISF_POINTS_PER_CYCLE * fraction
        control = "\n".join([".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                             "wrdata isf.txt v(ck) v(ring) v(n1) v(iring)", "echo bench_run_complete", ".endc"])
        return sr.deck("blocks: ring kicked for its ISF", body + control)

    osc.resilient("isf", deck_at)
    data = read_wrdata(sr.folder() / "isf.txt", ["ck", "ring", "n1", "iring"])
    edges = crossings(data["time"], data["ck"], vdd / 2)
    edges = edges[edges > start]
    measured = (edges[-1] - edges[0]) / (edges.size - 1)
    steps, period, first = isf_fit(edges, kicks, measured)
    # a kick that pushes charge into n1 delays or advances the edge train: h = -step / charge
    sensitivity = -steps / charge
    phases = ((np.asarray(kicks) - first) / period) % 1.0
    quiet = first + period * math.floor((kicks[0] - first) / period - 1)
    levels = [np.interp(quiet + phase * period, data["time"], data[node]) for node in ("ring", "n1", "iring")
              for phase in phases]
    levels = np.array(levels).reshape(3, KICKS).T
    return 1 / period, phases, sensitivity, levels


def stage_noise(vdd, band, levels):
    """Noise current density (A^2/Hz) at one stage's output with its input, output and IRING
    held at each row of levels: the stage's own devices at the cycle's bias points, one device
    at a time (STAGE_DEVICES, then the band loads together), as devices by rows by frequencies."""
    lines = [f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    lines += [f"VB{bit} b{bit} 0 {vdd * (band >> bit & 1)}" for bit in range(4)]
    outputs = []
    for index, (ring, n1, iring) in enumerate(levels):
        lines += [f"VI{index} in{index} 0 {ring:.6g}", f"VS{index} s{index} 0 {iring:.6g}",
                  f"X{index} s{index} vss in{index} o{index} b0 b1 b2 b3 ring_stage",
                  f"VO{index} o{index} h{index} 0", f"VH{index} h{index} 0 {n1:.6g}",
                  f"HN{index} stage{index} 0 VO{index} 1"]
        outputs.append((f"stage{index}", f"stage{index}"))
    shares = [[(device, f"onoise_n.x{index}.{device}") for device in STAGE_DEVICES] for index in range(len(levels))]
    body = "\n".join(lines) + "\n.option sparse\n" + noise_control(outputs, STAGE_PER_DECADE, shares)
    sr.run(sr.deck("blocks: ring stage noise at the cycle's bias points", body), "stage_noise")

    def spectra(suffix):
        return np.array([read_spectrum(sr.folder() / f"{name}{suffix}.txt", STAGE_PER_DECADE) for name, _ in outputs])

    total = spectra("")
    devices = [spectra(f"_{device}") for device in STAGE_DEVICES]
    rest = np.clip(total - sum(devices), 0, None)
    return np.array(devices + [rest])


# ---- Edge jitter of divider and buffer

EDGE_SOURCES = (("lvlbuf", "XL vdd vss high out_lvlbuf lvlbuf"),
                ("outbuf", "XO vdd vss vdd out_outbuf outbuf"),
                ("div_retime", "XR vdd vss mid vdd out_div_retime div_retime"))


def edge_jitter(density, drive, slew, vdd):
    """White jitter (s rms) of an edge: the noise charge that the driver's white current noise
    (A^2/Hz, one-sided) leaves on the node over the half swing, over the current that slews it.
    The half swing takes tau = VDD / (2 slew); the charge has variance S tau / 2."""
    if not (density > 0 and drive > 0 and slew > 0) or not all(map(math.isfinite, (density, drive, slew))):
        raise MeasurementError(f"edge jitter of density {density!r}, drive {drive!r}, slew {slew!r}")
    tau = vdd / 2 / slew
    return math.sqrt(density * tau / 2) / drive


def edge_noise(vdd, ring_high):
    """Each last stage's white noise current (A^2/Hz) and drive current (A), with its input at
    the level that makes the output rise and the output held at VDD/2: the edge's bias point.

    The retiming flop is dynamic, so at DC with its clock at a rail some node floats; with the
    clock at VDD/2 and D high, the precharge holds S2 high, QB is pulled low and Q's pmos drives,
    as in the clock edge that makes FB rise."""
    lines = [f"VDD vdd 0 {vdd}", "VSS vss 0 0", f"VHIGH high 0 {ring_high:.6g}", f"VMID mid 0 {vdd / 2}"]
    for name, instance in EDGE_SOURCES:
        lines += [instance, f"VO_{name} out_{name} held_{name} 0", f"VH_{name} held_{name} 0 {vdd / 2}",
                  f"H_{name} n_{name} 0 VO_{name} 1"]
    control = noise_control([(f"edge_{name}", f"n_{name}") for name, _ in EDGE_SOURCES])
    control = control.replace(".control\n", ".control\nop\n" + "".join(f"let drive_{name} = i(vo_{name})\nprint drive_{name}\n"
                                                                  for name, _ in EDGE_SOURCES), 1)
    log = sr.run(sr.deck("blocks: last stages at the edge's bias point", "\n".join(lines) + "\n.option sparse\n" + control),
                 "edge_noise")
    found = sr.values(log)
    result = {}
    for name, _ in EDGE_SOURCES:
        drive, = sr.need(found, f"drive_{name}")
        result[name] = (white_floor(read_spectrum(sr.folder() / f"edge_{name}.txt")), drive)
    return result


def edge_slews(vdd, band, guess_hz):
    """Rising slews (V/s) of lvlbuf, outbuf into 50 fF and the retiming flop, on the running ring."""
    period = 1 / guess_hz
    stop = ISF_START_NS * 1e-9 + 6 * period
    body = oscillator(vdd, vdd / 2, [band], [0.0], f"pwl(0 0 0.1n 0 0.12n {vdd})")
    body += ("XOUT vdd vss ck ckout outbuf\nCLOAD ckout 0 50f\n"
             "XR vdd vss ck fbqb fbq div_retime\nCFB fbq 0 {1f+cw}\n"
             "NTN fbqb fbq vss vss nmos_lvt l=20n nfin=2\nNTP fbqb fbq vdd vdd pmos_lvt l=20n nfin=2\n")

    def deck_at(fraction):
        step = min(STEP_CAP, period / POINTS_PER_CYCLE / 2) * fraction
        control = "\n".join([".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                             "wrdata edges.txt v(ck) v(ckout) v(fbq)", "echo bench_run_complete", ".endc"])
        return sr.deck("blocks: edges of lvlbuf, outbuf and the retiming flop", body + control)

    osc.resilient("edges", deck_at)
    data = read_wrdata(sr.folder() / "edges.txt", ["ck", "ckout", "fbq"])
    late = data["time"] > ISF_START_NS * 1e-9 - period
    return {name: rise_slew(data["time"][late], data[node][late], vdd)
            for name, node in (("lvlbuf", "ck"), ("outbuf", "ckout"), ("div_retime", "fbq"))}


# ---- The table

FIELDS = ("corner", "generator", "vdd_v", "temp_c", "f_ref_hz", "vtune_v", "band_hz", "iu_a", "pump_levels_v",
          "iu_up_a", "iu_dn_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "pfd_reset_s", "static_error_s",
          "window_trim", "window_lo_s", "window_hi_s", "replica_hz", "vi_settle_s", "noise")


def revision():
    """The commit the bench runs from, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sr.ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=sr.ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit"
    return f"commit {head}" + (" with uncommitted changes" if dirty else "")


def spent(part):
    print(f"{part}: done after {cpu_seconds():.0f} CPU-s", file=sys.stderr, flush=True)


def measure():
    """The block table at signoff's corner, from simulations of the leaves in this run folder."""
    corner = sr.corner()
    vdd = corner["vdd"]
    code = trim.loop_code(corner["process"])

    # the window and its replica first, so a window that fails ends the run early
    filter_table = filter_values()
    pump_levels, up, down, unit = pump_units(corner["process"], vdd)
    print("pump: Iu of UP, DN at " + ", ".join(f"{volts:.4f} V {a * 1e9:.1f}, {b * 1e9:.1f} nA"
                                              for volts, a, b in zip(pump_levels, up, down)),
          file=sys.stderr, flush=True)
    loop_word, replica = replica_calibration(vdd)
    print(f"replica: calibration picks word {loop_word}; WCLK "
          + ", ".join(f"{word}: {hz / 1e6:.2f} MHz ({pfdcp.wclk_count(1 / hz)})" for word, hz in replica.items()),
          file=sys.stderr, flush=True)
    spent("filter, pump and window replica")
    reset, error, words, low, high = phase_detector(vdd, code, loop_word, list(replica))
    spent("phase detector")

    band_hz, settle, current, level = tuning_walk(vdd)
    band = nearest_band(band_hz)
    middle = TUNE_POINTS.index(MIDDLE)
    print(f"walk: band {band} nearest 4 GHz at {band_hz[band, middle] / 1e9:.4f} GHz; vi settles in {settle * 1e9:.2f} ns",
          file=sys.stderr, flush=True)
    spent("tuning walk")

    grid = noise_grid()
    pump = pump_noise(code, vdd, reset)
    vi = vi_noise(vdd, level[band, middle])
    gain = (band_hz[band, -1] - band_hz[band, 0]) / (current[band, -1] - current[band, 0])
    carrier, phases, sensitivity, levels = ring_isf(vdd, band, band_hz[band, middle], current[band, middle])
    spent("pump and vi noise, ring ISF")
    stage = stage_noise(vdd, band, levels)
    # the ring's phase noise scales as the carrier squared at a fixed sensitivity
    ring = phase_noise(grid, carrier, phases, sensitivity, stage) + 20 * math.log10(TARGET_HZ / carrier)

    slews = edge_slews(vdd, band, band_hz[band, middle])
    edges = edge_noise(vdd, float(np.max(levels[:, 2])))
    jitter = {name: edge_jitter(*edges[name], slews[name], vdd) for name in slews}
    spent("stage noise and edges")

    tune = osc.tune_points(vdd)
    return {
        "corner": corner["name"],
        "generator": (f"benches/blocks.py through signoff sim signoff/pll.toml blocks --corner {corner['name']} at "
                      f"{revision()}; make tables copies it to model/tables"),
        "vdd_v": vdd, "temp_c": corner["temp"], "f_ref_hz": F_REF,
        "vtune_v": [float(tune[point]) for point in TUNE_POINTS],
        "band_hz": band_hz.tolist(),
        "iu_a": unit,
        "pump_levels_v": pump_levels,
        "iu_up_a": up,
        "iu_dn_a": down,
        **filter_table,
        "pfd_reset_s": reset,
        "static_error_s": error,
        "window_trim": words,
        "window_lo_s": low,
        "window_hi_s": high,
        "replica_hz": [replica[word] for word in words],
        "vi_settle_s": settle,
        "noise": {
            "freq_hz": grid.tolist(),
            "pump_a2_hz": pump.tolist(),
            "vi_a2_hz": vi.tolist(),
            "ring_hz_per_a": gain,
            "ring_dbc_hz": ring.tolist(),
            "divider_s_rms": jitter["div_retime"],
            "buffer_s_rms": math.hypot(jitter["lvlbuf"], jitter["outbuf"]),
        },
    }


def check(table):
    """Every field of the table present and finite; a gap ends the bench."""
    for field in FIELDS:
        if field not in table:
            raise MeasurementError(f"the table has no {field}")
    numbers = [table[field] for field in FIELDS if field not in ("corner", "generator", "noise")]
    numbers += list(table["noise"].values())
    flat = np.concatenate([np.ravel(np.asarray(value, float)) for value in numbers])
    if not np.all(np.isfinite(flat)):
        raise MeasurementError("the table holds a value that is not a finite number")
    if len(table["replica_hz"]) != len(table["window_trim"]):
        raise MeasurementError("the table needs a replica frequency at every window word")
    if np.shape(table["band_hz"]) != (BANDS, len(table["vtune_v"])) or len(table["vtune_v"]) < 3:
        raise MeasurementError(f"band_hz must be {BANDS} bands by the VTUNE points, at least three")
    levels = len(table["pump_levels_v"])
    if levels < 1 or np.shape(table["iu_up_a"]) != (levels,) or np.shape(table["iu_dn_a"]) != (levels,):
        raise MeasurementError("iu_up_a and iu_dn_a need one current at every pump level")


MODEL_FIGURES = ("bw_min_mhz", "bw_max_mhz", "peaking_db", "drift_warm_k", "drift_cool_k", "jitter_rms_ps", "lock_time_us",
                 "false_lol_events")


def run_model(table, plot):
    """The model on a table: its figures by name, and its plot of phase noise by source."""
    done = subprocess.run([sys.executable, "-m", "model", str(table), "--png", str(plot)], cwd=sr.ROOT,
                          capture_output=True, text=True)
    (sr.folder() / "model.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise sr.SimulationFailed(f"the model exited with {done.returncode}: {done.stderr.strip()[-300:]}")
    found = sr.values(done.stdout)
    if not plot.exists():
        raise sr.SimulationFailed(f"the model wrote no {plot.name}")
    return dict(zip(MODEL_FIGURES, sr.need(found, *MODEL_FIGURES)))


def run_bringup(table):
    """The C bring-up against the model on this run's table, every N and the cases it must report;
    returns how many ended otherwise than expected. The register traces stay in the run folder."""
    folder = sr.folder() / "bringup"
    folder.mkdir(exist_ok=True)
    try:
        library = bringup.build(folder)
        outcomes = bringup.run_cases(library, bringup.corner_cases(table, folder), folder)
    except bringup.BringupFailed as error:
        raise sr.SimulationFailed(str(error)) from None
    return sum(not outcome.passed for outcome in outcomes)


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def bench():
    where = sr.folder()
    table = measure()
    check(table)
    path = where / f"{table['corner']}.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    print(f"block table {path.name} written after {cpu_seconds():.0f} CPU-s", file=sys.stderr, flush=True)
    figures = run_model(path, where / f"noise_{table['corner']}.png")
    for name, value in figures.items():
        sr.report(name, value)
    sr.report("bringup_failures", run_bringup(path))
    sr.report("blocks_cpu_s", cpu_seconds())


if __name__ == "__main__":
    sr.main(bench)
