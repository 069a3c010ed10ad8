# ---------------------------------------------------------------------------------------------
# plant_cases.py   cocotb cases behind model.plant.run_rtl
# ---------------------------------------------------------------------------------------------

import json
import os

import cocotb

from model import plant as plant_model


def params():
    with open(os.environ["PLANT_PARAMS"]) as stream:
        return json.load(stream)


def report(values):
    with open(os.environ["PLANT_RESULT"], "w") as stream:
        json.dump(values, stream, indent=2)


async def locked_plant(dut):
    plant = plant_model.Plant(dut, params(), seed=1)
    lock = await plant_model.cold_lock(plant)
    assert lock is not None, "no cold lock"
    values = {
        "cold_lock_us": lock,
        "norm": int(dut.sequencer.norm.value),
        "step_lsb": int(dut.sequencer.step.value),
        "coarse": int(dut.coarse.value),
        "fine": int(dut.fine.value),
        "window": int(dut.sequencer.window.value),
        "mirror": int(dut.sequencer.mirror.value),
        "lock_time_us_by_step": plant.state_times(),
    }
    return plant, values


@cocotb.test()
async def cold_lock(dut):
    """Reset, start writes, run until the model's measurement finds lock."""
    plant, values = await locked_plant(dut)
    report(values)


@cocotb.test()
async def relock(dut):
    """Cold lock, 2 us without reference, then the time to lock again from the held codes. The
    reference returns half a DCO period from the lock point, the farthest it can."""
    plant, values = await locked_plant(dut)
    await plant.run(40)
    await plant.gap(200, return_steps=12.0)
    first = len(plant.edges_time)
    await plant.run(200)
    relock = plant.lock_time(first)
    assert relock is not None, "no relock within 2 us"
    values["relock_us"] = relock * 1e6
    values["ref_lost_sticky"] = int(dut.watch.sticky.value)
    report(values)
