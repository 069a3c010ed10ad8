# ---------------------------------------------------------------------------------------------
# tb_reset.py   Icarus reset test of the tolringclock_logic outputs
# ---------------------------------------------------------------------------------------------

import json
import os
import random

import cocotb
from cocotb.triggers import Timer

OUTPUTS = ("reg_rdata", "lock", "coarse", "fine_groups", "out_mode", "out_enable", "amp_trim",
           "bias_enable", "fine", "state")


def unknown_bits(dut):
    """Output bits that are x or z, by name and bit."""
    found = set()
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for position, character in enumerate(reversed(text)):
            if character.lower() not in "01":
                found.add((name, position))
    return found


@cocotb.test()
async def reset_no_unknowns(dut):
    """No output bit is x or z from reset on: during reset without any clock, through release,
    over register writes, garbled and random samples and every address read, and when reset is
    asserted again without a clock."""
    rng = random.Random(2)
    unknown = set()
    checks = 0

    async def check(label):
        nonlocal checks
        await Timer(50, unit="ps")
        found = unknown_bits(dut)
        checks += 1
        for bit in found - unknown:
            dut._log.error("%s: %s[%d] unknown", label, *bit)
        unknown.update(found)

    for name in ("ckr", "ckdiv", "ref_in", "reg_we"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.q.value = 0
    dut.cnt0.value = 0
    dut.cnt12.value = 0
    await check("reset, no clock")

    for _ in range(3):
        dut.ckr.value = 1
        dut.ref_in.value = 1
        dut.ckdiv.value = 1
        await check("reset, clocks high")
        dut.ckr.value = 0
        dut.ref_in.value = 0
        dut.ckdiv.value = 0
        await check("reset, clocks low")

    dut.rst_n.value = 1
    count = 0
    writes = [(0, 0x01), (1, 0x25), (3, 77)]
    for cycle in range(400):
        word = rng.getrandbits(24) if rng.random() < 0.3 else 0x000FFF << rng.randrange(12)
        count = (count + rng.choice((24, 24, 24, 25, 23, 48, 7))) % 256
        if cycle % 20 == 5 and writes:
            address, data = writes.pop(0)
            dut.reg_addr.value, dut.reg_wdata.value, dut.reg_we.value = address, data, 1
        else:
            dut.reg_we.value = 0
            dut.reg_addr.value = cycle % 16
        dut.q.value = word & 0xFFFFFF
        dut.cnt0.value = count
        dut.cnt12.value = (count + 3) % 256
        dut.ref_in.value = 1
        await Timer(1600, unit="ps")
        dut.ckr.value = 1
        dut.ckdiv.value = cycle % 2
        await check(f"cycle {cycle}, ckr high")
        await Timer(3000, unit="ps")
        dut.ckr.value = 0
        dut.ref_in.value = 0
        await check(f"cycle {cycle}, ckr low")
        if cycle == 300:
            dut.rst_n.value = 0
            await check("reset again, no clock")
            dut.rst_n.value = 1

    report = os.environ.get("LOGIC_RESET_REPORT")
    if report:
        with open(report, "w") as stream:
            json.dump({"unknown_bits": len(unknown), "checks": checks}, stream)
    dut._log.info("%d checks, %d output bits unknown after reset", checks, len(unknown))
    assert checks > 800
    assert not unknown, f"{len(unknown)} output bits unknown after reset"
