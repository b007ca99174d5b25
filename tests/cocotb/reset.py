"""Reset test: every output of blq_logic is 0 or 1 during and after reset."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

OUTPUTS = ["PRDATA", "LOCK", "N0", "N1", "N2", "B0", "B1", "B2", "CP_EN", "PRE", "PREB", "PRE_LOW", "PRE_HIGH", "PD"]
INPUTS = ["PSEL", "PENABLE", "PWRITE", "PADDR", "PWDATA", "FB", "RCK", "REF_CLK"]


def unknown(dut):
    return [name for name in OUTPUTS if any(bit in "xXzZuUwW-" for bit in str(getattr(dut, name).value))]


@cocotb.test()
async def outputs_known(dut):
    """Checked with every clock still, with PCLK and REF_CLK running in reset, and after release."""
    seen = set()
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.PRESETN.value = 0

    # no clock has toggled yet
    await Timer(50, unit="ns")
    seen.update(unknown(dut))

    # clocks in reset
    cocotb.start_soon(Clock(dut.PCLK, 20, unit="ns").start())
    cocotb.start_soon(Clock(dut.REF_CLK, 10, unit="ns").start())
    await Timer(200, unit="ns")
    seen.update(unknown(dut))

    # after release, with FB still
    dut.PRESETN.value = 1
    for _ in range(20):
        await Timer(50, unit="ns")
        seen.update(unknown(dut))

    found = sorted(seen)
    with open(os.environ["BLQ_RESET_REPORT"], "w") as report:
        json.dump({"unknown_outputs": found}, report)
    assert not found, f"unknown outputs: {found}"
