# ---------------------------------------------------------------------------------------------
# tb_phase_detect.py   phase_detect against its reference and the DCO phase
# ---------------------------------------------------------------------------------------------

import math
import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from reference import STEPS_PER_REFERENCE, TAPS, PhaseDetector, Ring, decode, wrap

# The reference follows the RTL across runs, because the counter offset outlives a restart.
MODEL = {}


async def start(dut):
    dut.rst_n.value = 0
    dut.enable.value = 0
    dut.fraction.value = 0
    dut.marker.value = 1
    dut.window.value = 0
    dut.garbled.value = 0
    dut.cnt0.value = 0
    dut.cnt12.value = 0
    dut.target.value = 9
    dut.track.value = 1
    cocotb.start_soon(Clock(dut.clk, 10, unit="ns").start())
    await Timer(25, unit="ns")
    dut.rst_n.value = 1
    MODEL["detector"] = PhaseDetector()
    await RisingEdge(dut.clk)


async def run(dut, samples):
    """Present samples (fraction, garbled, cnt0, cnt12, target, track) one a clock edge, enable
    high throughout, after one edge with enable low. Every result is compared with the reference
    bit for bit; returns [(error, valid)] in sample order. A sample's result is registered at the
    second edge after the sample."""
    model = MODEL["detector"]
    model.reset()
    await FallingEdge(dut.clk)
    dut.enable.value = 0
    await RisingEdge(dut.clk)
    expected, results = [], []
    for index in range(len(samples) + 2):
        await FallingEdge(dut.clk)
        if index >= 2:
            valid = int(dut.valid.value)
            error = dut.error.value.to_signed()
            want_error, want_valid = expected[index - 2]
            assert valid == int(want_valid), f"sample {index - 2}: valid {valid}, reference {want_valid}"
            if valid:
                assert error == want_error, f"sample {index - 2}: error {error}, reference {want_error}"
            results.append((error, valid))
        if index < len(samples):
            fraction, garbled, cnt0, cnt12, target, track = samples[index]
            dut.fraction.value = fraction
            dut.marker.value = 0 if garbled else 1 << fraction
            dut.garbled.value = int(garbled)
            dut.cnt0.value = cnt0
            dut.cnt12.value = cnt12
            dut.target.value = target
            dut.track.value = int(track)
            dut.enable.value = 1
            expected.append(model.sample(fraction, garbled, cnt0, cnt12, target, track))
        await RisingEdge(dut.clk)
    return results


def ring_sample(ring, phase, target, track):
    word, cnt0, cnt12 = ring.sample(phase)
    fraction = decode(word, ring.backward)
    garbled = fraction is None
    return (0 if garbled else fraction, garbled, cnt0, cnt12, target, track)


def physical_error(phase, first_phase, index, target):
    """2*(phase - reference - target) + 1 held to +-255 steps, the reference set by the first
    sample."""
    first_fraction = math.floor(first_phase) % TAPS
    first_error = wrap(first_fraction - target, TAPS)
    reference = math.floor(first_phase) - target - first_error
    steps = math.floor(phase) - reference - STEPS_PER_REFERENCE * index - target
    return 2 * max(-PhaseDetector.ERROR_STEPS, min(PhaseDetector.ERROR_STEPS, steps)) + 1


# ---------------------------------------------------------------------------------------------
# Tracking the DCO
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def follows_dco_phase(dut):
    """Errors equal 2*(24*count + fraction - reference - target) + 1 over phases, frequencies,
    counter offsets and retimer delays, with no sample dropped once the offset is taught."""
    target = 9
    await start(dut)
    drifts = (-2.9, -1.2, -0.3, 0.04, 0.7, 1.9, 2.9)
    offsets = ((0, 0), (5, 4), (250, 3), (17, 200), (3, 255))
    delays = ((0.0, 0.0), (1.5, -1.0), (-1.0, 2.0), (2.5, 2.5))
    rng = random.Random(3)
    runs = 0
    for drift in drifts:
        for offset0, offset12 in offsets:
            delay0, delay12 = delays[runs % len(delays)]
            ring = Ring(2.4e9, 0.0, delay0=delay0, delay12=delay12, offset0=offset0,
                        offset12=offset12)
            # start inside cnt0's learning zone, so the offset is taught by the first sample
            first = rng.randrange(256) * TAPS + 7.5
            phases = [first + index * (STEPS_PER_REFERENCE + drift) for index in range(60)]
            results = await run(dut, [ring_sample(ring, phase, target, True) for phase in phases])
            for index, ((error, valid), phase) in enumerate(zip(results, phases)):
                if index == 0:
                    assert not valid
                    continue
                label = f"drift {drift} offsets {offset0} {offset12} sample {index}"
                assert valid, f"{label}: dropped"
                assert error == physical_error(phase, first, index, target), \
                    f"{label}: error {error}"
            runs += 1


@cocotb.test()
async def error_saturates(dut):
    """A frequency error of 10.5 steps a cycle carries the error to +-255 steps and holds it
    there, with the sign of the phase, while every sample stays valid."""
    target = 3
    await start(dut)
    for drift in (10.5, -10.5):
        ring = Ring(2.4e9, 0.0, offset0=40, offset12=41)
        first = 100 * TAPS + 7.3
        phases = [first + index * (STEPS_PER_REFERENCE + drift) for index in range(80)]
        results = await run(dut, [ring_sample(ring, phase, target, False) for phase in phases])
        errors = [error for error, valid in results[1:]]
        assert all(valid for _, valid in results[1:])
        held = 2 * (PhaseDetector.ERROR_STEPS if drift > 0 else -PhaseDetector.ERROR_STEPS) + 1
        assert errors[-1] == held
        assert errors.count(held) > 20


# ---------------------------------------------------------------------------------------------
# Plausibility and realignment
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def count_tolerance(dut):
    """Count steps 24 +-1 pass in track and 24 +-4 in acquisition, every other step is dropped."""
    await start(dut)
    steps = (24, 25, 23, 26, 22, 28, 20, 29, 19, 48, 0, 24)
    for track, tolerance in ((True, 1), (False, 4)):
        count = 100
        samples = [(10, False, count, count, 9, track)]
        for step in steps:
            count = (count + step) % 256
            samples.append((10, False, count, count, 9, track))
        results = await run(dut, samples)
        for step, (_, valid) in zip(steps, results[1:]):
            assert valid == (abs(step - 24) <= tolerance), f"step {step} track {track}"


@cocotb.test()
async def dropped_samples(dut):
    """Missing, extra and garbled samples and a 2 us gap: dropped, then realigned to the nearest
    whole DCO cycle, so the error keeps its fraction against the target."""
    target = 14
    await start(dut)
    rng = random.Random(5)
    events = ("missing", "extra", "garbled", "three garbled", "four garbled", "gap")
    for event in events:
        for drift in (-1.1, 0.3, 2.2):
            ring = Ring(2.4e9, 0.0, delay0=0.5, delay12=-0.5, offset0=9, offset12=77)
            phase = rng.randrange(256) * TAPS + 7.5
            samples, phases, marks = [], [], {}
            seen = unseen = 0
            for index in range(40):
                if index == 20:
                    if event == "missing":
                        phase += STEPS_PER_REFERENCE + drift
                        unseen = 1
                    elif event == "extra":
                        samples.append(ring_sample(ring, phase - 290.0, target, True))
                        phases.append(None)
                    elif event == "gap":
                        phase += 200 * (STEPS_PER_REFERENCE + drift)
                        unseen = 200
                    else:
                        repeats = {"garbled": 1, "three garbled": 3, "four garbled": 4}[event]
                        for _ in range(repeats):
                            samples.append((0, True, 0, 0, target, True))
                            phases.append(None)
                            phase += STEPS_PER_REFERENCE + drift
                            seen += 1
                marks[len(samples)] = index
                samples.append(ring_sample(ring, phase, target, True))
                phases.append(phase)
                phase += STEPS_PER_REFERENCE + drift
            results = await run(dut, samples)
            before = None
            for position, index in marks.items():
                error, valid = results[position]
                label = f"{event} drift {drift} sample {index}"
                if valid:
                    assert (error - 1) // 2 % TAPS == (math.floor(phases[position]) - target) % TAPS, label
                    if index > 20:
                        moved = abs(drift) * (index - 19 + seen) + min(abs(drift) * unseen, 12)
                        assert abs(error - before) <= 2 * moved + 2, label
                if index == 19:
                    before = error


@cocotb.test()
async def unlearnt_counter_switch(dut):
    """Before the counters' offset is learnt, a sample that jumps onto the other counter without
    teaching the offset is dropped, and the next errors keep their fraction against the target."""
    # counters one count apart, so the provisional offset passes the count-step check
    target = 12
    await start(dut)
    cases = ((50 * TAPS + 1.5, 9.3, 41), (50 * TAPS + 21.0, -10.6, 39), (50 * TAPS + 11.0, 10.0, 41))
    for first, jump, offset12 in cases:
        ring = Ring(2.4e9, 0.0, offset0=40, offset12=offset12)
        phases, phase = [], first
        for index in range(12):
            phases.append(phase)
            phase += STEPS_PER_REFERENCE + (jump if index == 1 else 0.3)
        results = await run(dut, [ring_sample(ring, p, target, False) for p in phases])
        before = results[1][0]
        for index, ((error, valid), phase) in enumerate(zip(results, phases)):
            label = f"start {first % TAPS} jump {jump} sample {index}"
            if index == 2:
                assert not valid, f"{label}: the switch was taken with the provisional offset"
            elif index > 2 and valid:
                assert (error - 1) // 2 % TAPS == (math.floor(phase) - target) % TAPS, label
                moved = abs(jump) + 0.3 * (index - 1)
                assert abs(error - before) <= 2 * moved + 2, f"{label}: error {error}"
        assert sum(valid for _, valid in results[3:]) >= 8


@cocotb.test()
async def random_samples(dut):
    """Random fractions, counts, garbled flags and gears match the reference bit for bit."""
    await start(dut)
    rng = random.Random(9)
    count0, count12 = 10, 200
    for block in range(10):
        samples = []
        for index in range(300):
            step = 24 + rng.choice((0, 0, 0, 1, -1, 2, -3, 5, 48, 100))
            count0 = (count0 + step) % 256
            count12 = (count12 + step + rng.choice((0, 0, 0, 0, 1, -1))) % 256
            samples.append((rng.randrange(TAPS), rng.random() < 0.05, count0, count12,
                            rng.randrange(TAPS), rng.random() < 0.7))
        await run(dut, samples)
