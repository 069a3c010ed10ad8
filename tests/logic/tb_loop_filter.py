# ---------------------------------------------------------------------------------------------
# tb_loop_filter.py   loop_filter against a fixed-point model
# ---------------------------------------------------------------------------------------------

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from reference import LoopFilter


async def start(dut, preset, start_in_track, norm=64):
    """Reset, then load the preset for one edge; returns the matching model."""
    dut.rst_n.value = 0
    dut.load.value = 1
    dut.preset.value = preset
    dut.start_in_track.value = int(start_in_track)
    dut.error.value = 0
    dut.valid.value = 0
    dut.norm.value = norm
    dut.adjust_en.value = 0
    dut.adjust.value = 0
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.load.value = 0
    model = LoopFilter()
    model.load(preset, start_in_track)
    assert int(dut.code.value) == preset
    assert int(dut.integrator.value) == preset << 10
    return model


async def sample(dut, model, error, valid=True, norm=64):
    """One sample in, compared with the model once it has passed both stages; returns the code.

    The gains are registered products of norm, so norm is set one edge ahead of the sample, and
    an invalid cycle follows the sample so that each result is read on its own."""
    dut.valid.value = 0
    dut.norm.value = norm
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.error.value = error
    dut.valid.value = int(valid)
    expected = model.sample(error, valid, norm)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.valid.value = 0
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    code = int(dut.code.value)
    assert code == expected, f"error {error}: code {code}, model {expected}"
    assert int(dut.integrator.value) == model.integrator, \
        f"error {error}: integrator {int(dut.integrator.value)}, model {model.integrator}"
    assert int(dut.track.value) == int(model.track)
    return code


@cocotb.test()
async def step_response_track(dut):
    """Track gear: steps of +3, -1 and +-1 dither at two normalisations, every cycle exact."""
    for norm in (64, 101):
        model = await start(dut, 100, True, norm)
        for error in [3] * 30 + [-1] * 30 + [1, -1] * 20:
            await sample(dut, model, error, norm=norm)
        assert model.integrator > 100 << 10


@cocotb.test()
async def step_response_acquisition(dut):
    """Acquisition gear through its shift to track, every cycle exact."""
    model = await start(dut, 128, False)
    for index in range(60):
        await sample(dut, model, 5 if index < 40 else -3)
    assert model.track


@cocotb.test()
async def bumpless_shift(dut):
    """At the shift the code moves by the integral step only, not by the change of Kp*e."""
    model = await start(dut, 160, False)
    codes = [160]
    for _ in range(30):
        codes.append(await sample(dut, model, -7))
    steps = [abs(after - before) for before, after in zip(codes, codes[1:])]
    integral_step = 96 * 7 / 1024
    proportional_jump = (48 - 24) / 16 * 7
    assert max(steps[1:]) <= integral_step + 1, f"steps {steps}"
    assert proportional_jump > 2 * (integral_step + 1)


@cocotb.test()
async def rails(dut):
    """Large errors drive the code and the integrator to their rails and back, exactly."""
    rng = random.Random(4)
    model = await start(dut, 20, False, 255)
    for error in [511] * 8 + [-511] * 8 + [rng.randint(-511, 511) for _ in range(40)]:
        await sample(dut, model, error, norm=255)
    model = await start(dut, 250, True, 1)
    for error in [-511] * 3 + [511] * 3 + [rng.randint(-300, 300) for _ in range(40)]:
        await sample(dut, model, error, norm=rng.randint(1, 255))


@cocotb.test()
async def invalid_holds(dut):
    """An invalid sample leaves code and integrator as they were and does not count toward the
    shift, which comes on the 24th valid sample."""
    model = await start(dut, 90, False)
    valid_samples = 0
    for index in range(40):
        valid = index % 3 != 1
        code, integrator = int(dut.code.value), int(dut.integrator.value)
        await sample(dut, model, 2 if valid else 300, valid)
        if not valid:
            assert (int(dut.code.value), int(dut.integrator.value)) == (code, integrator)
        valid_samples += valid
        assert int(dut.track.value) == int(valid_samples >= 24), f"sample {index}"


@cocotb.test()
async def two_cycle_latency(dut):
    """The code takes a sample's result at the second edge after the sample, not before."""
    model = await start(dut, 128, True)
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.error.value = 41
    dut.valid.value = 1
    await RisingEdge(dut.clk)
    await FallingEdge(dut.clk)
    dut.valid.value = 0
    assert int(dut.code.value) == 128
    await RisingEdge(dut.clk)
    await Timer(1, unit="ns")
    assert int(dut.code.value) == model.sample(41, True, 64) != 128
