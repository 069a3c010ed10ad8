# ---------------------------------------------------------------------------------------------
# tb_phase_detect.py   phase_detect against its reference and the DCO phase
# ---------------------------------------------------------------------------------------------

import math
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from reference import MODULUS, STEPS_PER_REFERENCE, TAPS, PhaseDetector, Ring, decode, wrap


async def start(dut, target=9, track=True, sel_low=6, sel_high=18):
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.fraction.value = 0
    dut.garbled.value = 0
    dut.cnt0.value = 0
    dut.cnt12.value = 0
    dut.target.value = target
    dut.sel_low.value = sel_low
    dut.sel_high.value = sel_high
    dut.track.value = int(track)
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    await RisingEdge(dut.clk)


async def restart(dut, model):
    """Clear the detector at the next edge; the next sample sets enable again."""
    await FallingEdge(dut.clk)
    dut.enable.value = 0
    model.reset()


async def present(dut, model, fraction, garbled, cnt0, cnt12, target, track):
    """Drive one sample, compare with the reference, return (error, valid)."""
    await FallingEdge(dut.clk)
    dut.fraction.value = fraction
    dut.garbled.value = int(garbled)
    dut.cnt0.value = cnt0
    dut.cnt12.value = cnt12
    dut.target.value = target
    dut.track.value = int(track)
    dut.enable.value = 1
    await Timer(1, unit="ns")
    valid = int(dut.valid.value)
    error = dut.error.value.to_signed()
    expected_error, expected_valid = model.sample(fraction, garbled, cnt0, cnt12, target, track)
    assert valid == int(expected_valid), f"valid {valid}, reference {expected_valid}"
    if valid:
        assert error == expected_error, f"error {error}, reference {expected_error}"
    return error, valid


async def present_phase(dut, model, ring, phase, target, track):
    word, cnt0, cnt12 = ring.sample(phase)
    fraction = decode(word, ring.backward)
    garbled = fraction is None
    return await present(dut, model, 0 if garbled else fraction, garbled, cnt0, cnt12, target,
                         track)


def physical_error(phase, first_phase, index, target):
    """2*(phase - reference - target) + 1, the reference set by the first sample."""
    first_fraction = math.floor(first_phase) % TAPS
    first_error = wrap(first_fraction - target, TAPS)
    reference = math.floor(first_phase) - target - first_error
    return 2 * wrap(math.floor(phase) - reference - STEPS_PER_REFERENCE * index - target,
                    MODULUS) + 1


# ---------------------------------------------------------------------------------------------
# Tracking the DCO
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def follows_dco_phase(dut):
    """Errors equal 2*(24*count + fraction - reference - target) + 1 over phases, frequencies,
    counter offsets and retimer delays, with no sample dropped."""
    target = 9
    await start(dut, target)
    drifts = (-2.9, -1.2, -0.3, 0.0, 0.04, 0.7, 1.9, 2.9)
    offsets = ((0, 0), (5, 4), (5, 6), (250, 3), (17, 200), (3, 255))
    delays = ((0.0, 0.0), (1.5, -1.0), (-1.0, 2.0), (2.5, 2.5))
    rng = random.Random(3)
    runs = 0
    for drift in drifts:
        for offset0, offset12 in offsets:
            delay0, delay12 = delays[runs % len(delays)]
            first = rng.uniform(0, 256 * TAPS)
            ring = Ring(2.4e9, 0.0, delay0=delay0, delay12=delay12, offset0=offset0,
                        offset12=offset12)
            model = PhaseDetector()
            await restart(dut, model)
            for index in range(60):
                phase = first + index * (STEPS_PER_REFERENCE + drift)
                error, valid = await present_phase(dut, model, ring, phase, target, True)
                if index == 0:
                    assert not valid
                    continue
                label = f"drift {drift} offsets {offset0} {offset12} sample {index}"
                assert valid, f"{label}: dropped"
                assert error == physical_error(phase, first, index, target), \
                    f"{label}: error {error}"
            runs += 1


@cocotb.test()
async def error_wraps(dut):
    """A frequency error of 10.5 steps a cycle carries the error through +-3072 steps."""
    target = 3
    await start(dut, target)
    ring = Ring(2.4e9, 0.0, offset0=40, offset12=41)
    model = PhaseDetector()
    await restart(dut, model)
    first = 100 * TAPS + 7.3
    wrapped = False
    previous = None
    for index in range(700):
        phase = first + index * (STEPS_PER_REFERENCE + 10.5)
        error, valid = await present_phase(dut, model, ring, phase, target, True)
        if index == 0:
            continue
        assert valid
        assert error == physical_error(phase, first, index, target)
        if previous is not None and previous > 6000 and error < -6000:
            wrapped = True
        previous = error
    assert wrapped, "the error never wrapped"


# ---------------------------------------------------------------------------------------------
# Plausibility and realignment
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def count_tolerance(dut):
    """Count steps 24 +-1 pass in track and 24 +-4 in acquisition, every other step is dropped."""
    await start(dut)
    steps = (24, 25, 23, 26, 22, 28, 20, 29, 19, 48, 0, 24)
    for track, tolerance in ((True, 1), (False, 4)):
        model = PhaseDetector()
        await restart(dut, model)
        count = 100
        await present(dut, model, 10, False, count, count, 9, track)
        for step in steps:
            count = (count + step) % 256
            _, valid = await present(dut, model, 10, False, count, count, 9, track)
            assert valid == (abs(step - 24) <= tolerance), f"step {step} track {track}"


@cocotb.test()
async def dropped_samples(dut):
    """Missing, extra and garbled samples and a 2 us gap: dropped, then realigned to the nearest
    whole DCO cycle, so the error keeps its fraction against the target."""
    target = 14
    await start(dut, target)
    rng = random.Random(5)
    events = ("missing", "extra", "garbled", "three garbled", "four garbled", "gap")
    for event in events:
        for drift in (-1.1, 0.3, 2.2):
            ring = Ring(2.4e9, 0.0, delay0=0.5, delay12=-0.5, offset0=9, offset12=77)
            model = PhaseDetector()
            await restart(dut, model)
            phase = rng.uniform(0, 256 * TAPS)
            before = None
            seen = 0
            unseen = 0
            for index in range(40):
                if index == 20:
                    if event == "missing":
                        phase += STEPS_PER_REFERENCE + drift
                        unseen = 1
                    elif event == "extra":
                        await present_phase(dut, model, ring, phase - 290.0, target, True)
                    elif event == "gap":
                        phase += 200 * (STEPS_PER_REFERENCE + drift)
                        unseen = 200
                    else:
                        repeats = {"garbled": 1, "three garbled": 3, "four garbled": 4}[event]
                        for _ in range(repeats):
                            await present(dut, model, 0, True, 0, 0, target, True)
                            phase += STEPS_PER_REFERENCE + drift
                            seen += 1
                error, valid = await present_phase(dut, model, ring, phase, target, True)
                label = f"{event} drift {drift} sample {index}"
                if valid:
                    assert (error - 1) // 2 % TAPS == (math.floor(phase) - target) % TAPS, label
                    if index > 20:
                        moved = abs(drift) * (index - 19 + seen) + min(abs(drift) * unseen, 12)
                        assert abs(error - before) <= 2 * moved + 2, label
                if index == 19:
                    before = error
                phase += STEPS_PER_REFERENCE + drift


@cocotb.test()
async def unlearnt_counter_switch(dut):
    """Before the counters' offset is learnt, a sample that jumps onto the other counter without
    teaching the offset is dropped, and the next errors keep their fraction against the target."""
    # counters one count apart, so the provisional offset passes the count-step check
    target = 12
    await start(dut, target, track=False)
    cases = ((50 * TAPS + 1.5, 8.3, 41), (50 * TAPS + 21.0, -9.6, 39), (50 * TAPS + 11.0, 10.0, 41))
    for first, jump, offset12 in cases:
        ring = Ring(2.4e9, 0.0, offset0=40, offset12=offset12)
        model = PhaseDetector()
        await restart(dut, model)
        phase = first
        before = None
        for index in range(12):
            error, valid = await present_phase(dut, model, ring, phase, target, False)
            label = f"start {first % TAPS} jump {jump} sample {index}"
            if index == 1:
                before = error
            if index == 2:
                assert not valid, f"{label}: the switch was taken with the provisional offset"
            elif index > 2:
                assert valid, f"{label}: dropped"
                assert (error - 1) // 2 % TAPS == (math.floor(phase) - target) % TAPS, label
                moved = abs(jump) + 0.3 * (index - 1)
                assert abs(error - before) <= 2 * moved + 2, f"{label}: error {error}"
            phase += STEPS_PER_REFERENCE + (jump if index == 1 else 0.3)


@cocotb.test()
async def random_samples(dut):
    """Random fractions, counts, garbled flags and gears match the reference bit for bit."""
    await start(dut)
    rng = random.Random(9)
    model = PhaseDetector()
    await restart(dut, model)
    count0, count12 = 10, 200
    for index in range(3000):
        if rng.random() < 0.01:
            await restart(dut, model)
        step = 24 + rng.choice((0, 0, 0, 1, -1, 2, -3, 5, 48, 100))
        count0 = (count0 + step) % 256
        count12 = (count12 + step + rng.choice((0, 0, 0, 0, 1, -1))) % 256
        await present(dut, model, rng.randrange(TAPS), rng.random() < 0.05, count0, count12,
                      rng.randrange(TAPS), rng.random() < 0.7)
