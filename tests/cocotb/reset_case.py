import json
import os

import cocotb
from cocotb.triggers import Timer

RESULT_ENV = "NAKLOCK_RESET_RESULT"
HALF_PS = 3200
OUTPUTS = ("band", "fine", "prop_up", "prop_dn", "peak", "term_trim", "scan_sel", "scan_offset",
           "scan_offsign", "scan_cap", "word", "lock", "fail", "reg_rdata")
INPUTS = ("data_in", "edge_in", "state_in", "scan_in", "reg_addr", "reg_wdata", "reg_write")


def unknown(dut):
    """Outputs with any bit at X or Z."""
    found = []
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        if not text or any(symbol not in "01" for symbol in text):
            found.append(name)
    return found


async def clock(dut, cycles):
    for cycle in range(cycles):
        dut.ck_div4.value = 1
        dut.ck_div8.value = 1 if cycle % 2 == 0 else 0
        await Timer(HALF_PS, "ps")
        dut.ck_div4.value = 0
        await Timer(HALF_PS, "ps")


@cocotb.test()
async def reset_outputs_known(dut):
    for name in INPUTS:
        getattr(dut, name).value = 0
    dut.ck_div4.value = 0
    dut.ck_div8.value = 0
    dut.rst_n.value = 0
    await Timer(HALF_PS, "ps")
    during = unknown(dut)

    await clock(dut, 4)
    dut.rst_n.value = 1
    await clock(dut, 8)
    after = unknown(dut)

    names = sorted(set(during) | set(after))
    with open(os.environ[RESULT_ENV], "w") as handle:
        json.dump({"outputs": len(OUTPUTS), "unknown": names, "during_reset": during, "after_reset": after},
                  handle)
    assert not names, f"unknown after reset: {names}"
