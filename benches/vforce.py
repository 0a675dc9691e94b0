"""Forcing network: VTUNE at VLO, VMID and VHI, then the loop closed from VMID after precharge.

bias + vforce + lf + vi in one transient. Each level is held for 80 ns and VTUNE is read 64 ns
(16 reference cycles) after its select edge, where the trim starts a count.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import corner, deck, main, need, report, run, values

EDGE = 20e-12
LEVELS = [("vlo", 0.25, 10e-9, (0, 0)), ("vhi", 0.75, 90e-9, (1, 0)), ("vmid", 0.5, 170e-9, (0, 1))]
COUNT_START = 64e-9
PRE_FALL = 250e-9
CAL_FALL = 252e-9
CLOSE_READ = 290e-9
STOP = 300e-9
# 5 ps steps converge at the select edges at tt, ss and ff and give the 2 ps run's levels within
# 0.01 mV; the settle time, read between steps, moves by 5 ps
MAX_STEP = 5e-12
SETTLE_BAND = 1e-3


def steps(level_of, vdd):
    """PWL points of a control that starts at level_of(0) and changes at each select edge."""
    points = [(0.0, level_of(None))]
    for _, _, time, bits in LEVELS:
        before, after = points[-1][1], level_of(bits)
        if after != before:
            points += [(time, before), (time + EDGE, after)]
    return " ".join(f"{t:.4g} {v * vdd:.4g}" for t, v in points)


def falling(time, vdd):
    return f"0 {vdd:.4g} {time:.4g} {vdd:.4g} {time + EDGE:.4g} 0"


def body(vdd):
    s1 = steps(lambda bits: 0 if bits is None else bits[0], vdd)
    s0 = steps(lambda bits: 1 if bits is None else bits[1], vdd)
    measures = []
    for name, share, time, _ in LEVELS:
        read = time + COUNT_START
        measures += [
            f"meas tran {name} find v(vtune) at={read:.4g}",
            f"let err = abs(v(vtune) - {name})",
            f"let late = time * (err gt {SETTLE_BAND}) * (time gt {time:.4g}) * (time lt {read:.4g})",
            f"let settle_{name} = vecmax(late) - {time:.4g}",
            f"print settle_{name}",
        ]
    return f"""
* control inputs through 50 ohm with 20 ps edges; the select starts at VMID
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 50
vcal cal_src 0 pwl({falling(CAL_FALL, vdd)})
rcal cal_src cal 50
vpre pre_src 0 pwl({falling(PRE_FALL, vdd)})
rpre pre_src pre 50
vs1 s1_src 0 pwl({s1})
rs1 s1_src s1 50
vs0 s0_src 0 pwl({s0})
rs0 s0_src s0 50

xbias vdd 0 en nb pb bias
xforce vdd 0 vctrl vtune in c1n cal pre s1 s0 vforce
xfilter in c1n vctrl 0 lf
xvi vdd 0 vtune nb en iring vi
* the ring's supply node, standing in as its DC load at VMID
rring iring 0 200

.option method=trap reltol=1e-4
.control
tran 1p {STOP:.4g} 0 {MAX_STEP:.4g}
{chr(10).join(measures)}
meas tran before find v(vtune) at={PRE_FALL - 1e-9:.4g}
meas tran after find v(vtune) at={CLOSE_READ:.4g}
meas tran vctrl_pre find v(vctrl) at={PRE_FALL - 1e-9:.4g}
echo bench_run_complete
.endc
"""


def precharge_body(vdd):
    """Each precharged node on its own, pushed by +-10 uA: the slope is its path to VMID."""
    lines = [f"vdd vdd 0 {vdd}", f"vcal cal 0 {vdd}", f"vpre pre 0 {vdd}", "vs1 s1 0 0", f"vs0 s0 0 {vdd}",
             "xforce vdd 0 vctrl vtune in c1n cal pre s1 s0 vforce", "cvtune vtune 0 30f",
             "ipush_in 0 in 0", "ipush_c1n 0 c1n 0", "ipush_vctrl 0 vctrl 0", ".control"]
    for node in ("in", "c1n", "vctrl"):
        lines += [f"dc ipush_{node} -10u 10u 20u",
                  f"let path_{node} = (v({node})[1] - v({node})[0]) / 20u", f"print path_{node}"]
    return "\n".join(lines + ["echo bench_run_complete", ".endc"])


def bench():
    vdd = corner()["vdd"]
    paths = values(run(deck("vforce: precharge paths", precharge_body(vdd)), "precharge"))
    report("precharge_ohm", max(need(paths, "path_in", "path_c1n", "path_vctrl")))
    found = values(run(deck("vforce: forced levels and loop closing", body(vdd)), "vforce"))
    errors, settles = [], []
    for name, share, _, _ in LEVELS:
        level, settle = need(found, name, f"settle_{name}")
        errors.append(abs(level - share * vdd) * 1e3)
        settles.append(settle * 1e9)
        report(f"{name}_error_mv", (level - share * vdd) * 1e3)
    before, after, precharged = need(found, "before", "after", "vctrl_pre")
    report("vtune_error_mv", max(errors))
    report("settle_ns", max(settles))
    report("close_step_mv", (after - before) * 1e3)
    report("precharge_error_mv", (precharged - 0.5 * vdd) * 1e3)


if __name__ == "__main__":
    main(bench)
