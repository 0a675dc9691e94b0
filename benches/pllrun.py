"""Whole-IP decks for the loop and power benches: presets from open-loop runs, then the loop."""

import re
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import spicerun
from spicerun import ROOT, SimulationFailed

import measure

# The ring's band-load devices tie drain, source and bulk together, so the first op matrix is
# singular, and at ff gmin and source stepping both give up before the transient op (a
# pseudo-transient from the ramp's zero supply) succeeds. An op that fails for good still ends
# the run through "Transient op failed" and its errors.
spicerun.FATAL = re.compile(spicerun.FATAL.pattern.replace("singular matrix|", "")
                            .replace("|gmin stepping failed|source stepping failed", ""), spicerun.FATAL.flags)

F_REF = 250e6
T_REF = 1 / F_REF
LOAD = "50f"

# runs start from a supply ramp, which leaves the divider's dynamic nodes defined; the ring
# is counted from START on
START = 6e-9
BIAS_SETTLE = 60e-9

# the transistor ring and PFD on trap abort with "timestep too small" at steps much over 2 ps
MAX_STEP = 2e-12

# the filter as drawn in xschem/lf.sch, for the length of the settling run
R1, C1 = 4.9e3, 33e-12

# pump code that holds Icp x Kvco / N at the design point (Icp 48 uA on a 1.5 uA unit)
CODE_DESIGN = 32
KVCO_DESIGN = 2.5e9

# the phase window does not act on the loop: its trim sits mid-range
WINDOW_TRIM = 32

# vforce's select word for each forced level
LEVELS = {"lo": (0, 0), "mid": (0, 1), "hi": (1, 0)}
SHARE = {"lo": 0.25, "mid": 0.5, "hi": 0.75}

BLOCKS = ["bias", "iref", "pfd", "cp", "cpamp", "lf", "vforce", "vi", "ring", "lvlbuf", "outbuf", "div", "pwd"]
LEVELS_ABOVE = {"ring": "spice/ring.spice", "div": "spice/div.spice"}


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width)]


@dataclass
class Setup:
    """What the logic would hand the analog at loop closing."""
    n: int
    band: int = 0
    code: int = CODE_DESIGN
    vtune: float = 0.0
    kvco: float = KVCO_DESIGN
    curve: dict = field(default_factory=dict)      # forced level -> ring frequency in the band

    @property
    def target(self):
        return self.n * F_REF


@dataclass
class Run:
    log: str
    data: dict
    minutes: float
    steps_per_cycle: int

    @property
    def ms_per_step(self):
        return measure.ms_per_step(self.log)


class Loop:
    """One corner's whole deck, with some blocks swapped for their behavioural views."""

    def __init__(self, behavioural=(), params=None, tag="loop"):
        unknown = set(behavioural) - set(BLOCKS)
        if unknown:
            raise ValueError(f"no behavioural view for {', '.join(sorted(unknown))}")
        self.corner = spicerun.corner()
        self.vdd = self.corner["vdd"]
        self.folder = spicerun.folder()
        self.behavioural = set(behavioural)
        self.params = params or {}
        self.tag = tag
        self.top = self.folder / f"pll_top_{tag}.spice"
        self.top.write_text(self.netlist())
        self.nb = self.pb = None

    def netlist(self):
        """pll_top with each chosen instance pointing at its behavioural view."""
        lines = []
        for line in (ROOT / "spice/pll_top.spice").read_text().splitlines():
            words = line.split()
            if words and words[0].upper().startswith("X") and words[-1] in self.behavioural:
                block = words[-1]
                line = " ".join(words[:-1] + [f"{block}_beh"] + self.params.get(block, "").split())
            lines.append(line)
        return "\n".join(lines) + "\n"

    def includes(self):
        paths = [f"spice/behavioural/{block}.spice" for block in sorted(self.behavioural)]
        paths += [path for block, path in LEVELS_ABOVE.items() if block not in self.behavioural]
        return paths + [str(self.top)]

    def run(self, name, setup, stop, steps, ref=None, rstn=None, cal=None, initial=None, save=()):
        """A transient of the whole deck; ref and rstn are PWL point lists, cal a forced level."""
        step = min(1 / setup.target / steps, MAX_STEP)
        vdd = self.vdd
        sources = [f"Vvdd VDD 0 PWL(0 0 100p {vdd})",
                   f"Vref refsrc 0 {pwl(ref) if ref else 'DC 0'}",
                   "Rref refsrc REF 50",
                   f"Venb EN_BIAS 0 {vdd}", f"Venr EN_RING 0 {vdd}"]
        pins = {"B": bits(setup.band, 4), "T": bits(setup.code, 6), "N": bits(setup.n, 5),
                "W": bits(WINDOW_TRIM, 6)}
        for prefix, word in pins.items():
            sources += [f"V{prefix}{index} {prefix}{index} 0 {vdd * bit}" for index, bit in enumerate(word)]
        s1, s0 = LEVELS[cal or "mid"]
        sources += [f"Vcal CAL 0 {vdd if cal else 0}", "Vpre PRE 0 0",
                    f"Vs1 S1 0 {vdd * s1}", f"Vs0 S0 0 {vdd * s0}",
                    f"Vrstn RSTN 0 {pwl(rstn) if rstn else 'DC 0'}"]
        ports = ("VDD 0 EN_BIAS EN_RING REF CKOUT B0 B1 B2 B3 T0 T1 T2 T3 T4 T5 N0 N1 N2 N3 N4 CAL PRE S1 S0 RSTN "
                 "INWIN FBCLK W0 W1 W2 W3 W4 W5")
        body = ["* supplies, reference through 50 ohm, the logic's static codes",
                *sources,
                f"Xpll {ports} pll_top",
                f"Cload CKOUT 0 {LOAD}",
                ".option method=trap rshunt=1e12"]
        # the run starts from zero supply with no operating point (uic): every node at 0 V but
        # the preset ones, as at power-up
        if initial:
            body.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()))

        def transient(step):
            return f"tran {step:.4g} {stop:.6g} 0 {step:.4g} uic"

        vectors = ["v(ref)", "v(fbclk)", "v(ckout)", "v(xpll.vtune)", *save]
        body += [".control",
                 "set wr_singlescale", "set wr_vecnames",
                 "save " + " ".join(vectors + ["i(vvdd)"]),
                 transient(step),
                 f"wrdata {name}.txt " + " ".join(vectors + ["i(vvdd)"]),
                 "rusage all",
                 "echo bench_run_complete",
                 ".endc"]
        text = spicerun.deck(f"pll_top {name}", "\n".join(body), includes=self.includes())
        start = clock.monotonic()
        try:
            log = spicerun.run(text, name, self.folder, minutes=120)
        except SimulationFailed:
            # The PFD's dynamic flops can stall the step when REF rises inside the reset pulse
            # (ff, run B at the delayed edge); the run is then made once more at half the step.
            if "Timestep too small" not in (self.folder / f"{name}.log").read_text():
                raise
            print(f"{name}: time step stalled, run again at {step / 2 * 1e12:.3g} ps", flush=True)
            text = text.replace(transient(step), transient(step / 2))
            log = spicerun.run(text, name, self.folder, minutes=120)
            steps *= 2
        minutes = (clock.monotonic() - start) / 60
        data = measure.read_wrdata(self.folder / f"{name}.txt", vectors + ["i(vvdd)"])
        return Run(log, data, minutes, steps)

    def edges(self, run, vector, after=0.0):
        found = measure.crossings(run.data["time"], run.data[vector], self.vdd / 2, least=3,
                                  hysteresis=0.1 * self.vdd)
        return found[found >= after]

    def frequency(self, run, after, before=None):
        edges = self.edges(run, "v(ckout)", after)
        if before is not None:
            edges = edges[edges <= before]
        if len(edges) < 4:
            raise SimulationFailed(f"{len(edges)} output edges after {after * 1e9:.1f} ns: the ring did not run")
        return (len(edges) - 1) / (edges[-1] - edges[0])

    # ---- presets

    def forced(self, setup, level, cycles=8):
        """Ring frequency in the setup's band with VTUNE forced and the PFD held in reset."""
        run = self.run(f"{self.tag}_cal_b{setup.band}_{level}", setup, START + cycles / setup.target * 1.5,
                       50, cal=level, initial=self.kick())
        return self.frequency(run, START), run

    def kick(self):
        """Initial states that the supply ramp would take far too long to reach."""
        found = {}
        if "ring" not in self.behavioural:
            # a ring left balanced by the ramp starts only slowly: push it
            found.update({"xpll.ring": 0.0, "xpll.xring.n2": self.vdd / 2})
        if "bias" not in self.behavioural:
            # the bias would take over 20 ns to settle under its load: NB and PB start at the
            # levels of a run of the bias alone. PB's capacitor goes to VDD and carries PB up
            # with the ramp, so PB starts that much lower.
            nb, pb = self.bias_levels()
            found.update({"xpll.nb": nb, "xpll.pb": pb - self.vdd})
            if "vi" not in self.behavioural:
                # vi's 160 ns mirror filter starts at NB
                found["xpll.xvi.nbf"] = nb
        return found

    def bias_levels(self):
        if self.nb is None:
            body = "\n".join([f"Vvdd VDD 0 PWL(0 0 100p {self.vdd})", f"Ven EN 0 {self.vdd}",
                               "Xbias VDD 0 EN NB PB bias", "Cnb NB 0 {cw}", "Cpb PB 0 {cw}",
                               ".option method=trap rshunt=1e12", ".control",
                               f"tran 10p {BIAS_SETTLE:.4g}",
                               "let nb_end = v(nb)[length(v(nb)) - 1]",
                               "let pb_end = v(pb)[length(v(pb)) - 1]",
                               f"meas tran nb_before find v(nb) at={BIAS_SETTLE - 5e-9:.4g}",
                               "print nb_end pb_end", "echo bench_run_complete", ".endc"])
            log = spicerun.run(spicerun.deck("bias levels", body), f"{self.tag}_bias", self.folder)
            nb, pb, before = spicerun.need(spicerun.values(log), "nb_end", "pb_end", "nb_before")
            if abs(nb - before) > 1e-3:
                raise SimulationFailed(f"NB still moves {abs(nb - before) * 1e3:.1f} mV in the last 5 ns of the bias run")
            self.nb, self.pb = nb, pb
        return self.nb, self.pb

    def presets(self, setup, report=print):
        """Band by binary search at VMID plus the neighbouring band, then VTUNE and code in it."""
        seen = {}

        def at_mid(band):
            if band not in seen:
                setup.band = band
                seen[band], _ = self.forced(setup, "mid")
            return seen[band]

        band = 0
        for bit in (8, 4, 2, 1):
            if at_mid(band | bit) >= setup.target:
                band |= bit
        candidates = [b for b in (band, band + 1) if b <= 15]
        setup.band = min(candidates, key=lambda b: abs(at_mid(b) - setup.target))
        setup.curve = {"mid": at_mid(setup.band)}
        for level in ("lo", "hi"):
            setup.curve[level], _ = self.forced(setup, level)
        volts = np.array([SHARE[level] * self.vdd for level in ("lo", "mid", "hi")])
        freqs = np.array([setup.curve[level] for level in ("lo", "mid", "hi")])
        if not freqs[0] <= setup.target <= freqs[2]:
            raise SimulationFailed(f"band {setup.band} spans {freqs[0] / 1e9:.3f} to {freqs[2] / 1e9:.3f} GHz, "
                                   f"not {setup.target / 1e9:.3f} GHz")
        fit = np.polyfit(volts, freqs, 2)
        roots = [r.real for r in np.roots(fit - [0, 0, setup.target]) if abs(r.imag) < 1e-12]
        inside = [r for r in roots if volts[0] <= r <= volts[2]]
        if not inside:
            raise SimulationFailed(f"no VTUNE in band {setup.band} for {setup.target / 1e9:.3f} GHz")
        setup.vtune = inside[0]
        setup.kvco = float(np.polyval(np.polyder(fit), setup.vtune))
        setup.code = int(min(60, max(15, round(CODE_DESIGN * KVCO_DESIGN / setup.kvco))))
        report(f"band {setup.band}: " + ", ".join(f"{k} {v / 1e9:.4f} GHz" for k, v in setup.curve.items())
               + f"; VTUNE {setup.vtune:.4f} V, Kvco {setup.kvco / 1e9:.3f} GHz/V, code {setup.code}")
        return setup

    def filter_state(self, vtune):
        return {"xpll.cpout": vtune, "xpll.c1n": vtune, "xpll.vctrl": vtune, "xpll.vtune": vtune}

    def aligned(self, setup, report=print, tries=5, tolerance=5e-5):
        """Open loop at the preset VTUNE (PFD in reset): refine VTUNE and find the FB edges."""
        for attempt in range(tries):
            initial = {**self.filter_state(setup.vtune), **self.kick()}
            run = self.run(f"{self.tag}_open_{attempt}", setup, START + 3 * T_REF, 50, initial=initial)
            fb = self.edges(run, "v(fbclk)", START)
            if len(fb) < 3:
                raise SimulationFailed(f"{len(fb)} FB edges in the open-loop run")
            # the frequency that counts is the one the loop closes on, about FB's second edge
            frequency = self.frequency(run, fb[1] - T_REF / 2, fb[1] + T_REF)
            error = frequency / setup.target - 1
            report(f"open loop at VTUNE {setup.vtune:.5f} V: {frequency / 1e9:.5f} GHz ({error * 1e6:+.0f} ppm)")
            self.last = run
            if abs(error) < tolerance:
                return fb
            # secant steps once two open-loop points are known
            slope = setup.kvco
            if attempt and setup.vtune != last[0]:
                slope = (frequency - last[1]) / (setup.vtune - last[0])
            last = (setup.vtune, frequency)
            setup.vtune -= (frequency - setup.target) / slope
        raise SimulationFailed(f"the open-loop frequency stays {error * 1e6:+.0f} ppm off after {tries} tries")

    def closed(self, setup, name, cycles, steps, fb, step_at=None, step=50e-12, offset=0.0, report=print):
        """Loop closed from the presets at the second FB edge, where t_FB - t_REF starts at offset;
        REF delayed by step from cycle step_at."""
        if len(fb) < 2:
            raise SimulationFailed("fewer than two FB edges in the open-loop run")
        first = fb[1] - offset
        edges = [first + k * T_REF + (step if step_at is not None and k >= step_at else 0.0)
                 for k in range(cycles + 1)]
        ref = reference(edges, self.vdd)
        release = first - T_REF / 2
        rstn = [(0, 0), (release, 0), (release + 20e-12, self.vdd)]
        initial = {**self.filter_state(setup.vtune), **self.kick()}
        stop = edges[-1] + T_REF / 4
        run = self.run(name, setup, stop, steps, ref=ref, rstn=rstn, initial=initial)
        report(f"{name}: {cycles} reference cycles, {run.ms_per_step:.3f} ms a step, {run.minutes:.2f} minutes")
        return run


def reference(edges, vdd, width=T_REF / 2, rise=20e-12):
    """REF as PWL points: a 20 ps edge centred on each time given, low before the first."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd),
                   (edge + width - rise / 2, vdd), (edge + width + rise / 2, 0.0)]
    return points


def pwl(points):
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def power_mw(loop, run, ref_edges, cycles):
    """Average supply power over the last whole reference cycles."""
    if len(ref_edges) < cycles + 1:
        raise SimulationFailed(f"{len(ref_edges)} REF edges, {cycles + 1} needed")
    start, stop = ref_edges[-(cycles + 1)], ref_edges[-1]
    time, current = run.data["time"], run.data["i(vvdd)"]
    inside = (time >= start) & (time <= stop)
    energy = -loop.vdd * np.trapezoid(current[inside], time[inside])
    return 1e3 * energy / (time[inside][-1] - time[inside][0])
