# ---------------------------------------------------------------------------------------------
# test_loop_lock.py   aiming and replay checks of the run started in lock
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import loop_lock  # noqa: E402
from loop_deck import LOCK_TARGET, LoopError  # noqa: E402

PERIOD = 1 / 2.4e9


def crossings(start=1.3e-12, count=60, period=PERIOD):
    return start + period * np.arange(count)


def steps_at(instant, edges):
    """Phase at instant in steps past the last crossing, with the ring's own period."""
    last = edges[np.searchsorted(edges, instant) - 1]
    return 24 * (instant - last) / (edges[1] - edges[0])


@pytest.mark.parametrize("period", [PERIOD * 0.999, PERIOD * 1.002])
def test_first_sample_lands_at_the_phase_asked(period):
    edges = crossings(period=period)
    earliest = edges[-1] + 0.37e-9
    first = loop_lock.aim_first(edges, earliest, LOCK_TARGET + 0.5)
    extended = crossings(period=period, count=80)
    assert earliest <= first < earliest + period
    assert steps_at(first, extended) == pytest.approx(LOCK_TARGET + 0.5, abs=1e-6)


@pytest.mark.parametrize("offset", [6.0, -6.0])
def test_second_sample_is_offset_from_the_lock_point(offset):
    edges = crossings(count=600)
    seen = edges[:580]
    # first sample 1.3 steps past the lock point: the second still lands at lock point + offset
    first = edges[20] + (LOCK_TARGET + 1.3) / 24 * PERIOD
    second = loop_lock.aim_second(seen, first, offset)
    assert steps_at(second, edges) == pytest.approx((LOCK_TARGET + offset) % 24, abs=1e-6)
    assert (second - first) / PERIOD == pytest.approx(24 + (offset - 1.3) / 24, abs=1e-6)


def test_aim_needs_enough_crossings_and_a_ring_period():
    with pytest.raises(LoopError, match="too few"):
        loop_lock.aim_first(crossings(count=5), 1e-9, 9.5)
    with pytest.raises(LoopError, match="ring period"):
        loop_lock.aim_first(crossings(period=3 * PERIOD), 1e-9, 9.5)
    with pytest.raises(LoopError, match="outside"):
        loop_lock.aim_second(crossings(count=20), 1.0, 6.0)


def clock(*changes):
    times, values = zip(*changes)
    return np.array(times), np.array(values)


def recorded(ckr_rise, ref_high_at_cut=False):
    ref = [(0.0, 0), (100e-9, 1), (105e-9, 0), (110e-9, 1), (115e-9, 0)]
    if ref_high_at_cut:
        ref = [(0.0, 0), (100e-9, 1), (109.8e-9, 0), (110e-9, 1)]
    return {"i_0": clock((0.0, 0), (ckr_rise, 1), (ckr_rise + 5e-9, 0)), "i_2": clock(*ref)}


def test_cut_after_the_logic_clock_of_the_edge_before():
    assert loop_lock.replay_cut(recorded(104.8e-9), [90e-9, 100e-9, 110e-9]) == \
        pytest.approx(109.5e-9)
    with pytest.raises(LoopError, match="no logic clock edge"):
        loop_lock.replay_cut(recorded(99e-9), [90e-9, 100e-9, 110e-9])
    with pytest.raises(LoopError, match="not low"):
        loop_lock.replay_cut(recorded(104.8e-9, ref_high_at_cut=True), [90e-9, 100e-9, 110e-9])
    with pytest.raises(LoopError, match="fewer than two"):
        loop_lock.replay_cut(recorded(104.8e-9), [110e-9])


def outputs(value, at=0.0):
    return {name: clock((0.0, 0), (at, value)) for name in loop_lock.OUTPUTS}


def test_replayed_outputs_must_equal_the_record():
    loop_lock.check_replayed(outputs(1, 5e-9), 6e-9, outputs(1, 1e-11), 2e-9)
    changed = outputs(1, 1e-11)
    changed["d_state3"] = clock((0.0, 0))
    with pytest.raises(LoopError, match="d_state3"):
        loop_lock.check_replayed(outputs(1, 5e-9), 6e-9, changed, 2e-9)


def test_reference_pulses_follow_the_edges_set():
    class Stub(loop_lock.LockRun):
        def __init__(self):
            self.vdd, self.edges = 1.8, [10e-9, 20.1e-9]

    run = Stub()
    assert run.source(9.9e-9) == 0.0
    assert run.source(10.1e-9) == pytest.approx(0.9)
    assert run.source(14e-9) == 1.8
    assert run.source(15.1e-9) == pytest.approx(0.9)
    assert run.source(17e-9) == 0.0
    assert run.source(20.2e-9) == pytest.approx(0.9)
