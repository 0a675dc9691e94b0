"""Output buffer: 10-90% edges into the 50 fF clock-tree load, driven by the ring through lvlbuf."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import osc
from spicerun import corner, deck, main, need, report, run, values

BAND = 1
START = 4e-9
EDGES = 3


def body(vdd):
    """The ring in band 1 at VMID (near 6 GHz), lvlbuf into outbuf and the divider's first cell as in pll_top."""
    low, high = 0.1 * vdd, 0.9 * vdd
    measures = []
    for index in range(1, 1 + EDGES):
        measures += [
            f"meas tran rise{index} trig v(ckout) val={low:.5g} rise={index} td={START:.4g} "
            f"targ v(ckout) val={high:.5g} rise={index} td={START:.4g}",
            f"meas tran fall{index} trig v(ckout) val={high:.5g} fall={index} td={START:.4g} "
            f"targ v(ckout) val={low:.5g} fall={index} td={START:.4g}",
            f"print rise{index} fall{index}",
        ]
    circuit = osc.circuit(vdd, vdd / 2, osc.bit_drivers(vdd, [0.0], [BAND]))
    return circuit + f"""
.control
tran 1p {START + (EDGES + 2) / 5e9:.4g} 0 1p
meas tran ta when v(ck)={vdd / 2:.5g} rise=1 td={START:.4g}
meas tran tb when v(ck)={vdd / 2:.5g} rise={EDGES + 1} td={START:.4g}
let ring_ghz = {EDGES}/(tb-ta)/1e9
print ring_ghz
{chr(10).join(measures)}
echo bench_run_complete
.endc
"""


def bench():
    vdd = corner()["vdd"]
    found = values(run(deck("outbuf: edges into 50 fF from the ring", body(vdd)), "outbuf"))
    rises = need(found, *[f"rise{index}" for index in range(1, 1 + EDGES)])
    falls = need(found, *[f"fall{index}" for index in range(1, 1 + EDGES)])
    ring, = need(found, "ring_ghz")
    report("ring_ghz", ring)
    report("rise_ps", max(rises) * 1e12)
    report("fall_ps", max(falls) * 1e12)
    report("edge_ps", max(rises + falls) * 1e12)
    report("cpu_minutes", osc.cpu_minutes())


if __name__ == "__main__":
    main(bench)
