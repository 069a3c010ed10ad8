# ---------------------------------------------------------------------------------------------
# tb_pll_core.py   pll_core closed around a DCO and TDC model
# ---------------------------------------------------------------------------------------------

import cocotb
from cocotb.triggers import Timer

from reference import STEPS_PER_REFERENCE, TAPS, Ring, fine_groups, wrap

REFERENCE_PS = 10000
CKR_DELAY_PS = 1600
CKR_HIGH_PS = 3000
LSB_HZ = 125e3
LOCK_STEPS = 2.0
LOCK_PPM = 100.0
LOCK_CYCLES = 16


# ---------------------------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------------------------

class Loop:
    """The logic clocked by ckr, a fixed delay after each reference edge, around a ring model.

    The ring runs on the fine code that the logic shows, and changes code at the ckr edge."""

    def __init__(self, dut, ring, target=9, start_in_track=True, mirror=False, preset_fine=128,
                 preset_coarse=16, norm=64):
        self.dut, self.ring, self.target = dut, ring, target
        self.settings = dict(start_in_track=int(start_in_track), mirror=int(mirror),
                             preset_fine=preset_fine, preset_coarse=preset_coarse, norm=norm,
                             target=target)
        self.code = preset_fine
        self.phases = []
        self.codes = []
        self.valids = []

    async def reset(self, cycles=3):
        dut = self.dut
        for name, value in self.settings.items():
            getattr(dut, name).value = value
        dut.ckr.value = 0
        dut.rst_n.value = 0
        self.present(self.ring.phase)
        await Timer(REFERENCE_PS * cycles, unit="ps")
        self.ring.advance(REFERENCE_PS * cycles * 1e-12, self.code)
        dut.rst_n.value = 1

    def present(self, phase):
        word, cnt0, cnt12 = self.ring.sample(phase)
        self.dut.q.value = word
        self.dut.cnt0.value = cnt0
        self.dut.cnt12.value = cnt12

    async def edge(self):
        """ckr edge CKR_DELAY_PS after the sample: the ring changes code there."""
        await Timer(CKR_DELAY_PS, unit="ps")
        self.ring.advance(CKR_DELAY_PS * 1e-12, self.code)
        self.dut.ckr.value = 1
        await Timer(1, unit="ps")
        self.code = int(self.dut.fine.value)
        self.valids.append(int(self.dut.valid.value))
        await Timer(CKR_HIGH_PS - 1, unit="ps")
        self.ring.advance(CKR_HIGH_PS * 1e-12, self.code)
        self.dut.ckr.value = 0
        return CKR_DELAY_PS + CKR_HIGH_PS

    async def cycle(self, missing=False, extra=False):
        """One reference period, from one reference edge to the next."""
        self.phases.append(self.ring.phase)
        self.codes.append(self.code)
        elapsed = 0
        if not missing:
            self.present(self.ring.phase)
            elapsed += await self.edge()
        if extra:
            gap = 5000 - elapsed
            await Timer(gap, unit="ps")
            self.ring.advance(gap * 1e-12, self.code)
            self.present(self.ring.phase)
            elapsed = 5000 + await self.edge()
        rest = REFERENCE_PS - elapsed
        await Timer(rest, unit="ps")
        self.ring.advance(rest * 1e-12, self.code)

    async def run(self, cycles):
        for _ in range(cycles):
            await self.cycle()

    # -----------------------------------------------------------------------------------------
    # Lock
    # -----------------------------------------------------------------------------------------

    def phase_error(self, index):
        """Steps from the lock point, where the fraction steps from target-1 to target."""
        return wrap(self.phases[index] - self.target, TAPS)

    def window_ppm(self, first):
        """Mean frequency error over the 16 cycles from `first`, as a count over them sees it."""
        advance = self.phases[first + LOCK_CYCLES] - self.phases[first]
        nominal = LOCK_CYCLES * STEPS_PER_REFERENCE
        return (advance - nominal) / nominal * 1e6

    def lock_cycle(self, first=0):
        """First cycle of the first 16 consecutive cycles with the phase error within 2 steps in
        every cycle and the mean frequency error within 100 ppm, from `first` on.

        The frequency is the mean over the window because the track gear's proportional dither
        (Kp*e = +-1.5 LSB, rounded to a 3-LSB code swing) alone gives up to 104 ppm in a single
        cycle at lock."""
        for index in range(first, len(self.phases) - LOCK_CYCLES):
            window = range(index, index + LOCK_CYCLES)
            if all(abs(self.phase_error(k)) <= LOCK_STEPS for k in window) and \
                    abs(self.window_ppm(index)) <= LOCK_PPM:
                return index
        return None

    def integrator(self):
        return int(self.dut.filter.integrator.value)


def ring_at(phase_error, target=9, frequency_error=0.0, backward=False, seed=1):
    """A ring at 2.4 GHz + frequency_error on the preset code 128, phase_error steps from lock."""
    return Ring(2.4e9 + frequency_error + LSB_HZ * 128, LSB_HZ,
                phase=5000 * TAPS + target + phase_error, backward=backward, delay0=1.0,
                delay12=1.5, offset0=5, offset12=200, metastable=0.3, seed=seed)


async def locked_loop(dut, target=9, seed=1):
    loop = Loop(dut, ring_at(6.0, target, seed=seed), target)
    await loop.reset()
    await loop.run(100)
    assert loop.lock_cycle() is not None, "no lock before the test"
    return loop


# ---------------------------------------------------------------------------------------------
# Lock
# ---------------------------------------------------------------------------------------------

@cocotb.test()
async def lock_phase_error_track(dut):
    """From 12 TDC steps of phase error in track, lock within 100 reference cycles."""
    for target, phase_error in ((9, 12.0), (20, -11.6), (2, 11.8)):
        loop = Loop(dut, ring_at(phase_error, target), target, start_in_track=True)
        await loop.reset()
        await loop.run(140)
        lock = loop.lock_cycle()
        dut._log.info("target %d phase error %.1f steps: lock at cycle %s, fine code %d",
                      target, phase_error, lock, loop.code)
        assert lock is not None and lock <= 100, f"lock at {lock}"


@cocotb.test()
async def lock_frequency_error_acquisition(dut):
    """From 5 MHz of frequency error, acquisition then track, lock within 100 cycles."""
    for frequency_error in (5e6, -5e6):
        loop = Loop(dut, ring_at(7.0, 9, frequency_error), 9, start_in_track=False)
        await loop.reset()
        await loop.run(140)
        lock = loop.lock_cycle()
        dut._log.info("frequency error %.0f MHz: lock at cycle %s, fine code %d",
                      frequency_error / 1e6, lock, loop.code)
        assert lock is not None and lock <= 100, f"lock at {lock}"
        assert abs(loop.code - (128 + frequency_error / LSB_HZ)) <= 3


@cocotb.test()
async def lock_backward_mirrored(dut):
    """A ring turning backward, read with the mirror set, locks like a forward one: from 12 steps
    in track and from 5 MHz with acquisition."""
    for phase_error, frequency_error, track in ((12.0, 0.0, True), (7.0, 5e6, False)):
        ring = ring_at(phase_error, 9, frequency_error, backward=True)
        loop = Loop(dut, ring, 9, start_in_track=track, mirror=True)
        await loop.reset()
        await loop.run(140)
        lock = loop.lock_cycle()
        dut._log.info("backward, %.0f steps, %.0f MHz: lock at cycle %s, fine code %d",
                      phase_error, frequency_error / 1e6, lock, loop.code)
        assert lock is not None and lock <= 100, f"lock at {lock}"


@cocotb.test()
async def preset_during_reset(dut):
    """The preset codes reach the outputs during reset without a clock, and stay after it."""
    loop = Loop(dut, ring_at(0.0), 9, preset_fine=77, preset_coarse=19)
    for name, value in loop.settings.items():
        getattr(dut, name).value = value
    dut.ckr.value = 0
    dut.rst_n.value = 0
    loop.present(loop.ring.phase)
    for fine, coarse in ((77, 19), (203, 4)):
        dut.preset_fine.value = fine
        dut.preset_coarse.value = coarse
        await Timer(100, unit="ps")
        assert int(dut.fine.value) == fine
        assert int(dut.coarse.value) == coarse
        assert int(dut.fine_groups.value) == fine_groups(fine)
    dut.rst_n.value = 1
    loop.code = 203
    for _ in range(3):
        await loop.cycle()
        assert int(dut.coarse.value) == 4
    assert loop.codes[:3] == [203, 203, 203]
    assert int(dut.fine_groups.value) == fine_groups(int(dut.fine.value))


# ---------------------------------------------------------------------------------------------
# Bad samples
# ---------------------------------------------------------------------------------------------

async def bad_sample_case(dut, label, events, seed=1):
    """Lock, apply the events, then check the integrator and that lock holds."""
    loop = await locked_loop(dut, seed=seed)
    before = loop.integrator()
    valid_before = len(loop.valids)
    for event in events:
        await loop.cycle(**event)
    await loop.run(2)
    after = loop.integrator()
    dropped = loop.valids[valid_before:].count(0)
    dut._log.info("%s: integrator moved %.3f LSB, %d samples dropped", label,
                  (after - before) / 1024, dropped)
    assert abs(after - before) <= 1024, f"{label}: integrator moved {(after - before) / 1024} LSB"
    assert dropped >= 1, f"{label}: no sample dropped"
    await loop.run(40)
    start = len(loop.phases) - 60
    worst = max(abs(loop.phase_error(index)) for index in range(start, len(loop.phases)))
    assert worst <= LOCK_STEPS, f"{label}: phase error reached {worst:.2f} steps"


@cocotb.test()
async def missing_edge(dut):
    """One missing reference edge in track: dropped, integrator within 1 LSB, lock held."""
    await bad_sample_case(dut, "missing edge", [dict(missing=True)])


@cocotb.test()
async def extra_edge(dut):
    """One extra reference edge mid-cycle: dropped, integrator within 1 LSB, lock held."""
    await bad_sample_case(dut, "extra edge", [dict(extra=True)])


@cocotb.test()
async def three_missing_edges(dut):
    """Three missing reference edges: dropped, integrator within 1 LSB, lock held."""
    await bad_sample_case(dut, "three missing edges", [dict(missing=True)] * 3)


@cocotb.test()
async def gap_each_fraction(dut):
    """A 2 us gap returning at each of the 24 fractions: the returning sample is dropped, the
    integrator moves at most 1 LSB, and lock returns within 1 us."""
    loop = await locked_loop(dut, seed=3)
    worst_relock = 0
    for fraction in range(TAPS):
        await loop.run(150)
        assert loop.lock_cycle(len(loop.phases) - 40) is not None, f"fraction {fraction}: unlocked"
        before = loop.integrator()
        loop.phases.append(loop.ring.phase)
        loop.codes.append(loop.code)
        await Timer(200 * REFERENCE_PS, unit="ps")
        loop.ring.advance(200 * REFERENCE_PS * 1e-12, loop.code)
        loop.ring.phase += (fraction + 0.5 - loop.ring.phase) % TAPS
        returned = len(loop.phases)
        count_valid = len(loop.valids)
        await loop.run(2)
        assert loop.valids[count_valid + 1] == 0, f"fraction {fraction}: returning sample used"
        assert abs(loop.integrator() - before) <= 1024, f"fraction {fraction}: integrator moved"
        await loop.run(120)
        lock = loop.lock_cycle(returned)
        assert lock is not None and lock - returned <= 100, f"fraction {fraction}: lock {lock}"
        worst_relock = max(worst_relock, lock - returned)
    dut._log.info("gap of 2 us: relock within %d cycles at every returning fraction", worst_relock)
