"""PFD, pump, amplifier, filter, reference current and phase window with mismatch seeds."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

SEEDS = range(1, 11)
PERIOD = 4e-9
EDGE = 20e-12
START = 1e-9
CODE = 32
WINDOW_LOW, WINDOW_HIGH = 17.0, 20.0
TRIM_BITS = 6
COARSE = [15.0, 16.75, 18.5, 20.25, 22.0]
FINE_STEPS = 4
WARM = 1
CALIBRATION = [14.0 + step for step in range(10)]
PROBE = 3.0
RSHUNT = 1e8


def clock(name, node, offsets):
    """A 50-ohm clock source with 20 ps edges, each rising edge shifted by its cycle's offset (ps)."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets):
        rise = START + cycle * PERIOD + offset * 1e-12
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, 1.0), (fall, 1.0), (fall + EDGE, 0.0)]
    pwl = " ".join(f"{time:.6e} {{vdd*{level:g}}}" for time, level in points)
    return f"V{name} {name}s 0 PWL({pwl})\nR{name} {name}s {node} 50"


def circuit(code, trim):
    bits = " ".join(f"{'VDD' if code >> bit & 1 else 'VSS'}" for bit in range(6))
    trims = " ".join(f"{'VDD' if trim >> bit & 1 else 'VSS'}" for bit in range(TRIM_BITS))
    return f"""
VDD VDD 0 {{vdd}}
VSS VSS 0 0
VRSTN RSTNs 0 PWL(0 0 {START / 2:.3e} 0 {START / 2 + EDGE:.3e} {{vdd}})
RRSTN RSTNs RSTN 50
Xbias VDD VSS VDD NB PB bias
Xiref VDD VSS NB IU iref
Xpfd VDD VSS REF FB RSTN UP UPB DN DNB pfd
Xcp VDD VSS UP UPB DN DNB IU DUMP OUTC {bits} cp
Vpump OUTC IN 0
Xamp VDD VSS IN DUMP NB cpamp
Xlf IN C1N VCTRL VSS lf
Xpwd VDD VSS UP DN RSTN INWIN {trims} pwd
"""


def transient(netlist, name, offsets, trim):
    """One run with one REF-to-FB offset (ps) per cycle; per cycle the pump's charge (C) and INWIN."""
    stop = START + len(offsets) * PERIOD

    # The dynamic flops leave nodes floating with both inputs low: rshunt gives them a path, and
    # gmin stepping is skipped because it fails there before source stepping converges. The shunt
    # at the pump output draws its current through Vpump, so it is added back to the charge. The
    # default abstol, chgtol and reltol stop trap with "timestep too small" at some input edges.
    body = circuit(CODE, trim) + clock("REF", "REF", [0.0] * len(offsets)) + "\n" + clock("FB", "FB", offsets) + f"""
.ic v(IN)={{vdd/2}} v(C1N)={{vdd/2}} v(VCTRL)={{vdd/2}}
.option method=trap rshunt={RSHUNT:g} gminsteps=0 abstol=1e-11 chgtol=1e-16 reltol=5e-4
.control
tran 0.5p {stop:.6e} 0 4p
wrdata {name}.dat i(Vpump) v(INWIN) v(OUTC)
echo bench_run_complete
.endc
"""
    where = spicerun.folder()
    spicerun.run_or_gmin(spicerun.deck(name, body, netlist=netlist), name, where)
    data = np.loadtxt(where / f"{name}.dat")
    time, inwin = data[:, 0], data[:, 3]
    current = data[:, 1] + data[:, 5] / RSHUNT
    charges, flags = [], []
    for cycle in range(len(offsets)):
        edge = START + cycle * PERIOD
        mask = (time >= edge - 0.5e-9) & (time <= edge + PERIOD - 0.5e-9)
        charges.append(np.trapezoid(current[mask], time[mask]))
        flags.append(np.interp(edge + 1.5e-9, time, inwin))
    return charges, flags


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


def refine(inside, outside, span):
    """Offsets between a bracket's ends; a missing end is placed one coarse step beyond the other."""
    if inside is None:
        inside = max(outside - span, 0.5)
    if outside is None:
        outside = inside + span
    step = (outside - inside) / (FINE_STEPS + 1)
    return inside, outside, [inside + step * (k + 1) for k in range(FINE_STEPS)]


def root(points):
    """Zero of the line through the two points nearest zero charge."""
    (x1, y1), (x2, y2) = sorted(points, key=lambda point: abs(point[1]))[:2]
    if y1 == y2:
        raise spicerun.SimulationFailed("the pump charge does not change with the offset")
    return x1 - y1 * (x2 - x1) / (y2 - y1)


def measure(netlist, tag, trim, vdd):
    """Static phase error and both window edges (ps) of one circuit, in two runs."""
    span = COARSE[1] - COARSE[0]
    coarse = [side * offset for offset in COARSE for side in (1, -1)]
    offsets = [0.0] * WARM + [-PROBE, PROBE] + coarse
    charges, flags = transient(netlist, f"{tag}_a", offsets, trim)
    points = list(zip(offsets[WARM:WARM + 2], charges[WARM:WARM + 2]))
    guess = root(points)

    fine, limits = [], {}
    for side in (1, -1):
        inside, outside, steps = refine(*bracket(coarse, flags[WARM + 2:], side, vdd), span)
        limits[side] = (inside, outside)
        fine += [side * offset for offset in steps]
    offsets = [0.0] * WARM + [guess] + fine
    charges, flags = transient(netlist, f"{tag}_b", offsets, trim)
    spe = root(points + [(guess, charges[WARM])])

    edges = {}
    for side in (1, -1):
        inside, outside = limits[side]
        found = bracket(fine, flags[WARM + 1:], side, vdd)
        low = found[0] if found[0] is not None else inside
        high = found[1] if found[1] is not None else outside
        if low is None or high is None:
            raise spicerun.SimulationFailed(f"{tag}: no window edge found on side {side}")
        edges[side] = (low + high) / 2
    return spe, edges


def mismatch(netlist, tag, vdd):
    """UP and DN currents at code 32 over VCTRL 0.25..0.75 VDD; worst mismatch (%) and the current at VMID (uA).

    UP alone gives the up current; UP and DN together give the difference at the output, with the
    idle branches at rest as in the reset overlap. Held on alone, DN would starve DUMP.
    """
    body = circuit(CODE, 0).replace("VRSTN RSTNs 0 PWL", "*").replace("RRSTN ", "*").replace("Xpfd ", "*").replace("Xlf ", "*")
    body = body.replace("Vpump OUTC IN 0", "Vpump OUTC 0 {vdd/2}\nVin IN OUTC 0")
    control = """
VRSTN RSTN 0 0
VUP UP 0 0
VUPB UPB 0 VDD
VDN DN 0 0
VDNB DNB 0 VDD
.option rshunt=1e9 gminsteps=0
.control
alter VUP dc = VDD
alter VUPB dc = 0
dc Vpump LOW HIGH STEP
let iup = i(Vpump)
alter VDN dc = VDD
alter VDNB dc = 0
dc Vpump LOW HIGH STEP
let inet = i(Vpump)
wrdata TAG.dat dc1.iup inet
echo bench_run_complete
.endc
"""
    control = control.replace("TAG", tag).replace("VDD", f"{vdd:g}").replace("LOW", f"{0.25 * vdd:.6g}")
    body += control.replace("HIGH", f"{0.75 * vdd + 1e-6:.6g}").replace("STEP", f"{0.05 * vdd:.6g}")
    where = spicerun.folder()
    spicerun.run_or_gmin(spicerun.deck(tag, body, netlist=netlist), tag, where)
    data = np.loadtxt(where / f"{tag}.dat")
    up, net = data[:, 1], data[:, 3]
    down = up - net
    worst = np.max(np.abs(up - down) / ((up + down) / 2)) * 100
    middle = len(up) // 2
    return worst, (up[middle] + down[middle]) / 2 * 1e6


def trim_code(netlist, vdd):
    """The largest code whose seed-free window, both sides averaged, stays under the middle of its limits, bit by bit.

    A code whose delayed edge misses the other pulse altogether never sets INWIN; it counts as
    too wide.
    """
    target = (WINDOW_LOW + WINDOW_HIGH) / 2

    def width(code):
        grid = [side * offset for offset in CALIBRATION for side in (1, -1)]
        _, flags = transient(netlist, f"trim{code}", [0.0] * WARM + grid, code)
        if flags[WARM - 1] <= vdd / 2:
            return math.inf
        edges = []
        for side in (1, -1):
            inside, outside = bracket(grid, flags[WARM:], side, vdd)
            if inside is None:
                edges.append(CALIBRATION[0] - 0.5)
            elif outside is None:
                edges.append(CALIBRATION[-1] + 0.5)
            else:
                edges.append((inside + outside) / 2)
        return sum(edges) / 2

    code = 0
    for bit in reversed(range(TRIM_BITS)):
        if width(code | 1 << bit) <= target:
            code |= 1 << bit
    return code


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    where = spicerun.folder()
    text = Path(spicerun.setting("NETLIST")).read_text()

    code = trim_code(spicerun.setting("NETLIST"), vdd)
    _, icp = mismatch(spicerun.setting("NETLIST"), "nominal_dc", vdd)

    errors, windows, mismatches = [], [], []
    for seed in SEEDS:
        path = where / f"cells_seed{seed}.spice"
        path.write_text(spicerun.mismatched(text, seed))
        spe, edges = measure(str(path), f"seed{seed}", code, vdd)
        worst, _ = mismatch(str(path), f"seed{seed}_dc", vdd)
        print(f"seed {seed}: spe {spe:.2f} ps, window {edges[-1]:.2f} / {edges[1]:.2f} ps, mismatch {worst:.2f} %",
              file=sys.stderr, flush=True)
        errors.append(abs(spe))
        windows += [edges[1], edges[-1]]
        mismatches.append(worst)

    spicerun.report("spe_ps", max(errors))
    spicerun.report("tw_min_ps", min(windows))
    spicerun.report("tw_max_ps", max(windows))
    spicerun.report("mismatch_pct", max(mismatches))
    spicerun.report("icp_ua", icp)
    spicerun.report("trim_code", code)


if __name__ == "__main__":
    spicerun.main(main)
