"""Output buffer: 10-90% edges into the 50 fF clock-tree load at 6 GHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spicerun import corner, deck, main, need, report, run, values

PERIOD = 1 / 6e9
EDGE = 20e-12
LOAD = 50e-15
EDGES = 3


def body(vdd):
    low, high = 0.1 * vdd, 0.9 * vdd
    measures = []
    for index in range(2, 2 + EDGES):
        measures += [
            f"meas tran rise{index} trig v(out) val={low:.5g} rise={index} targ v(out) val={high:.5g} rise={index}",
            f"meas tran fall{index} trig v(out) val={high:.5g} fall={index} targ v(out) val={low:.5g} fall={index}",
            f"print rise{index} fall{index}",
        ]
    return f"""
* clock through 50 ohm with 20 ps edges
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 50p {EDGE:.4g} {EDGE:.4g} {PERIOD / 2 - EDGE:.4g} {PERIOD:.4g})
rclk clk_src in 50
xbuf vdd 0 in out outbuf
cload out 0 {LOAD:.4g}

.option method=trap reltol=1e-4
.control
tran 1p {(EDGES + 2.5) * PERIOD:.4g} 0 1p
{chr(10).join(measures)}
echo bench_run_complete
.endc
"""


def bench():
    vdd = corner()["vdd"]
    found = values(run(deck("outbuf: edges into 50 fF", body(vdd)), "outbuf"))
    rises = need(found, *[f"rise{index}" for index in range(2, 2 + EDGES)])
    falls = need(found, *[f"fall{index}" for index in range(2, 2 + EDGES)])
    report("rise_ps", max(rises) * 1e12)
    report("fall_ps", max(falls) * 1e12)
    report("edge_ps", max(rises + falls) * 1e12)


if __name__ == "__main__":
    main(bench)
