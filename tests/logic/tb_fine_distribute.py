# ---------------------------------------------------------------------------------------------
# tb_fine_distribute.py   all 256 fine codes through fine_distribute
# ---------------------------------------------------------------------------------------------

import cocotb
from cocotb.triggers import Timer

from reference import fine_groups, pairs_in_segments, segment_counts


async def groups_for(dut, code):
    dut.code.value = code
    await Timer(1, unit="ns")
    return int(dut.groups.value)


@cocotb.test()
async def every_code(dut):
    """Each code switches in exactly its own number of unit pairs, spread as the reference."""
    for code in range(256):
        groups = await groups_for(dut, code)
        pairs = pairs_in_segments(groups)
        assert sum(pairs) == code, f"code {code}: {sum(pairs)} unit pairs"
        assert pairs == segment_counts(code), f"code {code}: segments {pairs}"
        assert groups == fine_groups(code), f"code {code}: groups {groups:015x}"


@cocotb.test()
async def one_pair_per_step(dut):
    """Code k+1 adds one unit pair, in segment k mod 12, and changes no other segment."""
    previous = pairs_in_segments(await groups_for(dut, 0))
    for code in range(1, 256):
        pairs = pairs_in_segments(await groups_for(dut, code))
        change = [after - before for before, after in zip(previous, pairs)]
        expected = [1 if s == (code - 1) % 12 else 0 for s in range(12)]
        assert change == expected, f"step {code - 1} to {code}: {change}"
        previous = pairs
