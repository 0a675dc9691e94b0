"""cocotb module of test_model_timing: pll_ctrl's pins in every cycle of one bring-up around the model's plant,
and for TRACE_AFTER cycles after LOCK with the replica's frequency scaled by TRACE_SCALE."""

import json
import os

import cocotb

import logic_tb
from model import params


@cocotb.test()
async def pin_trace(dut):
    harness = logic_tb.Harness(dut, logic_tb.Checks(os.environ["TRACE_OUT"] + ".checks", dut._log))
    table = params.load(os.environ["TRACE_TABLE"])
    released = await logic_tb.begin(harness, table, logic_tb.N_RESET)
    rows = []
    locked = None
    for _ in range(int(os.environ["TRACE_CYCLES"])):
        await harness.step()
        rows.append({"cycle": harness.cycle - released, **harness.pins})
        if locked is None and harness.pins["lock"]:
            locked = len(rows)
            harness.plant.replica_scale = float(os.environ["TRACE_SCALE"])
        if locked is not None and len(rows) == locked + int(os.environ["TRACE_AFTER"]):
            break
    with open(os.environ["TRACE_OUT"], "w") as file:
        json.dump({"before": released, "rows": rows}, file)
