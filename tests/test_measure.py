# ---------------------------------------------------------------------------------------------
# test_measure.py   known answers for the measurement functions
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from tests.signals import clock  # noqa: E402

F_DCO = 2.4e9
T_DCO = 1 / F_DCO
T_REF = 10e-9
STEP = T_DCO / 24


def sine(frequency, phase, cycles=20, points=50):
    """A unit sine sampled points times a cycle."""
    t = np.arange(cycles * points + 1) / (frequency * points)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def ring_bits(x, backward=False):
    """Sampler word of a ring at phase x (TDC steps): Q[j] = tap j above tap j+12."""
    j = np.arange(24)
    lag = -j if backward else j
    return (np.sin(2 * np.pi * (x - lag) / 24) > 0).astype(int)


# ---------------------------------------------------------------------------------------------
# Crossings, frequency, periods
# ---------------------------------------------------------------------------------------------

def test_crossings_of_a_sine_fall_where_expected():
    phase = 0.7
    t, v = sine(F_DCO, phase)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, rising=False)
    first_rise = (2 * np.pi - phase) / (2 * np.pi * F_DCO)
    assert rising[0] == pytest.approx(first_rise, abs=1e-3 * T_DCO)
    assert falling[0] == pytest.approx(first_rise - T_DCO / 2, abs=1e-3 * T_DCO)


def test_frequency_of_a_sine():
    t, v = sine(2.41e9, 0.3)
    assert measure.frequency(t, v, 0.0) == pytest.approx(2.41e9, rel=1e-5)


def test_periods_and_jitter_of_a_clock_with_one_late_edge():
    shift = 3e-12
    edges = np.arange(12) * T_DCO
    edges[6] += shift
    t, v = clock(edges)
    periods = measure.periods(t, v, 0.5)
    assert periods[5] == pytest.approx(T_DCO + shift, abs=0.05e-12)
    assert periods[6] == pytest.approx(T_DCO - shift, abs=0.05e-12)
    assert measure.period_jitter_pp(t, v, 0.5) == pytest.approx(2 * shift, abs=0.1e-12)


def test_period_spread_of_an_alternating_clock():
    periods = np.tile([414.5e-12, 418.8e-12], 12)
    edges = np.concatenate(([0.0], np.cumsum(periods)))
    spread = measure.period_spread_between(edges, 0.0, edges[-1])
    assert spread == pytest.approx(4.3e-12, abs=0.01e-12)
    # the window keeps to its own edges, in either order of long and short
    assert measure.period_spread_between(edges, edges[1], edges[-1]) == pytest.approx(spread)
    steady = np.arange(20) * T_DCO
    assert measure.period_spread_between(steady, 0.0, 1.0) == pytest.approx(0.0, abs=1e-18)


def test_period_spread_rejects_too_few_and_garbled_edges():
    edges = np.arange(20) * T_DCO
    with pytest.raises(MeasureError):
        measure.period_spread_between(edges, 0.0, 1.5 * T_DCO)
    with pytest.raises(MeasureError):
        measure.period_spread_between(edges, 30 * T_DCO, 40 * T_DCO)
    garbled = edges.copy()
    garbled[5] = np.nan
    with pytest.raises(MeasureError):
        measure.period_spread_between(garbled, 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.period_spread_between(edges[::-1], 0.0, 1.0)
    with pytest.raises(MeasureError):
        measure.period_spread_between([], 0.0, 1.0)


def test_crossings_reject_short_nan_and_flat_records():
    with pytest.raises(MeasureError):
        measure.crossings([0.0], [1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(MeasureError):
        measure.frequency(*sine(F_DCO, 0.0, cycles=1), 0.0)


def test_unique_times_keeps_the_last_of_a_repeated_row():
    t = [0.0, 1.0, 1.0, 2.0, 3.0, 3.0]
    values = np.array([[0.0, 5.0], [1.0, 6.0], [1.5, 7.0], [2.0, 8.0], [3.0, 9.0], [3.5, 10.0]])
    kept_t, kept = measure.unique_times(t, values)
    assert kept_t.tolist() == [0.0, 1.0, 2.0, 3.0]
    assert kept[:, 0].tolist() == [0.0, 1.5, 2.0, 3.5]
    assert kept[:, 1].tolist() == [5.0, 7.0, 8.0, 10.0]
    assert measure.crossings(kept_t, kept[:, 0], 1.75).tolist() == pytest.approx([1.5])


def test_unique_times_rejects_backward_short_and_mismatched_records():
    with pytest.raises(MeasureError):
        measure.unique_times([0.0, 2.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.unique_times([0.0], [1.0])
    with pytest.raises(MeasureError):
        measure.unique_times([1.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        measure.unique_times([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.unique_times([0.0, np.nan, 2.0], [0.0, 1.0, 2.0])


# ---------------------------------------------------------------------------------------------
# Pulses, duty and runts
# ---------------------------------------------------------------------------------------------

def clock_edges(period, high, cycles, start=0.0):
    """Rising and falling edges of a clock with the given high time."""
    rises = start + np.arange(cycles) * period
    return rises, rises + high


def test_pulses_alternate_high_and_low():
    rises, falls = clock_edges(400e-12, 150e-12, 3)
    widths = measure.pulses(rises, falls)
    assert widths[:, 1] - widths[:, 0] == pytest.approx([150e-12, 250e-12] * 2 + [150e-12])
    assert widths[0, 0] == 0.0 and widths[1, 0] == pytest.approx(150e-12)

    # a record that starts high begins with a low pulse
    low_first = measure.pulses(rises[1:], falls)
    assert low_first[0] == pytest.approx([150e-12, 400e-12])


def test_pulses_reject_missing_nan_and_garbled_edges():
    rises, falls = clock_edges(400e-12, 150e-12, 4)
    with pytest.raises(MeasureError):
        measure.pulses([], [])
    with pytest.raises(MeasureError):
        measure.pulses([1e-9], [])
    with pytest.raises(MeasureError):
        measure.pulses(rises, np.append(falls[:-1], np.nan))
    with pytest.raises(MeasureError):
        measure.pulses(rises, np.delete(falls, 1))
    with pytest.raises(MeasureError):
        measure.pulses(rises, np.append(falls[:-1], rises[-1]))


def test_frequency_and_duty_of_a_known_clock():
    period, high = 1 / 1.2e9, 0.46 / 1.2e9
    rises, falls = clock_edges(period, high, 12, start=0.3e-9)
    frequency, duty = measure.frequency_and_duty(rises, falls, 2e-9, 8e-9)
    assert frequency == pytest.approx(1.2e9, rel=1e-9)
    assert duty == pytest.approx(0.46, abs=1e-9)

    # swapped edges read the complement
    _, low = measure.frequency_and_duty(falls, rises[1:], 2e-9, 8e-9)
    assert low == pytest.approx(0.54, abs=1e-9)


def test_frequency_and_duty_reject_an_empty_window_and_a_garbled_period():
    rises, falls = clock_edges(1 / 1.2e9, 0.4e-9, 12)
    with pytest.raises(MeasureError):
        measure.frequency_and_duty(rises, falls, 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure.frequency_and_duty(rises, falls, 1.0e-9, 1.7e-9)
    with pytest.raises(MeasureError):
        measure.frequency_and_duty(rises, np.delete(falls, 4), 0.0, 9e-9)
    with pytest.raises(MeasureError):
        measure.frequency_and_duty(rises, np.sort(np.append(falls, 3.6e-9)), 0.0, 9e-9)


def switching_widths(first):
    """Pulses of 200, 90 and 190 ps (or the reverse) around a mode change at 1 ns."""
    lengths = [200e-12, 90e-12, 190e-12] if first else [190e-12, 90e-12, 200e-12]
    edges = 1e-9 + np.concatenate([[0.0], np.cumsum(lengths)])
    return np.column_stack([edges[:-1], edges[1:]])


def test_runts_and_shortest_pulse_in_both_orders():
    period = 1 / 2.4e9
    for first in (True, False):
        widths = switching_widths(first)
        assert measure.shortest_pulse(widths, 0.0, 2e-9) == pytest.approx(90e-12)
        short = measure.runts(widths, 0.0, 2e-9, period)
        assert short[:, 1] - short[:, 0] == pytest.approx([90e-12])

    # 0.45 of a 2.4 GHz period is 187.5 ps, of a 1.2 GHz period 375 ps
    widths = switching_widths(True)
    assert len(measure.runts(widths, 0.0, 2e-9, 2 * period)) == 3
    assert len(measure.runts(widths, 0.0, 2e-9, period, fraction=0.5)) == 3
    assert len(measure.runts(widths, 0.0, 2e-9, period / 4)) == 0

    # only the pulses that overlap the window count
    assert len(measure.runts(widths, 1.3e-9, 2e-9, period)) == 0
    assert measure.shortest_pulse(widths, 1.3e-9, 2e-9) == pytest.approx(190e-12)


def test_runts_reject_a_bad_period_and_an_empty_window():
    widths = switching_widths(True)
    with pytest.raises(MeasureError):
        measure.runts(widths, 0.0, 2e-9, 0.0)
    with pytest.raises(MeasureError):
        measure.runts(widths, 0.0, 2e-9, np.nan)
    with pytest.raises(MeasureError):
        measure.shortest_pulse(widths, 3e-9, 4e-9)


# ---------------------------------------------------------------------------------------------
# Per reference cycle
# ---------------------------------------------------------------------------------------------

def test_cycle_frequency_counts_fractional_cycles():
    fast = F_DCO * (1 + 150e-6)
    dco = np.arange(400) / fast + 0.1e-9
    ref = np.arange(1, 12) * T_REF / 2 + 0.37e-9
    cycles = measure.cycle_frequency(ref, dco)
    assert cycles == pytest.approx(np.full(ref.size - 1, fast), rel=1e-9)
    slow = measure.cycle_frequency(ref, np.arange(400) / (F_DCO * (1 - 150e-6)) + 0.1e-9)
    assert np.all(slow < F_DCO) and np.all(cycles > F_DCO)


def test_cycle_frequency_needs_dco_edges_around_every_reference_edge():
    with pytest.raises(MeasureError):
        measure.cycle_frequency([0.0, T_REF], np.arange(1, 30) * T_DCO)
    with pytest.raises(MeasureError):
        measure.cycle_frequency([T_REF, 2 * T_REF], [np.nan, 1.0, 2.0])


def test_phase_error_grows_when_the_dco_leads_and_unwraps():
    dco = np.arange(600) * T_DCO
    ref = np.arange(1, 20) * T_REF + 5.3 * STEP
    assert measure.phase_error_steps(ref, dco, T_DCO) == pytest.approx(np.full(19, 5.3), abs=1e-9)

    # the DCO one step earlier reads one step more
    assert measure.phase_error_steps(ref, dco - STEP, T_DCO) == pytest.approx(np.full(19, 6.3),
                                                                              abs=1e-9)

    # a reference edge later by 1.5 steps a cycle runs on past 24
    drifting = np.arange(1, 20) * T_REF + np.arange(19) * 1.5 * STEP
    phase = measure.phase_error_steps(drifting, dco, T_DCO)
    assert phase == pytest.approx(np.arange(19) * 1.5, abs=1e-9)


def test_phase_error_rejects_missing_edges():
    with pytest.raises(MeasureError):
        measure.phase_error_steps([0.0, T_REF], np.arange(1, 40) * T_DCO, T_DCO)
    with pytest.raises(MeasureError):
        measure.phase_error_steps([T_REF, 2 * T_REF], np.arange(30) * T_DCO, T_DCO)
    with pytest.raises(MeasureError):
        measure.phase_error_steps([T_REF, 2 * T_REF], np.arange(60) * T_DCO, 0.0)


# ---------------------------------------------------------------------------------------------
# Lock time
# ---------------------------------------------------------------------------------------------

def lock_record(frequency_good_from, phase_good_from, cycles=80):
    """Reference edges, per-cycle frequency and phase that settle at the cycles given."""
    ref = np.arange(cycles + 1) * T_REF
    freq = np.where(np.arange(cycles) >= frequency_good_from, F_DCO * (1 + 90e-6),
                    F_DCO * (1 + 130e-6))
    phase = np.where(np.arange(cycles + 1) >= phase_good_from, 0.4 + 1.9, 0.4 + 2.6)
    return ref, freq, phase


def test_lock_time_waits_for_the_later_of_frequency_and_phase():
    ref, freq, phase = lock_record(30, 20)
    assert measure.lock_time(ref, freq, phase, phase_target=0.4) == pytest.approx(30 * T_REF)
    ref, freq, phase = lock_record(20, 30)
    assert measure.lock_time(ref, freq, phase, phase_target=0.4) == pytest.approx(30 * T_REF)


def test_lock_time_against_the_settled_phase():
    ref, freq, phase = lock_record(10, 0)
    phase = np.where(np.arange(phase.size) >= 25, 7.0, 10.0)
    assert measure.lock_time(ref, freq, phase) == pytest.approx(25 * T_REF)


def test_lock_time_needs_the_whole_window():
    ref, freq, phase = lock_record(0, 0, cycles=40)
    freq[np.arange(40) % 15 == 14] = F_DCO * (1 - 101e-6)
    with pytest.raises(MeasureError):
        measure.lock_time(ref, freq, phase, phase_target=0.4)
    freq[29] = F_DCO
    assert measure.lock_time(ref, freq, phase, phase_target=0.4) == pytest.approx(15 * T_REF)


def test_lock_time_rejects_short_mismatched_and_nan_records():
    ref, freq, phase = lock_record(0, 0, cycles=15)
    with pytest.raises(MeasureError):
        measure.lock_time(ref, freq, phase)
    ref, freq, phase = lock_record(0, 0)
    with pytest.raises(MeasureError):
        measure.lock_time(ref, freq[:-1], phase)
    freq[5] = np.nan
    with pytest.raises(MeasureError):
        measure.lock_time(ref, freq, phase)


# ---------------------------------------------------------------------------------------------
# TDC decode
# ---------------------------------------------------------------------------------------------

def test_decode_forward_ring_advances_with_a_later_reference():
    for x in np.arange(0.5, 48, 0.5) + 0.013:
        assert measure.tdc_decode_reference(ring_bits(x)) == int(np.floor(x)) % 24


def test_decode_mirror_of_a_backward_ring_advances_the_same_way():
    fractions = [measure.tdc_decode_reference(ring_bits(x, backward=True), mirror=True)
                 for x in np.arange(24) + 0.4]
    assert fractions == list(range(24))
    plain = [measure.tdc_decode_reference(ring_bits(x, backward=True)) for x in (3.4, 4.4)]
    assert (plain[1] - plain[0]) % 24 == 23


def test_decode_mirror_matches_the_logic_reference():
    """One mirror definition: the logic's reference decoder gives the same fraction, both ways."""
    sys.path.insert(0, str(Path(__file__).resolve().parent / "logic"))
    import reference
    for x in np.arange(24) + 0.6:
        for backward in (False, True):
            bits = ring_bits(x, backward=backward)
            word = int(sum(int(bit) << j for j, bit in enumerate(bits)))
            for mirror in (False, True):
                assert measure.tdc_decode_reference(bits, mirror=mirror) \
                    == reference.decode(word, mirror=mirror)


def test_decode_corrects_one_bubble_and_a_boundary_pair():
    word = ring_bits(9.5)
    word[3] ^= 1
    assert measure.tdc_decode_reference(word) == 9
    wide = ring_bits(9.5)
    wide[10] = 1
    assert wide.sum() == 13 and measure.tdc_decode_reference(wide) == 10
    narrow = ring_bits(9.5)
    narrow[9] = 0
    assert narrow.sum() == 11 and measure.tdc_decode_reference(narrow) == 8


def test_decode_rejects_garbled_words():
    two_bubbles = ring_bits(9.5)
    two_bubbles[[2, 16]] ^= 1
    for word in (two_bubbles, np.ones(24, int), np.zeros(24, int), np.arange(24) % 2,
                 ring_bits(4.5)[:23], np.full(24, 2)):
        with pytest.raises(MeasureError):
            measure.tdc_decode_reference(word)


# ---------------------------------------------------------------------------------------------
# TDC transitions by bisection
# ---------------------------------------------------------------------------------------------

def known_transitions():
    """24 transitions with unequal steps: 14 ps and 22 ps among 17.36 ps ones."""
    steps = np.full(24, STEP)
    steps[5], steps[6] = 14e-12, 2 * STEP - 14e-12
    steps[17], steps[18] = 22e-12, 2 * STEP - 22e-12
    return 3e-12 + np.concatenate([[0.0], np.cumsum(steps[:-1])]), steps


def threshold(transitions, rising=True, offset=0.0):
    """A decision function that reads 1 past each transition, taking each point off by offset."""
    calls = []

    def decide(points):
        calls.append(points.copy())
        taken = points + offset
        above = taken > transitions
        return taken, (above if rising else ~above).astype(int)
    return decide, calls


def test_bisection_finds_known_transitions():
    transitions, _ = known_transitions()
    low, high = transitions - 0.6 * STEP, transitions + 0.4 * STEP
    found, widths = measure.bisect_transitions(threshold(transitions)[0], low, high, 8)
    assert np.all(widths == pytest.approx(STEP / 256))
    assert found == pytest.approx(transitions, abs=STEP / 256)
    assert np.max(np.abs(found - transitions)) > 1e-16

    # decisions that read 1 before the transition: the bracket runs the other way
    found, _ = measure.bisect_transitions(threshold(transitions, rising=False)[0], high, low, 8)
    assert found == pytest.approx(transitions, abs=STEP / 256)


def test_bisection_tolerates_points_taken_off_their_aim():
    transitions, _ = known_transitions()
    decide, calls = threshold(transitions, offset=0.3e-12)
    found, widths = measure.bisect_transitions(decide, transitions - STEP / 2,
                                               transitions + STEP / 2, 10)
    assert len(calls) == 10

    # a point taken past its bracket narrows nothing, so the bracket stops near twice the offset
    assert np.all(widths < 0.7e-12) and np.all(widths > 0.2e-12)
    assert np.all(np.abs(found - transitions) <= widths / 2)


def test_bisection_rejects_a_garbled_decision_stream():
    transitions, _ = known_transitions()
    low, high = transitions - STEP / 2, transitions + STEP / 2

    def metastable(points):
        decisions = (points > transitions).astype(float)
        decisions[7] = 0.5
        return points, decisions

    def contradicts(points):
        return low - 1e-12, np.ones(24)

    def short(points):
        return points[:-1], (points > transitions)[:-1].astype(int)

    for decide in (metastable, contradicts, short):
        with pytest.raises(MeasureError):
            measure.bisect_transitions(decide, low, high, 8)
    with pytest.raises(MeasureError):
        measure.bisect_transitions(threshold(transitions)[0], low, low, 8)
    with pytest.raises(MeasureError):
        measure.bisect_transitions(threshold(transitions)[0], low, high[:-1], 8)
    with pytest.raises(MeasureError):
        measure.bisect_transitions(threshold(transitions)[0], low, high, 0)


def test_tdc_steps_and_dnl_in_both_orders():
    transitions, steps = known_transitions()
    found, dnl = measure.tdc_steps(transitions, T_DCO)
    assert found == pytest.approx(steps, abs=1e-18)
    assert measure.worst(found) == pytest.approx(22e-12)
    assert dnl[17] == pytest.approx(22e-12 / STEP - 1)
    assert dnl[18] == pytest.approx(1 - 22e-12 / STEP)
    assert measure.worst(np.abs(dnl)) == pytest.approx(22e-12 / STEP - 1)

    # the same steps in the reverse order give the same worst
    reverse = np.concatenate([[0.0], np.cumsum(steps[::-1][:-1])])
    found, dnl = measure.tdc_steps(reverse, T_DCO)
    assert measure.worst(found) == pytest.approx(22e-12)
    assert measure.worst(np.abs(dnl)) == pytest.approx(22e-12 / STEP - 1)

    # the last step wraps through the period
    shifted, _ = measure.tdc_steps(np.mod(transitions + 0.4 * T_DCO, T_DCO), T_DCO)
    assert shifted == pytest.approx(steps, abs=1e-18)


def test_tdc_steps_reject_short_disordered_and_nan_transitions():
    transitions, _ = known_transitions()
    swapped = transitions.copy()
    swapped[[4, 9]] = swapped[[9, 4]]
    for bad in (transitions[:-1], swapped, np.append(transitions[:-1], np.nan)):
        with pytest.raises(MeasureError):
            measure.tdc_steps(bad, T_DCO)
    with pytest.raises(MeasureError):
        measure.tdc_steps(transitions, 0.0)


# ---------------------------------------------------------------------------------------------
# Worst case
# ---------------------------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert measure.worst([1.5, 3.25, 2.0]) == 3.25
    assert measure.worst([2.0, 3.25, 1.5]) == 3.25
    assert measure.worst([1.5, 3.25, 2.0], key=min) == 1.5
    assert measure.worst([2.0, 3.25, 1.5], key=min) == 1.5


def test_worst_rejects_empty_and_nan():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, np.nan])
