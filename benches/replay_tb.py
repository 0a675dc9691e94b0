"""cocotb replay of the bring-up's register traces on pll_ctrl, with the model's plant closing the loop.

benches/logic.py names the traces (REPLAY_TRACES) and the results file (REPLAY_RESULTS). Each
trace is replayed from reset on a fresh plant of the trace's table and seed: a write is driven
in its cycle and a read is taken in its cycle, one REF cycle an access, as the shim ran them.
The reads are written out as they are, and benches/logic.py compares them.
"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import Timer

import logic_tb
from measure.replay import parse_trace
from model import params, plant

ROOT = Path(__file__).resolve().parent.parent


async def read_address(dut, address):
    """The bus's read of one address at the end of the cycle; None while a bit is unknown."""
    dut.bus_addr.value = address
    await Timer(1, unit="ps")
    return logic_tb.value(dut.bus_rdata)


async def replay(dut, path):
    trace = parse_trace(Path(path).read_text(), str(path))
    header = trace.header
    released = header["reset"] - logic_tb.RESET_SYNC
    if released < 1:
        raise ValueError(f"{path}: {header['reset']} reset cycles leave none with rst_n low")
    harness = logic_tb.Harness(dut, None)
    table = Path(header["table"])
    harness.plant = plant.Plant(params.load(table if table.is_absolute() else ROOT / table), seed=header["seed"])
    await harness.reset(released)

    accesses = {access.cycle: access for access in trace.accesses}
    reads = []
    for cycle in range(1, trace.cycles + 1):
        access = accesses.get(cycle)
        if access is not None and access.kind == "W":
            harness.write_queue.append((access.address, access.data))
        await harness.step()
        if access is not None and access.kind == "R":
            reads.append([cycle, access.address, await read_address(dut, access.address)])
    return reads


@cocotb.test()
async def replay_traces(dut):
    results = Path(os.environ["REPLAY_RESULTS"])
    done = []
    for path in json.loads(os.environ["REPLAY_TRACES"]):
        done.append({"trace": path, "reads": await replay(dut, path)})
        results.write_text(json.dumps({"complete": False, "traces": done}))
    results.write_text(json.dumps({"complete": True, "traces": done}))
