"""Whole-IP decks for the loop and power benches, and the smaller decks that set their presets."""

import re
import time as clock
from dataclasses import dataclass, field

import numpy as np

import spicerun
from spicerun import ROOT, SimulationFailed

import measure
from measure import MeasurementError
import pfdcp
import trim

# vforce's idle switches leave a node with no DC path, so the first operating-point matrix is
# singular and gmin stepping takes over. An operating point that fails for good still ends the
# run through "Transient op failed" and its errors.
spicerun.FATAL = re.compile(spicerun.FATAL.pattern.replace("singular matrix|", "")
                            .replace("|gmin stepping failed|source stepping failed", ""), spicerun.FATAL.flags)

F_REF = 250e6
T_REF = 1 / F_REF
LOAD = "50f"

# the transistor ring and PFD on trap abort with "timestep too small" at steps much over 2 ps
MAX_STEP = 2e-12

# the filter as drawn in xschem/lf.sch
R1, C1 = 5.6e3, 27e-12

# The window replica is raised this long after the start of a deck that holds it, so that its
# ring starts from the logic state that EN_REPLICA low gives it for the operating point rather
# than from its balanced point.
REPLICA_ON = 0.2e-9

# vforce's select word (S1, S0) for each forced level
LEVELS = {"lo": (0, 0), "mid": (0, 1), "hi": (1, 0)}
SHARE = {"lo": 0.25, "mid": 0.5, "hi": 0.75}

# what the pump path leaves out
OSCILLATOR = ("ring", "lvlbuf", "div", "outbuf")
REPLICA = ("pwd_replica", "replica_div")
FILTER = ("cpout", "c1n", "vctrl", "vtune")

# The filter's charge sits on C2 (CPOUT) and C1 (C1N), and the operating point holds those two;
# VCTRL and VTUNE follow through R3 and vforce. Holding VTUNE too leaves gmin and source stepping
# without a solution at tt in band 7.
HELD = ("cpout", "c1n")
LEVELS_ABOVE = {"ring": "spice/ring.spice", "div": "spice/div.spice"}

# Every deck starts from its operating point with the supply up and both enables high, as the IP
# stands when the loop closes, microseconds after the sequencer raised EN_RING. The ring's three
# nodes are held at a logic state for the operating point, so that it starts at once from there.
# Raising EN_RING in the run instead measures vi's start: with an earlier vi, whose filter sat on
# NF's gate, the enable's step took over 100 ns to recover and the ring drifted 500 ppm over 40 ns
# (hand runs, ff).
RING_STATES = ({"xpll.ring": 0.0, "xpll.xring.n1": 0.6, "xpll.xring.n2": 0.0},
               {"xpll.ring": 0.6, "xpll.xring.n1": 0.0, "xpll.xring.n2": 0.6})
PACED = 500

# longest step of the settling run, where no ring cycle is resolved, and its breakpoints about
# each REF edge and about the falling edges half a cycle later. After every breakpoint ngspice
# cuts the step to a tenth of the spacing and restarts at first order, so the spacing, not the
# circuit, sets the step count inside a window.
SETTLING_STEP = 200e-12
EDGE_WINDOW = (-100e-12, 220e-12)
FALL_WINDOW = (-60e-12, 60e-12)
WINDOW_STEPS = (12e-12, 6e-12)
SETTLING_OPTIONS = "abstol=1e-11 chgtol=1e-16 reltol=5e-4"

# REF's offsets either side of FB for the settling run's start. The pump's charge is close to a
# line in the offset well beyond them, so a balance outside them (a larger leakage at a hot
# corner) is taken from the same line, up to the specification's 15 ps of static phase error.
START_PROBE = 3e-12
START_LIMIT = 15e-12

# the switch sources of a pump code bit that is off float: a gigaohm to VSS gives each a level
# for the operating point
SHUNT = "rshunt=1e9"

# Gmin and source stepping and ngspice's transient fallback can all fail ("Transient op failed"),
# and where the fallback does finish its state is not the operating point, since it ignores the held
# levels. These ways to the operating point are tried in turn: the ring held at one logic state or
# the other, as drawn or with more iterations. The first that works is kept for the decks of its
# kind after it, so a locked run repeats its open-loop run's deck exactly. The last way doubles the
# shunt: at ff with pump code 24 no other way finds the settling run's operating point (clean-clone
# CI run of commit bb357ad; a hand deck found it at 5e8 and not at 1e9). It drains 0.7 nA from the
# filter, about 0.13 ps of static error; a shunt of 1e8 made the locked run drift. In a deck with vi
# it also runs the ring 3.1% faster (band 7 at VMID, ff, hand runs; a gigaohm from vi's filtered
# gate PGF to ground alone gave +1.0%), so each kind of deck keeps its own way: the settling run's
# way is not handed on to the whole deck. A shunt of 3e8 is the very last way: with the re-centred
# filter and a resized pump (since taken back) at ff only it found the settling run's operating
# point, and the locked run then drifted 1.9 ps, so a run that needs it is expected to fail its
# drift check rather than pass. With the first cut's pump every corner finds its operating point
# on the first way at window word 32 (clean-clone CI run of commit 1650590); at the calibrated
# word 44 the settling run at ff needs the 5e8 shunt (single-bench loop run of commit 7bafe0c).
OP_WAYS = ((0, ""), (0, "itl1=1000 itl6=1000"), (1, ""), (1, "itl1=1000 itl6=1000"),
           (0, "itl1=1000 itl6=1000 rshunt=5e8"), (0, "itl1=1000 itl6=1000 rshunt=3e8"))
OP_FAILED = ("transient op failed", "operating point could not be simulated")
OP_FALLBACK = "transient op started"

# Icp at closing against its settled value, and how flat the settled value must be over the
# last SETTLE_WINDOW of the check
ICP_TOLERANCE = 0.01
ICP_FLAT = 1e-3
ICP_AFTER = 60e-9
SETTLE_WINDOW = 20e-9

# The loop bench's open-loop and locked runs on the whole deck are taken at a tenth of ngspice's
# default reltol. At the default each step's ring edges converge only to a fraction of a
# millivolt, and two runs that differ at all part at up to 130 fs a nanosecond, so the open-loop
# count scattered by tens of ppm between VTUNEs a few tens of microvolts apart and no secant step
# could reach the +-5 ppm at closing; at 1e-4 the same pair of hand runs parted at a steady 38 to
# 40 fs a nanosecond, as their VTUNEs should (hand runs, ff). Those hand runs cost about 5% more
# CPU; in CI the locked run took 20 to 21 ms a step at 1e-4 (CI run of commit 40255f0) against 13
# to 14 at the default (CI run of commit 1a767c2), on a machine loaded alike but with an earlier
# vi and window, so the tolerance's own share of that is not separated.
PRECISE = "reltol=1e-4"

# A short open-loop run stops this long after RSTN's release as foretold, its count's end
SHORT_PAST = 0.1e-9

# least frequency step between two open-loop runs, as a share of the target, whose secant slope is
# taken, so that a few ppm of count error cannot swing the slope
SLOPE_SPAN = 100e-6

# ring start-up in the oscillator decks before frequencies are counted, and the dwell at each level;
# the whole deck's ring is counted from COUNT_FROM, past its first 100 ppm of start-up
RING_START = 2.5e-9
COUNT_FROM = 3e-9
DWELL = 3e-9
VTUNE_SETTLE = 1e-9
COUNTED = 5

# A band search run holds one level from its operating point, where the ring is within 0.06% of
# its final period 1.5 ns after it starts (band 7 at VMID, ff), so it counts from there for
# 2.5 ns, five cycles of a 2 GHz band. The logic's own count resolves 1.5%.
SEARCH_START = 1.5e-9
SEARCH_DWELL = 2.5e-9
BAND_NETS = ("v(b0)", "v(b1)", "v(b2)", "v(b3)")

PORTS = ("VDD 0 EN_BIAS EN_RING REF CKOUT B0 B1 B2 B3 T0 T1 T2 T3 T4 T5 N0 N1 N2 N3 N4 CAL PRE S1 S0 RSTN "
         "INWIN FBCLK W0 W1 W2 W3 W4 W5 WR0 WR1 WR2 WR3 WR4 WR5 EN_REPLICA WCLK").split()


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


@dataclass
class Setup:
    """What the logic would hand the analog at loop closing."""
    n: int
    band: int = 0
    code: int = 32
    vtune: float = 0.0
    kvco: float = 0.0
    curve: dict = field(default_factory=dict)       # forced level -> ring frequency in the band
    fit: np.ndarray = None                          # f(VTUNE), quadratic through the forced points
    vtune_fit: float = 0.0                          # VTUNE where the fit gives N f_ref
    delay: float = 0.0                              # divider: RINGF edge to FB edge (s)
    count: int = 0                                  # RINGF cycles per FB cycle, forced run
    first_fb: float = 0.0                           # RINGF cycles from the ring's start to FB's first edge
    fb_slew: float = 0.0                            # FB's rising slew, 20 to 80%, on the whole deck (V/s)
    static_error: float = 0.0                       # t_FB - t_REF of a settled loop (s)
    open_runs: list = field(default_factory=list)   # (VTUNE, frequency, way) of each open-loop run

    @property
    def target(self):
        return self.n * F_REF

    def frequency(self, vtune):
        return float(np.polyval(self.fit, vtune))

    def whole_gain(self):
        """The whole deck's ring gain (Hz/V) at the kept VTUNE: the secant of the two open-loop runs
        nearest it that reached their operating points the same way and lie at least SLOPE_SPAN
        apart in frequency, or None where no two runs do."""
        pairs = [(a, b) for index, a in enumerate(self.open_runs) for b in self.open_runs[index + 1:]
                 if a[2] == b[2] and abs(a[1] - b[1]) > SLOPE_SPAN * self.target]
        if not pairs:
            return None
        a, b = min(pairs, key=lambda pair: abs(pair[0][0] - self.vtune) + abs(pair[1][0] - self.vtune))
        return (a[1] - b[1]) / (a[0] - b[0])

    def refit(self, gain):
        """The fit's slope at vtune_fit set to gain, keeping its curvature and its value there."""
        a2 = float(self.fit[0])
        a1 = gain - 2 * a2 * self.vtune_fit
        a0 = self.target - a2 * self.vtune_fit ** 2 - a1 * self.vtune_fit
        self.fit = np.array([a2, a1, a0])
        self.kvco = gain


@dataclass
class Run:
    log: str
    data: dict
    minutes: float

    @property
    def ms_per_step(self):
        return measure.ms_per_step(self.log)


def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def reference(edges, vdd, width=T_REF / 2, rise=20e-12):
    """REF as PWL points: a 20 ps edge centred on each time given, low before the first."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd),
                   (edge + width - rise / 2, vdd), (edge + width + rise / 2, 0.0)]
    return points


def logic_level(changes, vdd, rise=20e-12):
    """A logic output that takes each (time, bit) in turn, the first at time 0."""
    points = [(0.0, vdd * changes[0][1])]
    for time, bit in changes[1:]:
        points += [(time - rise / 2, points[-1][1]), (time + rise / 2, vdd * bit)]
    return points


class Corner:
    """The IP at one corner, as decks of some or all of its blocks."""

    def __init__(self, tag, precise=False, replica=False):
        self.precise = precise
        self.replica = replica
        self.corner = spicerun.corner()
        self.vdd = self.corner["vdd"]
        self.word = trim.window_word(self.corner["process"])
        self.folder = spicerun.folder()
        self.tag = tag
        self.source = (ROOT / "spice/pll_top.spice").read_text().splitlines()
        # The window replica runs only in the whole decks of a corner made with replica set, where
        # the logic's recount would run it while locked; elsewhere EN_REPLICA is low and its 86
        # devices are left out, since they would cost a quarter of each step and change nothing.
        self.every = {line.split()[-1] for line in self.source if line[:1].upper() == "X"} - set(REPLICA)
        self.minutes = 0.0
        self.ways = {}          # kind of deck -> the way to its operating point that last worked
        self.last_open = None

    def blocks(self, kind):
        return {"whole": self.every | (set(REPLICA) if self.replica else set()),
                "pump": self.every - {"clkrx", "pfd", "pwd", *OSCILLATOR},
                "osc": {"bias", "vforce", "vi", *OSCILLATOR},
                "settling": self.every - {"vi", *OSCILLATOR}}[kind]

    def top(self, kind, inside=(), label=None):
        """pll_top with the deck's blocks only, written under the label given (the kind by
        default); lines in inside are added to the subcircuit."""
        keep = self.blocks(kind)
        lines = []
        for line in self.source:
            words = line.split()
            if words and words[0][:1].upper() == "X" and words[-1] not in keep:
                continue
            if words and words[0].lower() == ".ends":
                lines += list(inside)
            lines.append(line)
        path = self.folder / f"pll_top_{self.tag}_{label or kind}.spice"
        path.write_text("\n".join(lines) + "\n")
        includes = ["benches/logic_out.spice"]
        includes += [path_above for block, path_above in LEVELS_ABOVE.items() if block in keep]
        return includes + [str(path)]

    def harness(self, setup, ref=None, rstn=None, levels=None, ring=True, replica=False):
        """Supply and both enables up, REF through 50 ohm, and every code through the logic's output
        stage. A deck without the ring shares the static drivers for its band bits too, since
        nothing in it loads them. With replica, EN_REPLICA rises at REPLICA_ON and the replica
        counts at the window's own word, as the logic's recount runs it at W."""
        vdd = self.vdd
        pins = {f"B{i}": bit for i, bit in enumerate(bits(setup.band, 4))}
        pins.update({f"T{i}": bit for i, bit in enumerate(bits(setup.code, 6))})
        pins.update({f"N{i}": bit for i, bit in enumerate(bits(setup.n, 5))})
        pins.update({f"W{i}": bit for i, bit in enumerate(bits(self.word, 6))})
        pins.update({f"WR{i}": bit for i, bit in enumerate(bits(self.word, 6))})
        pins.update({"CAL": int(bool(levels)), "PRE": 0})
        moving = {"RSTN": rstn or [(0.0, 0)],
                  "EN_REPLICA": [(0.0, 0), (REPLICA_ON, 1)] if replica else [(0.0, 0)],
                  "S1": [(time, LEVELS[level][0]) for time, level in levels or [(0.0, "mid")]],
                  "S0": [(time, LEVELS[level][1]) for time, level in levels or [(0.0, "mid")]]}
        body = [f"Vvdd VDD 0 DC {vdd}",
                f"Vref refsrc 0 {pwl(ref) if ref else 'DC 0'}",
                "Rref refsrc REF 50",
                "* the logic's output stage: one for each band bit, which the ring couples into, one",
                "* for each bit that moves, and one at each level for the other static bits",
                "Xdhi VDD 0 VDD HI logic_out",
                "Xdlo VDD 0 0 LO logic_out",
                f"Venb EN_BIAS 0 DC {vdd}",
                f"Venr EN_RING 0 DC {vdd}"]
        nets = {}
        for pin, bit in pins.items():
            if pin.startswith("B") and ring:
                body.append(f"Xd{pin.lower()} VDD 0 {'VDD' if bit else '0'} {pin} logic_out")
            else:
                nets[pin] = "HI" if bit else "LO"
        # RSTN has its own driver even while it stays low, so an open-loop run is the same deck as
        # the locked run that follows it up to the release
        for pin, changes in moving.items():
            if len({bit for _, bit in changes}) == 1 and pin != "RSTN":
                nets[pin] = "HI" if changes[0][1] else "LO"
                continue
            body += [f"Vl{pin.lower()} {pin.lower()}_logic 0 {pwl(logic_level(changes, vdd))}",
                     f"Xd{pin.lower()} VDD 0 {pin.lower()}_logic {pin} logic_out"]
        body += [f"Xpll {' '.join(nets.get(port, port) for port in PORTS)} pll_top",
                 f"Cload CKOUT 0 {LOAD}",
                 f".option method=trap {SHUNT}"]
        return body

    def simulate(self, name, title, body, includes, kind, hold=None, ring=False, ways=len(OP_WAYS)):
        """One deck, the nodes in hold held for its operating point, by the first of OP_WAYS (of the
        first `ways` of them) from the one that last worked for its kind that finds it."""
        started = clock.monotonic()
        for way in range(self.ways.get(kind, 0), ways):
            state, options = OP_WAYS[way]
            nodes = dict(hold or {})
            if ring:
                nodes.update({node: level * self.vdd / 0.7 for node, level in RING_STATES[state].items()})
            lines = list(body)
            at = lines.index(".control")
            lines[at:at] = ([held(nodes)] if nodes else []) + ([f".option {options}"] if options else [])
            try:
                log = spicerun.run(spicerun.deck(title, "\n".join(lines), includes=includes), name, self.folder,
                                   minutes=90)
                if OP_FALLBACK in log.lower():
                    raise SimulationFailed(f"{name}: the operating point came from ngspice's transient fallback")
            except SimulationFailed:
                text = (self.folder / f"{name}.log").read_text().lower()
                if way == ways - 1 or not any(words in text for words in (*OP_FAILED, OP_FALLBACK)):
                    raise
                print(f"{name}: no operating point {describe(way)}; trying {describe(way + 1)}", flush=True)
                continue
            self.ways[kind] = way
            break
        taken = (clock.monotonic() - started) / 60
        self.minutes += taken
        return log, taken

    def run(self, name, kind, setup, stop, step, initial=None, ref=None, rstn=None, levels=None,
            save=(), inside=()):
        """A transient of one deck from its operating point, the nodes in initial held there for it."""
        body = self.harness(setup, ref=ref, rstn=rstn, levels=levels, ring="ring" in self.blocks(kind),
                            replica="pwd_replica" in self.blocks(kind))
        if kind == "whole" and self.precise:
            body.append(f".option {PRECISE}")
        vectors = ["v(ref)", "v(fbclk)", "v(xpll.vtune)", "i(vvdd)", *save]
        if "outbuf" in self.blocks(kind):
            vectors.append("v(ckout)")
        if "replica_div" in self.blocks(kind):
            vectors += ["v(xpll.rclk)", "v(wclk)"]
        body += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                 "save " + " ".join(vectors),
                 f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                 f"wrdata {name}.txt " + " ".join(vectors),
                 "rusage all", "echo bench_run_complete", ".endc"]
        log, taken = self.simulate(name, f"pll_top {name}", body, self.top(kind, inside), kind, hold=initial,
                                   ring="ring" in self.blocks(kind))
        data = measure.read_wrdata(self.folder / f"{name}.txt", vectors)
        return Run(log, data, taken)

    def edges(self, run, vector, after=0.0, least=3):
        found = measure.crossings(run.data["time"], run.data[vector], self.vdd / 2, least=least,
                                  hysteresis=0.1 * self.vdd)
        return found[found >= after]

    # ---- the pump path: every block but the ring and what it drives

    def pump_at_closing(self, setup, closing, report=print):
        """Icp at the loop's closing time as a percentage of its settled value: the pump path from
        the same operating point, with UP on and the pump's output held at setup.vtune,
        vi driving a load in place of the ring. None where the current is still moving at the end
        of the check, so no share can be given."""
        name = f"{self.tag}_pump_check"
        stop = closing + ICP_AFTER
        body = self.harness(setup, ring=False)
        body.append(pace())
        body += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                 "save v.xpll.vhold#branch",
                 f"tran 20p {stop:.6g} 0 0.2n",
                 f"wrdata {name}.txt v.xpll.vhold#branch", "rusage all", "echo bench_run_complete", ".endc"]
        inside = [f"Vhold CPOUT VSS {setup.vtune:.6g}", "Rring IRING VSS 500", "Cringload IRING VSS 1p"]
        inside += [f"Xd{net} VDD VSS {'VDD' if high else 'VSS'} {net} logic_out"
                   for net, high in (("UP", True), ("UPB", False), ("DN", False), ("DNB", True))]
        self.simulate(name, f"pump path {name}", body, self.top("pump", inside), "pump")
        data = measure.read_wrdata(self.folder / f"{name}.txt", ["v.xpll.vhold#branch"])
        time, current = data["time"], np.abs(data["v.xpll.vhold#branch"])
        at_closing = float(np.interp(closing, time, current))
        settled = float(current[-1])
        flat = float(np.ptp(current[time >= stop - SETTLE_WINDOW])) / abs(settled)
        report(f"pump check: Icp {at_closing * 1e6:.3f} uA at closing ({closing * 1e9:.1f} ns), "
               f"{settled * 1e6:.3f} uA settled at {stop * 1e9:.0f} ns, moving {flat * 100:.3f}% over the last "
               f"{SETTLE_WINDOW * 1e9:.0f} ns")
        if flat > ICP_FLAT:
            report(f"pump check: Icp still moves {flat * 100:.2f}% at the end of the check")
            return None
        return 100 * (at_closing / settled)

    # ---- the oscillator path: bias, vforce, vi, ring, lvlbuf, div and outbuf

    def forced(self, setup, levels, cycles=8, steps=50):
        """Ring frequency at each forced level in turn, the PFD held in reset; with three levels, also
        the divider's count and its delay from RINGF to FB."""
        first = RING_START if len(levels) > 1 else SEARCH_START
        times = [0.0] + [first + k * DWELL for k in range(1, len(levels))]
        stop = first + len(levels) * DWELL if len(levels) > 1 else SEARCH_START + SEARCH_DWELL
        step = min(1 / setup.target / steps, MAX_STEP)
        name = f"{self.tag}_forced_b{setup.band}_{'_'.join(levels)}"
        run = self.run(name, "osc", setup, stop, step, levels=list(zip(times, levels)),
                       save=["v(xpll.ringf)", *BAND_NETS])
        out = self.edges(run, "v(ckout)")
        found = {}
        for index, level in enumerate(levels):
            start = first if index == 0 else times[index] + VTUNE_SETTLE
            end = times[index + 1] if index + 1 < len(levels) else stop
            inside = out[(out > start) & (out <= end)][-(cycles + 1):]
            if len(inside) < COUNTED:
                raise SimulationFailed(f"{name}: {len(inside)} output edges at {level}, {COUNTED} needed")
            found[level] = (len(inside) - 1) / (inside[-1] - inside[0])
        if len(levels) > 1:
            ringf = self.edges(run, "v(xpll.ringf)")
            fb = self.edges(run, "v(fbclk)", RING_START, least=2)
            counts = {int(np.sum((ringf > a) & (ringf <= b))) for a, b in zip(fb[:-1], fb[1:])}
            if len(counts) != 1:
                raise SimulationFailed(f"{name}: the divider counts {sorted(counts)} ring cycles between FB edges")
            setup.count = counts.pop()
            before = ringf[np.searchsorted(ringf, fb[-1]) - 1]
            setup.delay = float(fb[-1] - before)
            # the divider leaves its operating point in the same state in every deck
            edge = self.edges(run, "v(fbclk)", least=1)[0]
            setup.first_fb = float(np.interp(edge - setup.delay, ringf, np.arange(len(ringf))))
        return found

    def presets(self, setup, steps=50, report=print):
        """Band by binary search at VMID plus the neighbouring band, then the tuning curve in it, the
        pump code by the trim's rule and VTUNE for the target frequency."""
        seen = {}

        def at_mid(band):
            if band not in seen:
                setup.band = band
                seen[band] = self.forced(setup, ["mid"])["mid"]
            return seen[band]

        band = 0
        for bit in (8, 4, 2, 1):
            if at_mid(band | bit) >= setup.target:
                band |= bit
        candidates = [b for b in (band, band + 1) if b <= 15]
        setup.band = min(candidates, key=lambda b: abs(at_mid(b) - setup.target))
        # the tuning curve at the locked run's step: trap's frequency moves with the step
        setup.curve = self.forced(setup, ["lo", "mid", "hi"], steps=steps)
        if setup.count != setup.n:
            raise SimulationFailed(f"the divider counts {setup.count} ring cycles for N = {setup.n}")
        code = trim.pump_code(setup.curve["lo"], setup.curve["hi"], setup.n)
        if code is None:
            raise SimulationFailed(f"the trim's code for band {setup.band} falls outside "
                                   f"{trim.CODE_MIN}..{trim.CODE_MAX} (CAL_FAIL)")
        setup.code = code
        volts = np.array([SHARE[level] * self.vdd for level in ("lo", "mid", "hi")])
        freqs = np.array([setup.curve[level] for level in ("lo", "mid", "hi")])
        if not freqs[0] <= setup.target <= freqs[2]:
            raise SimulationFailed(f"band {setup.band} spans {freqs[0] / 1e9:.3f} to {freqs[2] / 1e9:.3f} GHz, "
                                   f"not {setup.target / 1e9:.3f} GHz")
        setup.fit = np.polyfit(volts, freqs, 2)
        roots = [r.real for r in np.roots(setup.fit - [0, 0, setup.target]) if abs(r.imag) < 1e-12]
        inside = [r for r in roots if volts[0] <= r <= volts[2]]
        if not inside:
            raise SimulationFailed(f"no VTUNE in band {setup.band} for {setup.target / 1e9:.3f} GHz")
        setup.vtune = setup.vtune_fit = inside[0]
        setup.kvco = float(np.polyval(np.polyder(setup.fit), setup.vtune))
        report(f"band {setup.band}: " + ", ".join(f"{k} {v / 1e9:.4f} GHz" for k, v in setup.curve.items())
               + f"; VTUNE {setup.vtune:.4f} V, Kvco {setup.kvco / 1e9:.3f} GHz/V, code {setup.code}, "
               f"divider {setup.count} cycles, delay {setup.delay * 1e12:.1f} ps")
        return setup

    # ---- the settling run: the oscillator fitted, every other block on transistors

    def fitted(self, setup, free=False):
        """The instance of the fitted oscillator, from this corner's forced runs, with FB's rising
        edge as the divider drives the PFD in the whole deck. The PFD's FB input does not switch at
        mid-swing, so the settled phase error read there hangs on FB's edge: with a 20 ps edge in
        place of the divider's 8 ps (10 to 90%), the settling run settled about 2 ps from the
        whole deck, and a locked run that started on it drifted 1.16 ps over its ten judged cycles
        (single-bench loop run and hand runs of the settling deck, tt). With free, the oscillator
        runs at N f_ref whatever VTUNE does, so the loop is open."""
        if setup.fb_slew <= 0:
            raise SimulationFailed("no FB edge from the whole deck to fit the oscillator's edge to")
        a2, a1, a0 = (0.0, 0.0, setup.target) if free else setup.fit
        # 20 to 80% of (1 + tanh(x / edge)) / 2 spans 2 atanh(0.6) edge, in ring cycles
        rise = 0.6 * self.vdd / setup.fb_slew
        edge = rise * setup.target / (2 * np.arctanh(0.6))
        return (f"Xosc VDD VSS VTUNE FBCLK osc_fitted f0={setup.target:.9g} a2={a2:.9g} a1={a1:.9g} a0={a0:.9g} "
                f"n={setup.count} delay={setup.delay:.6g} edge={edge:.4g}")

    def fb_edges(self, setup, after):
        """The fitted oscillator's first FB edge and its FB edge at closing, the first after
        `after`, with FB's period."""
        period = setup.count / setup.target
        first = setup.delay + period / 2
        return first, first + np.ceil((after - first) / period) * period, period

    def paced(self, name, title, setup, kind, closing, edges, vectors, inside, hold, report=print, ways=len(OP_WAYS)):
        """A deck of the settling run's kind closed at closing (RSTN released half a cycle before)
        with REF on the edges given and the breakpoints its PFD needs, run to a quarter cycle past
        the last REF edge."""
        first, _, period = self.fb_edges(setup, 0.0)
        rstn = [(0.0, 0), (closing - T_REF / 2, 1)]
        stop = edges[-1] + T_REF / 4
        # The PFD stalls trap ("timestep too small") when a REF or FB edge meets a long step, and
        # the steps are long between edges here: breakpoints keep them short about every edge, and
        # the tolerances are the PFD bench's. FB falls with REF in lock, so one window covers both
        # falling edges. A run that stalls all the same is made again with the breakpoints twice as
        # close. FB's edges before closing meet no REF edge, and the receiver on FBCLK stalls trap
        # on them too, so they get windows of their own.
        windows = [(closing - T_REF / 2 - 20e-12, closing - T_REF / 2 + 80e-12)]
        windows += [(edge + FALL_WINDOW[0], edge + FALL_WINDOW[1]) for edge in np.arange(first, closing, period / 2)]
        for edge in edges:
            windows += [(edge + EDGE_WINDOW[0], edge + EDGE_WINDOW[1]),
                        (edge + T_REF / 2 + FALL_WINDOW[0], edge + T_REF / 2 + FALL_WINDOW[1])]
        includes = self.top("settling", inside, label=kind) + ["spice/behavioural/osc.spice"]
        for attempt, spacing in enumerate(WINDOW_STEPS):
            body = self.harness(setup, ref=reference(edges, self.vdd), rstn=rstn, ring=False)
            body += [pace(windows, spacing), f".option {SETTLING_OPTIONS}"]
            body += [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                     "save " + " ".join(vectors),
                     f"tran 1p {stop:.6g} 0 {SETTLING_STEP:.4g}",
                     f"wrdata {name}.txt " + " ".join(vectors),
                     "rusage all", "echo bench_run_complete", ".endc"]
            try:
                log, taken = self.simulate(name, title, body, includes, kind, hold=hold, ways=ways)
                break
            except SimulationFailed:
                stalled = "timestep too small" in (self.folder / f"{name}.log").read_text().lower()
                if not stalled or attempt == len(WINDOW_STEPS) - 1:
                    raise
                report(f"{name} stalled with {spacing * 1e12:.0f} ps breakpoints; run again with "
                       f"{WINDOW_STEPS[attempt + 1] * 1e12:.0f} ps")
        return Run(log, measure.read_wrdata(self.folder / f"{name}.txt", vectors), taken)

    def settled_start(self, setup, report=print):
        """Where the settling run starts, so that it starts as it settles: REF's offset from the
        fitted FB edge (s) at which the pump's charge in a cycle balances the filter's leakage,
        and the levels of CPOUT and C1N for the operating point that put VTUNE at the fit's VTUNE.

        The loop is open here: the fitted oscillator runs at N f_ref whatever VTUNE does, and
        CPOUT is held at the fit's VTUNE through an ammeter, which takes the pump's charge and
        feeds the leakage. One cycle at zero offset follows RSTN's release, then REF
        START_PROBE early and late, whose charges give the balance as the zero of the line
        through them."""
        first, closing, _ = self.fb_edges(setup, T_REF)
        # the last edge, at zero offset, only ends the late cycle's charge
        offsets = [0.0, -START_PROBE, START_PROBE, 0.0]
        edges = [closing + k * T_REF + offset for k, offset in enumerate(offsets)]
        vectors = ["v(ref)", "v(fbclk)", "v.xpll.vhold#branch", "v(xpll.c1n)", "v(xpll.vtune)"]
        inside = [self.fitted(setup, free=True), f"Vhold CPOUT VSS {setup.vtune_fit:.9g}"]
        run = self.paced(f"{self.tag}_settled_start", "settling run's start", setup, "start", closing, edges,
                         vectors, inside, {"xpll.xosc.psi": 0.0}, report)
        time, current = run.data["time"], run.data["v.xpll.vhold#branch"]
        charges = [cycle_charge(time, current, closing + k * T_REF - 0.5e-9, T_REF) for k in (1, 2)]
        offset = charge_balance(offsets[1:3], charges)
        vtune, c1n = run.data["v(xpll.vtune)"][0], run.data["v(xpll.c1n)"][0]
        cpout = 2 * setup.vtune_fit - vtune
        hold = {"xpll.cpout": cpout, "xpll.c1n": cpout + c1n - setup.vtune_fit}
        report(f"settling run's start: REF {offset * 1e12:+.3f} ps from the fitted FB edge; with CPOUT at the fit's "
               f"VTUNE, VTUNE {(vtune - setup.vtune_fit) * 1e6:+.1f} uV and C1N {(c1n - setup.vtune_fit) * 1e6:+.1f} uV "
               f"from it, charges {charges[0] * 1e18:+.1f} and {charges[1] * 1e18:+.1f} aC at "
               f"{-START_PROBE * 1e12:+.0f} and {START_PROBE * 1e12:+.0f} ps")
        return offset, hold

    def settling(self, setup, after, cycles, step_at, step, report=print):
        """REF edges on the fitted FB edges from the first after `after`, placed where the run
        settles to (settled_start), REF late by step from cycle step_at on. Returns the run and
        its REF and FB edges."""
        offset, initial = self.settled_start(setup, report)
        _, closing, _ = self.fb_edges(setup, after)
        edges = [closing + offset + k * T_REF + (step if k >= step_at else 0.0) for k in range(cycles + 1)]
        initial["xpll.xosc.psi"] = 0.0
        name = f"{self.tag}_settling"
        vectors = ["v(ref)", "v(fbclk)", *(f"v(xpll.{node})" for node in FILTER)]
        # The start is measured on the start deck's own way to its operating point, and a settling
        # run made another way drains the filter otherwise (at ff the 500 Mohm shunt took the
        # start's filter levels and drifted the locked run 1.0 ps, single-bench loop run). So the
        # filter levels are kept only on that way; where they find no operating point there, the
        # run holds CPOUT and C1N at the fit's VTUNE as before and tries every way.
        start_way = self.ways["start"]
        try:
            run = self.paced(name, f"settling run {name}", setup, "settling", closing, edges, vectors,
                             [self.fitted(setup)], initial, report, ways=start_way + 1)
        except SimulationFailed as failure:
            if not any(words in (self.folder / f"{name}.log").read_text().lower() for words in (*OP_FAILED, OP_FALLBACK)):
                raise
            report(f"settling run: no operating point {describe(start_way)} with the start's filter levels; "
                   "CPOUT and C1N held at the fit's VTUNE instead")
            initial = self.whole_start(setup, setup.vtune_fit)
            initial["xpll.xosc.psi"] = 0.0
            self.ways.pop("settling", None)
            run = self.paced(name, f"settling run {name}", setup, "settling", closing, edges, vectors,
                             [self.fitted(setup)], initial, report)
        taken = run.minutes
        ref = self.edges(run, "v(ref)")
        fb = self.edges(run, "v(fbclk)")
        report(f"settling run: {cycles} reference cycles from {closing * 1e9:.3f} ns, REF {step * 1e12:.0f} ps late "
               f"from cycle {step_at}, {run.ms_per_step:.3f} ms a step, {taken:.2f} minutes")

        # the filter's state just before the last REF edge, as offsets from VTUNE
        at = ref[-1] - 0.1e-9
        level = {node: float(np.interp(at, run.data["time"], run.data[f"v(xpll.{node})"])) for node in FILTER}
        report("settled filter: VTUNE {:.5f} V, ".format(level["vtune"])
               + ", ".join(f"{node} {(value - level['vtune']) * 1e3:+.3f} mV" for node, value in level.items()
                           if node != "vtune"))
        return run, ref, fb

    # ---- the whole deck

    def whole_start(self, setup, vtune):
        """The filter's capacitors at vtune for the operating point. The settled loop's offsets from
        VTUNE (tens of microvolts) are left out, so that every whole deck holds the same state and
        a locked run repeats its open-loop run up to RSTN's release."""
        return {f"xpll.{node}": vtune for node in HELD}

    def open_loop(self, setup, after, steps, report=print, tries=3, tolerance=3e-6, count_from=COUNT_FROM,
                  to_release=True, short=0):
        """Open loop on the whole deck (PFD in reset) to the first FB edge after `after`, with VTUNE
        moved by secant steps until the ring runs within tolerance of the target. Returns the FB edge
        of the run nearest the target, whose VTUNE is the one kept and whose deck the locked run
        repeats up to RSTN's release. The first `short` runs stop just past RSTN's release as
        foretold, with no FB edge, and only a run with its FB edge can be kept."""
        step = min(1 / setup.target / steps, MAX_STEP)
        slope, last, best = setup.kvco, None, None
        if short and not (to_release and short < tries):
            raise SimulationFailed("short open-loop runs need the count to end at RSTN's release and a full run after them")

        # The first run stops just past the FB edge foretold by the forced run's divider count at the
        # fitted frequency (within 0.05 ns at ff), a later run just past the last one found; each
        # falls back to a run a whole reference cycle past `after`.
        closing = foretold_edge(setup, after)
        for attempt in range(tries):
            name = f"{self.tag}_open_{attempt}"
            # A run that stalls on its last step (trap at ss, "timestep too small" at the stop time,
            # clean-clone CI run of commit bb357ad) is made again to the later stop.
            stops = [(closing + 0.3e-9, closing), (after + T_REF + 0.2e-9, None)]
            if attempt < short:
                stops.insert(0, (closing - T_REF / 2 + SHORT_PAST, "short"))
            for stop, near in stops:
                try:
                    run = self.run(name, "whole", setup, stop, step, initial=self.whole_start(setup, setup.vtune),
                                   save=BAND_NETS)
                except SimulationFailed as failure:
                    if near is None:
                        raise
                    report(f"{name}: {failure}; again to {stops[stops.index((stop, near)) + 1][0] * 1e9:.3f} ns")
                    continue
                if near == "short":
                    fb = None
                    break
                if near is None:
                    fb = self.edges(run, "v(fbclk)", after, least=1)
                else:
                    fb = self.edges(run, "v(fbclk)", near - T_REF / 4, least=1)
                    fb = fb[fb < near + T_REF / 4]
                if len(fb):
                    break
            if fb is not None and not len(fb):
                raise SimulationFailed(f"{name}: no FB edge after {after * 1e9:.1f} ns")
            if fb is not None:
                closing = float(fb[0])

            # counted by default over the locked run's own window for closing_ppm, which ends at
            # RSTN's release
            end = closing - T_REF / 2 if to_release else closing
            frequency = measure.frequency(self.edges(run, "v(ckout)"), count_from, end)
            error = frequency / setup.target - 1
            edge = "to RSTN's release" if fb is None else f"FB at {closing * 1e9:.3f} ns"
            report(f"open loop at VTUNE {setup.vtune:.7f} V: {frequency / 1e9:.6f} GHz ({error * 1e6:+.1f} ppm) "
                   f"from {count_from * 1e9:.1f} to {end * 1e9:.3f} ns, {edge}")
            self.last_open = (setup.vtune, frequency)
            setup.open_runs.append((setup.vtune, frequency, self.ways["whole"]))
            if fb is None:
                # a short run that lands within tolerance is made again in full at the same VTUNE
                if abs(error) < tolerance:
                    short = 0
                    continue
            else:
                late = run.data["time"] >= count_from
                setup.fb_slew = measure.rise_slew(run.data["time"][late], run.data["v(fbclk)"][late], self.vdd)
                if best is None or abs(error) < abs(best[0]):
                    best = (error, setup.vtune, closing, self.ways["whole"])
                if abs(error) < tolerance or attempt == tries - 1:
                    break

            # Each step takes the slope of the last two runs. The fitted gain is the quadratic's
            # slope over VLO to VHI and was 14% low at ff. Two runs that reached their operating
            # points by different ways start the ring differently, so no slope is taken across them.
            if last is not None and last[2] == self.ways["whole"] and abs(frequency - last[1]) > SLOPE_SPAN * setup.target:
                slope = (frequency - last[1]) / (setup.vtune - last[0])
            last = (setup.vtune, frequency, self.ways["whole"])
            setup.vtune -= (frequency - setup.target) / slope

        # the nearest run is repeated, by the way to the operating point it took, since a run after
        # it can still land further off
        error, setup.vtune, closing, self.ways["whole"] = best
        if best[1] != self.last_open[0]:
            report(f"open loop: the run at VTUNE {setup.vtune:.7f} V ({error * 1e6:+.1f} ppm) is kept")
        return closing

    def retune(self, setup, closing):
        """VTUNE moved onto the target by the fitted gain from the last open-loop run, and that run's
        FB edge moved as the ring's new frequency would move it, t f / f', since the ring's phase
        grows from its start at t = 0. A run closed on that edge starts a few picoseconds off for
        every thousand ppm left, and its frequency is the run's own, within the fitted gain's error
        and a scatter of tens of ppm."""
        vtune, frequency = self.last_open
        setup.vtune = vtune - (frequency - setup.target) / setup.kvco
        return closing * frequency / setup.target

    def closed(self, name, setup, closing, cycles, steps, steps_at=(), report=print, save=()):
        """The whole deck in lock from the presets: REF's first edge at closing less the static error,
        RSTN released half a cycle before it; steps_at is a list of (cycle, delay) for REF."""
        first = closing - setup.static_error
        edges = []
        for k in range(cycles + 1):
            delay = sum(step for at, step in steps_at if k >= at)
            edges.append(first + k * T_REF + delay)
        release = first - T_REF / 2
        rstn = [(0.0, 0), (release, 1)]
        stop = edges[-1] + T_REF / 4
        step = min(1 / setup.target / steps, MAX_STEP)
        run = self.run(name, "whole", setup, stop, step, initial=self.whole_start(setup, setup.vtune),
                       ref=reference(edges, self.vdd), rstn=rstn, save=save)
        report(f"{name}: {cycles} reference cycles from {first * 1e9:.3f} ns, {run.ms_per_step:.3f} ms a step, "
               f"{run.minutes:.2f} minutes")
        return run


def foretold_edge(setup, after):
    """The first FB edge after `after` with the ring at N f_ref from t = 0, as the forced run's
    divider count and delay foretell it."""
    if setup.count <= 0 or setup.target <= 0:
        raise SimulationFailed("no divider count or target frequency to foretell an FB edge from")
    periods = max(0, int(np.ceil((after * setup.target - setup.first_fb) / setup.count)))
    edge = setup.delay + (setup.first_fb + periods * setup.count) / setup.target
    return edge if edge > after else edge + setup.count / setup.target


def cycle_charge(time, current, start, period):
    """Charge (C) of a current waveform over one period from start."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or time.size < 2 or np.any(np.diff(time) < 0) or not np.all(np.isfinite(current)):
        raise MeasurementError("the current is not a finite waveform on an increasing time axis")
    if time[0] > start or time[-1] < start + period:
        raise MeasurementError(f"the waveform from {time[0]:.4g} to {time[-1]:.4g} s does not cover "
                               f"{start:.4g} to {start + period:.4g} s")
    inside = (time > start) & (time < start + period)
    points = np.concatenate([[start], time[inside], [start + period]])
    levels = np.concatenate([[np.interp(start, time, current)], current[inside],
                             [np.interp(start + period, time, current)]])
    return float(np.trapezoid(levels, points))


def charge_balance(offsets, charges, limit=START_LIMIT):
    """The offset of REF against FB at which a cycle's charge is zero, on the line through two
    (offset, charge) pairs. The charge must fall as REF comes later, since the pump then pulls
    down, and the zero must lie within limit of FB."""
    if len(offsets) != 2 or len(charges) != 2 or not all(map(np.isfinite, [*offsets, *charges])):
        raise MeasurementError(f"a charge balance needs two finite offsets and charges, not {offsets}, {charges}")
    (x1, x2), (q1, q2) = offsets, charges
    if x1 == x2 or (q2 - q1) / (x2 - x1) >= 0:
        raise MeasurementError(f"the charge does not fall as REF comes later: {q1:.4g} C at {x1 * 1e12:+.3g} ps, "
                               f"{q2:.4g} C at {x2 * 1e12:+.3g} ps")
    zero = x1 - q1 * (x2 - x1) / (q2 - q1)
    if abs(zero) > limit:
        raise MeasurementError(f"the charge balances with REF {zero * 1e12:+.2f} ps from FB, beyond "
                               f"{limit * 1e12:.0f} ps")
    return zero


def pace(windows=(), step=2e-12):
    """Trap stalls at long steps through EN_RING's edge ("timestep too small"): a source's
    breakpoints keep the steps to 2 ps for a nanosecond, and to step inside each window given."""
    times = {round(k * 2e-12, 15) for k in range(1, PACED)}
    for start, stop in windows:
        times.update(round(t, 15) for t in np.arange(start, stop, step) if t > 0)
    points = " ".join(f"{t:.6e} 0" for t in sorted(times))
    return f"Vpace pace 0 PWL(0 0 {points})\nRpace pace 0 1k"


def describe(way):
    state, options = OP_WAYS[way]
    return f"with the ring in state {state}" + (f" and {options}" if options else "")


def held(nodes):
    """Nodes held at a level for the operating point and released for the transient (no uic)."""
    return ".ic " + " ".join(f"v({node})={value:.9g}" for node, value in nodes.items())


def closing_ppm(corner, run, setup):
    """The ring's frequency in a locked run's open-loop part, from COUNT_FROM to RSTN's release,
    against N f_ref (ppm)."""
    ref = corner.edges(run, "v(ref)")
    found = measure.frequency(corner.edges(run, "v(ckout)"), COUNT_FROM, ref[0] - T_REF / 2)
    return (found / setup.target - 1) * 1e6


def replica_ghz(corner, run):
    """The window replica's ring frequency (GHz) over a run that holds it, from a nanosecond after
    EN_REPLICA rises, checked against WCLK through replica_div."""
    if "v(wclk)" not in run.data:
        raise SimulationFailed("the run holds no window replica")
    rclk = corner.edges(run, "v(xpll.rclk)")
    frequency = measure.frequency(rclk, REPLICA_ON + 1e-9, run.data["time"][-1])
    wclk = corner.edges(run, "v(wclk)", REPLICA_ON + 1e-9, least=2)
    if len(wclk) < 2:
        raise SimulationFailed(f"WCLK gave {len(wclk)} edges in the run, at least 2 needed")
    divided = (len(wclk) - 1) / (wclk[-1] - wclk[0])
    if abs(divided * pfdcp.REPLICA_DIVIDE / frequency - 1) > 0.02:
        raise SimulationFailed(f"WCLK runs at {divided / 1e6:.1f} MHz against the replica's "
                               f"{frequency / 1e9:.4f} GHz over {pfdcp.REPLICA_DIVIDE}")
    return frequency / 1e9


def power_mw(vdd, run, ref_edges, cycles):
    """Average supply power over the last whole reference cycles."""
    if len(ref_edges) < cycles + 1:
        raise SimulationFailed(f"{len(ref_edges)} REF edges, {cycles + 1} needed")
    start, stop = ref_edges[-(cycles + 1)], ref_edges[-1]
    time, current = run.data["time"], run.data["i(vvdd)"]
    inside = (time >= start) & (time <= stop)
    energy = -vdd * np.trapezoid(current[inside], time[inside])
    return 1e3 * energy / (time[inside][-1] - time[inside][0])
