# ---------------------------------------------------------------------------------------------
# tb_tdc_decode.py   known-answer tests of tdc_decode
# ---------------------------------------------------------------------------------------------

import itertools
import random

import cocotb
from cocotb.triggers import Timer

from reference import TAPS, decode, ideal_word, reflect, tap_word


async def apply(dut, word, mirror):
    """Fraction of a word, or None when garbled; the one-hot marker must name the same tap."""
    dut.q.value = word
    dut.mirror.value = int(mirror)
    await Timer(1, unit="ns")
    garbled = int(dut.garbled.value)
    if garbled:
        return None
    fraction = int(dut.fraction.value)
    marker = int(dut.marker.value)
    assert marker == 1 << fraction, f"word {word:06x}: marker {marker:06x} for fraction {fraction}"
    return fraction


async def check(dut, word, mirror, expected, label):
    got = await apply(dut, word, mirror)
    assert got == expected, f"{label}: word {word:06x} mirror {int(mirror)} gave {got}, expected {expected}"


# ---------------------------------------------------------------------------------------------
# Clean words
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def every_position_forward(dut):
    """All 24 positions of a forward ring decode to floor(phase)."""
    for fraction in range(TAPS):
        for part in (0.05, 0.5, 0.95):
            word = tap_word(fraction + part)
            assert decode(word) == fraction
            await check(dut, word, False, fraction, f"forward phase {fraction + part}")


@cocotb.test()
async def every_position_backward_mirrored(dut):
    """A backward ring with the mirror set decodes like a forward ring at the same tap-0 phase."""
    for fraction in range(TAPS):
        for part in (0.05, 0.5, 0.95):
            word = tap_word(fraction + part, backward=True)
            assert decode(word, mirror=True) == fraction
            await check(dut, word, True, fraction, f"backward phase {fraction + part}")


@cocotb.test()
async def both_orders_differ(dut):
    """Each order read with the wrong mirror setting gives the reference's answer, not the phase."""
    wrong = 0
    for fraction in range(TAPS):
        phase = fraction + 0.5
        for backward in (False, True):
            word = tap_word(phase, backward=backward)
            expected = decode(word, mirror=not backward)
            await check(dut, word, not backward, expected, f"wrong mirror, backward {backward}")
            wrong += expected != fraction
    assert wrong >= 2 * (TAPS - 2), f"only {wrong} wrong-order words decode away from the phase"


# ---------------------------------------------------------------------------------------------
# Bubbles
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def single_bubbles(dut):
    """Every one-bit error of every ideal word decodes, within one code of the clean fraction."""
    for mirror in (False, True):
        for fraction in range(TAPS):
            clean = ideal_word(fraction)
            if mirror:
                clean = reflect(clean)
            for j in range(TAPS):
                word = clean ^ (1 << j)
                expected = decode(word, mirror)
                assert expected is not None
                assert min((expected - fraction) % TAPS, (fraction - expected) % TAPS) <= 1
                await check(dut, word, mirror, expected, f"bubble at {j} of fraction {fraction}")


@cocotb.test()
async def metastable_boundaries(dut):
    """Words from samplers that resolve at random near their crossing match the reference."""
    rng = random.Random(7)
    for trial in range(600):
        phase = rng.uniform(0, TAPS)
        backward = trial % 2 == 1
        word = tap_word(phase, backward, metastable=0.4, rng=rng)
        expected = decode(word, backward)
        await check(dut, word, backward, expected, f"metastable phase {phase:.3f}")
        if expected is not None:
            distance = (expected - int(phase)) % TAPS
            assert distance in (0, 1, TAPS - 1), f"phase {phase:.3f} decoded to {expected}"


# ---------------------------------------------------------------------------------------------
# Garbled words
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def garbled_words_flag(dut):
    """Words that are not within one bit of an ideal word set the garbled flag."""
    named = {
        "all zeros": 0x000000,
        "all ones": 0xFFFFFF,
        "alternating": 0x555555,
        "equal halves": 0x03F03F,
        "two runs": 0x0F00F0 ^ 0x00000F,
        "one tap stuck in both halves": ideal_word(5) ^ 0x000101,
    }
    for label, word in named.items():
        assert decode(word) is None, label
        for mirror in (False, True):
            await check(dut, word, mirror, None, label)


@cocotb.test()
async def two_bit_errors(dut):
    """Every two-bit error of every ideal word matches the reference, flag included."""
    flagged = 0
    for fraction in range(TAPS):
        clean = ideal_word(fraction)
        for first, second in itertools.combinations(range(TAPS), 2):
            word = clean ^ (1 << first) ^ (1 << second)
            expected = decode(word)
            flagged += expected is None
            await check(dut, word, False, expected, f"bits {first} {second} of fraction {fraction}")
    assert flagged > 0


@cocotb.test()
async def random_words(dut):
    """Random words match the reference in both settings of the mirror."""
    rng = random.Random(11)
    for _ in range(2000):
        word = rng.getrandbits(TAPS)
        mirror = rng.random() < 0.5
        await check(dut, word, mirror, decode(word, mirror), "random")
