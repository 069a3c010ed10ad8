# ---------------------------------------------------------------------------------------------
# reference.py   Python references for the loop logic tests
# ---------------------------------------------------------------------------------------------

import math
import random

from model.plant import tap_word  # noqa: F401  (stimulus words, as the plant makes them)

TAPS = 24
STEPS_PER_REFERENCE = 576
MODULUS = 256 * TAPS


def wrap(value, modulus):
    """value folded into -modulus/2 .. modulus/2 - 1."""
    return (value + modulus // 2) % modulus - modulus // 2


# ---------------------------------------------------------------------------------------------
# TDC words
# ---------------------------------------------------------------------------------------------

def ideal_word(fraction):
    return tap_word(fraction + 0.5)


def reflect(word):
    """Taps reflected about tap 0: bit j takes bit -j mod 24."""
    return sum(((word >> ((TAPS - j) % TAPS)) & 1) << j for j in range(TAPS))


def bits(word):
    return [(word >> j) & 1 for j in range(TAPS)]


def decode(word, mirror=False):
    """Fraction of the nearest ideal word, or None when no ideal word is within one bit.

    A word one bit from two neighbouring ideal words (a bubble beside a boundary) is one run of 11
    or 13 ones, and decodes to the last one of that run."""
    if mirror:
        word = reflect(word)
    distances = [bin(word ^ ideal_word(f)).count("1") for f in range(TAPS)]
    near = [f for f in range(TAPS) if distances[f] <= 1]
    if not near:
        return None
    if len(near) == 1:
        return near[0]
    b = bits(word)
    ends = [j for j in range(TAPS) if b[j] == 1 and b[(j + 1) % TAPS] == 0]
    assert len(ends) == 1 and len(near) == 2
    return ends[0]


# ---------------------------------------------------------------------------------------------
# Fine bank
# ---------------------------------------------------------------------------------------------

GROUP_WEIGHTS = (1, 2, 4, 8, 7)


def segment_counts(code):
    return [code // 12 + (1 if s < code % 12 else 0) for s in range(12)]


def group_bits(count):
    if count <= 15:
        return count
    return 0b10000 | (count - 7)


def fine_groups(code):
    return sum(group_bits(count) << (5 * s) for s, count in enumerate(segment_counts(code)))


def pairs_in_segments(groups):
    """Unit pairs switched in, segment by segment, from the 60 group bits."""
    return [sum(GROUP_WEIGHTS[b] for b in range(5) if (groups >> (5 * s + b)) & 1)
            for s in range(12)]


# ---------------------------------------------------------------------------------------------
# Phase detector
# ---------------------------------------------------------------------------------------------

class PhaseDetector:
    """The detector's algorithm, sample by sample, as the RTL states it (both stages)."""

    ERROR_STEPS = 127

    def __init__(self, tol_track=1, tol_acq=4):
        self.tol_track, self.tol_acq = tol_track, tol_acq
        self.offset = 0
        self.reset()

    def reset(self):
        self.started = False
        self.have_base = False
        self.base_from12 = False
        self.base_count = 0
        self.base_cycles = 0
        self.base_fraction = 0
        self.expected = 0
        self.gap = 1
        self.offset_known = False

    def sample(self, fraction, garbled, cnt0, cnt12, target, track):
        """(error, valid) for one sample; error is None when the sample is dropped."""
        cnt0_safe = 6 <= fraction <= 18
        learn = not garbled and (6 <= fraction <= 8 or 16 <= fraction <= 18)
        count = cnt0 if cnt0_safe else (cnt12 + self.offset + (1 if fraction < 6 else 0)) % 256
        trusted = self.offset_known or learn
        from12 = not cnt0_safe
        if learn:
            self.offset = (cnt0 - cnt12 - (1 if fraction < 12 else 0)) % 256
            self.offset_known = True

        if garbled:
            self.expected = (self.expected + 24) % 256
            if self.gap == 3:
                self.have_base = False
            else:
                self.gap += 1
            return None, False

        tolerance = self.tol_track if track else self.tol_acq
        deviation = (count - self.base_count) % 256 - 24 * self.gap
        plausible = (self.have_base and abs(deviation) <= tolerance
                     and (trusted or from12 == self.base_from12))

        if not self.started:
            offset = fraction - target
            cycles = -1 if offset >= 12 else (1 if offset < -12 else 0)
        elif plausible:
            cycles = wrap(count - self.expected, 256)
        else:
            change = self.base_fraction - fraction
            cycles = wrap(self.base_cycles + (1 if change > 12 else (-1 if change < -12 else 0)),
                          256)

        if cycles > 6:
            phase_error = self.ERROR_STEPS
        elif cycles < -6:
            phase_error = -self.ERROR_STEPS
        else:
            phase_error = max(-self.ERROR_STEPS,
                              min(self.ERROR_STEPS, 24 * cycles + fraction - target))
        valid = self.started and plausible

        self.started = True
        self.have_base = True
        self.base_from12 = from12
        self.base_count = count
        self.base_cycles = cycles
        self.base_fraction = fraction
        self.expected = (count - cycles + 24) % 256
        self.gap = 1
        return (2 * phase_error + 1 if valid else None), valid


# ---------------------------------------------------------------------------------------------
# Loop filter
# ---------------------------------------------------------------------------------------------

I_MAX = (1 << 18) - 1
ERROR_LIMIT = 255


def clamp(value, low, high):
    return max(low, min(high, value))


class LoopFilter:
    """Fixed-point PI filter with acquisition and track gears, as the RTL states it."""

    def __init__(self, kp_track=24, ki_track=12, kp_acq=48, ki_acq=96, acq_cycles=24):
        self.kp_track, self.ki_track = kp_track, ki_track
        self.kp_acq, self.ki_acq = kp_acq, ki_acq
        self.acq_cycles = acq_cycles
        self.load(128, False)

    def load(self, preset, start_in_track):
        self.integrator = preset << 10
        self.code = preset
        self.track = start_in_track
        self.count = 0

    def sample(self, error, valid, norm):
        """Code after this sample (the RTL registers it at the next edge)."""
        if not valid:
            return self.code
        scaled = clamp(error, -ERROR_LIMIT, ERROR_LIMIT) * norm
        kp = self.kp_track if self.track else self.kp_acq
        ki = self.ki_track if self.track else self.ki_acq
        self.code = clamp((self.integrator + kp * scaled + 512) >> 10, 0, 255)
        raw = ki * scaled
        step = (raw + (31 if raw < 0 else 32)) >> 6
        shift = not self.track and self.count == self.acq_cycles - 1
        if shift:
            step += (self.kp_acq - self.kp_track) * scaled
        self.integrator = clamp(self.integrator + step, 0, I_MAX)
        if shift:
            self.track = True
        elif not self.track:
            self.count += 1
        return self.code


# ---------------------------------------------------------------------------------------------
# Ring oscillator, TDC and counters
# ---------------------------------------------------------------------------------------------

class Ring:
    """DCO phase in TDC steps and the sampled view of it at a reference edge.

    cnt0 counts tap-0 rising edges, decided at tap-0 phase delay0 (its retimer and buffer), and
    cnt12 tap-12 rising edges, decided at tap-0 phase 12 + delay12. A decision within
    `metastable` steps of the reference edge goes either way."""

    def __init__(self, frequency_zero, lsb_hz, phase=0.0, backward=False, delay0=0.0,
                 delay12=0.0, offset0=0, offset12=0, metastable=0.0, seed=1):
        self.frequency_zero = frequency_zero
        self.lsb_hz = lsb_hz
        self.phase = phase
        self.backward = backward
        self.delay0, self.delay12 = delay0, delay12
        self.offset0, self.offset12 = offset0, offset12
        self.metastable = metastable
        self.rng = random.Random(seed)

    def frequency(self, code):
        return self.frequency_zero - self.lsb_hz * code

    def advance(self, seconds, code):
        self.phase += TAPS * self.frequency(code) * seconds

    def _count(self, phase, decision, offset):
        shift = self.rng.uniform(-self.metastable, self.metastable) if self.metastable else 0.0
        return (math.floor((phase - decision + shift) / TAPS) + offset) % 256

    def sample(self, phase=None):
        phase = self.phase if phase is None else phase
        word = tap_word(phase, self.backward, self.metastable, self.rng)
        cnt0 = self._count(phase, self.delay0, self.offset0)
        cnt12 = self._count(phase, 12 + self.delay12, self.offset12)
        return word, cnt0, cnt12
