# ---------------------------------------------------------------------------------------------
# test_tdc_bench.py   known-answer tests of the TDC bench's helpers
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_tdc  # noqa: E402
import spice  # noqa: E402

FREQUENCY = 2.34e9
STEP = 1e-12
END = 10e-9


def ring_waves(frequency=FREQUENCY, swing=0.6, backward=False, growth=0.0, chirp=0.0):
    """tap0, tap12, tap6 and tap18 of a ring turning at the given frequency."""
    time = np.arange(0.0, END + STEP / 2, STEP)
    phase = 2 * np.pi * (frequency * time + 0.5 * chirp * time ** 2)
    amplitude = swing * (1 + growth * (time - END) / 1e-9) / 2
    quarter = -np.pi / 2 if not backward else np.pi / 2
    values = np.column_stack([0.9 + amplitude * np.sin(phase), 0.9 - amplitude * np.sin(phase),
                              0.9 + amplitude * np.sin(phase + quarter),
                              0.9 - amplitude * np.sin(phase + quarter)])
    return time, values


# ---------------------------------------------------------------------------------------------
# Start-up check
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [2.30e9, 2.40e9])
def test_settled_forward_ring_gives_its_frequency_and_swing(frequency):
    time, values = ring_waves(frequency)
    found, swing = bench_tdc.settled_ring(time, values, END, "known")
    assert found == pytest.approx(frequency, rel=1e-5)
    assert swing == pytest.approx(0.6, rel=1e-3)


def test_backward_ring_is_a_start_up_failure():
    time, values = ring_waves(backward=True)
    with pytest.raises(bench_tdc.StartError, match="forward"):
        bench_tdc.settled_ring(time, values, END, "known")


def test_stopped_ring_is_a_start_up_failure():
    time, values = ring_waves(swing=0.15)
    with pytest.raises(bench_tdc.StartError, match="swing"):
        bench_tdc.settled_ring(time, values, END, "known")


@pytest.mark.parametrize("growth", [0.05, -0.05])
def test_growing_or_shrinking_swing_is_a_start_up_failure(growth):
    time, values = ring_waves(growth=growth)
    with pytest.raises(bench_tdc.StartError, match="swing"):
        bench_tdc.settled_ring(time, values, END, "known")


@pytest.mark.parametrize("chirp", [2e6 / 1e-9, -2e6 / 1e-9])
def test_moving_period_is_a_start_up_failure(chirp):
    time, values = ring_waves(chirp=chirp)
    with pytest.raises(bench_tdc.StartError, match="frequency"):
        bench_tdc.settled_ring(time, values, END, "known")


def test_start_up_failure_is_a_simulation_failure():
    assert issubclass(bench_tdc.StartError, spice.SimulationError)


# ---------------------------------------------------------------------------------------------
# Brackets, expected phases and probes
# ---------------------------------------------------------------------------------------------

PERIOD = 1 / FREQUENCY
MEAN = PERIOD / 24


def words_at(phases, transitions):
    """Sampler j reads 1 for half a period from its transition."""
    return np.array([[((phase - transition) % PERIOD) < PERIOD / 2 for transition in transitions]
                     for phase in phases], dtype=int).reshape(-1, 24)


def test_wrapped_moves_values_into_half_a_period():
    found = bench_tdc.wrapped([0.6 * PERIOD, -0.6 * PERIOD, 0.2 * PERIOD], PERIOD)
    assert found == pytest.approx([-0.4 * PERIOD, 0.4 * PERIOD, 0.2 * PERIOD])


@pytest.mark.parametrize("reverse", [False, True])
def test_sampler_bracket_holds_its_turn_in_either_edge_order(reverse):
    phases = np.arange(24) * MEAN + 0.3 * MEAN
    column = words_at(phases, [5.5 * MEAN] * 24)[:, 0]
    if reverse:
        phases, column = phases[::-1], column[::-1]
    low, high = bench_tdc.sampler_bracket(phases, column, PERIOD, 0)
    assert low == pytest.approx(5.3 * MEAN)
    assert high == pytest.approx(6.3 * MEAN)


def test_sampler_bracket_runs_past_the_period():
    phases = np.arange(24) * MEAN + 0.3 * MEAN
    column = words_at(phases, [23.7 * MEAN] * 24)[:, 0]
    low, high = bench_tdc.sampler_bracket(phases, column, PERIOD, 0)
    assert low == pytest.approx(23.3 * MEAN)
    assert high == pytest.approx(24.3 * MEAN)


def test_sampler_bracket_is_none_before_its_decisions_turn():
    assert bench_tdc.sampler_bracket([1e-12, 5e-12], [1, 1], PERIOD, 3) is None


def test_sampler_that_turns_twice_fails():
    phases = np.arange(24) * MEAN
    column = words_at(phases, [5.5 * MEAN] * 24)[:, 0]
    column[15] = 1 - column[15]
    with pytest.raises(spice.SimulationError, match="sampler 9 turns"):
        bench_tdc.sampler_bracket(phases, column, PERIOD, 9)


@pytest.mark.parametrize("column", [[0, 2], [0]])
def test_garbled_or_short_decisions_fail(column):
    with pytest.raises(spice.SimulationError, match="garbled"):
        bench_tdc.sampler_bracket([1e-12, 2e-12], column, PERIOD, 4)


@pytest.mark.parametrize("offset", [3e-12, 200e-12, 420e-12])
def test_grid_offset_finds_sampler_0_from_the_words(offset):
    transitions = offset + np.arange(24) * MEAN
    phases = np.mod(np.arange(48) * 0.53 * MEAN * 13, PERIOD)
    found = bench_tdc.grid_offset(phases, words_at(phases, transitions), PERIOD)
    assert abs(bench_tdc.wrapped(found - offset, PERIOD)) < 0.6 * MEAN


def test_grid_offset_fails_without_words():
    with pytest.raises(spice.SimulationError):
        bench_tdc.grid_offset([], np.zeros((0, 24)), PERIOD)


def test_expected_phase_follows_resolved_neighbours():
    grid = bench_tdc.expected_phase(5, 10e-12, {}, PERIOD)
    assert grid == pytest.approx(10e-12 + 5 * MEAN)
    near = bench_tdc.expected_phase(5, 10e-12, {4: 10e-12 + 4 * MEAN + 2e-12,
                                                6: 10e-12 + 6 * MEAN + 4e-12}, PERIOD)
    assert near == pytest.approx(10e-12 + 5 * MEAN + 3e-12)


def test_next_probe_goes_to_the_expected_phase_then_out_and_halves():
    step = bench_tdc.PROBE_STEP
    assert bench_tdc.next_probe((0.0, 18e-12), 7e-12, 0, PERIOD) == pytest.approx(7e-12)
    # turn below the first probe: one step down from it, then two
    assert bench_tdc.next_probe((0.0, 7e-12), 7e-12, 1, PERIOD) == pytest.approx(7e-12 - step)
    assert bench_tdc.next_probe((0.0, 5.5e-12), 7e-12, 2, PERIOD) == pytest.approx(5.5e-12 - 2 * step)
    # turn above: up from the low end
    assert bench_tdc.next_probe((7e-12, 18e-12), 7e-12, 1, PERIOD) == pytest.approx(7e-12 + step)
    # a step past the middle halves the bracket
    assert bench_tdc.next_probe((1e-12, 5e-12), 7e-12, 4, PERIOD) == pytest.approx(3e-12)
    assert bench_tdc.next_probe((1e-12, 1e-12 + 0.99 * bench_tdc.RESOLUTION), 7e-12, 2, PERIOD) is None


def test_unbracketed_sampler_is_probed_round_the_period():
    first = bench_tdc.next_probe(None, 10e-12, 0, PERIOD)
    second = bench_tdc.next_probe(None, 10e-12, 1, PERIOD)
    assert first == pytest.approx(10e-12)
    assert second == pytest.approx(10e-12 + 0.375 * PERIOD)


# ---------------------------------------------------------------------------------------------
# Steps, DNL and garbled words
# ---------------------------------------------------------------------------------------------

def test_signed_steps_known_answer_with_a_sampler_past_its_neighbour():
    transitions = 5e-12 + np.arange(24) * MEAN
    steps, dnl = bench_tdc.signed_steps(transitions, PERIOD)
    assert steps == pytest.approx(np.full(24, MEAN))
    assert np.abs(dnl).max() < 1e-9

    moved = transitions.copy()
    moved[7] += 1.5 * MEAN
    steps, dnl = bench_tdc.signed_steps(moved, PERIOD)
    assert steps[6] == pytest.approx(2.5 * MEAN)
    assert steps[7] == pytest.approx(-0.5 * MEAN)
    assert dnl[6] == pytest.approx(1.5)
    assert dnl[7] == pytest.approx(-1.5)
    assert steps.sum() == pytest.approx(PERIOD)


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_signed_steps_fail_on_short_or_nan_turns(bad):
    transitions = np.arange(24) * MEAN
    transitions = transitions[:-1] if bad == "short" else np.append(transitions[:-1], np.nan)
    with pytest.raises(spice.SimulationError):
        bench_tdc.signed_steps(transitions, PERIOD)


def test_signed_steps_fail_on_turns_out_of_order_by_half_a_period():
    transitions = np.arange(24) * MEAN
    transitions[[3, 15]] = transitions[[15, 3]]
    with pytest.raises(spice.SimulationError, match="out of order"):
        bench_tdc.signed_steps(transitions, PERIOD)


def test_garbled_counts_words_more_than_one_bit_off():
    valid = np.array([1] * 12 + [0] * 12)
    one_off = valid.copy()
    one_off[5] = 0
    two_off = valid.copy()
    two_off[[3, 8]] = 0
    assert bench_tdc.garbled([valid, one_off, two_off, two_off]) == 2


# ---------------------------------------------------------------------------------------------
# Search on an ideal sampler model
# ---------------------------------------------------------------------------------------------

class ModelRun:
    """Edges land on their phase give or take miss; sampler j reads 1 for half a period."""

    def __init__(self, transitions, miss=0.1e-12, stuck=None):
        self.transitions = np.asarray(transitions)
        self.edges, self.targets, self.aimed, self.phases = [], [], [], []
        self.time, self.name, self.stuck = 0.0, "model", stuck
        self.random = np.random.default_rng(3)
        self.miss = miss

    def advance(self, time):
        self.time = max(self.time, time)

    def now(self):
        return self.time

    def crossings(self):
        return np.arange(0.0, self.time, PERIOD)

    def clocks(self):
        edges = np.array(self.edges)
        return edges[edges + 0.5e-9 < self.time] + 0.5e-9

    def place(self, earliest, phase, target):
        miss = self.random.normal(0.0, self.miss)
        self.edges.append(np.ceil((earliest - phase) / PERIOD) * PERIOD + phase + miss)
        self.targets.append(target)
        self.aimed.append(phase)
        self.phases.append(np.mod(phase + miss, PERIOD))

    def words(self, clocks):
        count = clocks.size - 1
        if count == len(self.edges) - 1 and self.time >= self.edges[-1] + bench_tdc.SPACING:
            count += 1
        phases = np.array(self.phases[:max(count, 0)])
        words = words_at(phases, self.transitions)
        if self.stuck is not None:
            words[:, self.stuck] = 0
        return phases, words


def searched(transitions, **options):
    run = ModelRun(transitions, **options)
    bench_tdc.search(run, FREQUENCY)
    phases, words = run.words(run.clocks())
    brackets = [bench_tdc.sampler_bracket(phases, words[:, index], PERIOD, index)
                for index in range(24)]
    low, high = np.array(brackets).T
    return run, np.mod((low + high) / 2, PERIOD), high - low, words


@pytest.mark.parametrize("offset", [3e-12, 250e-12])
def test_search_finds_every_turn_within_the_resolution(offset):
    spread = np.random.default_rng(1).normal(0.0, 1.0e-12, 24)
    transitions = np.mod(offset + np.arange(24) * MEAN + spread, PERIOD)
    run, found, widths, words = searched(transitions)
    assert widths.max() <= bench_tdc.RESOLUTION + 0.5e-12
    assert np.abs(bench_tdc.wrapped(found - transitions, PERIOD)).max() < widths.max() / 2 + 1e-15
    assert len(run.edges) < 80
    assert bench_tdc.garbled(words) == 0
    assert np.all(np.diff(run.edges) > bench_tdc.SPACING - 3e-12)


def test_search_brackets_samplers_with_large_offsets_and_counts_garbled_words():
    spread = np.random.default_rng(2).normal(0.0, 10e-12, 24)
    transitions = np.mod(50e-12 + np.arange(24) * MEAN + spread, PERIOD)
    run, found, widths, words = searched(transitions)
    assert np.abs(bench_tdc.wrapped(found - transitions, PERIOD)).max() < widths.max() / 2 + 1e-15
    assert bench_tdc.garbled(words) > 0
    steps, dnl = bench_tdc.signed_steps(found, PERIOD)
    assert np.abs(dnl).max() > 0.5


def test_search_fails_on_a_sampler_that_never_turns():
    with pytest.raises(spice.SimulationError, match="sampler 6 cannot be bracketed"):
        searched(np.arange(24) * MEAN, stuck=6)


# ---------------------------------------------------------------------------------------------
# Shares of the sources
# ---------------------------------------------------------------------------------------------

SHIFTS = np.random.default_rng(4).normal(0.0, 0.8e-12, 12)


def tap_waves(shifts=SHIFTS, end=6e-9, step=0.1e-12):
    """Taps 0 to 11 as sines shifted by shifts from one mean step apart; tap k+12 mirrors tap k."""
    time = np.arange(0.0, end, step)
    first = np.column_stack([0.9 + 0.6 * np.sin(2 * np.pi * FREQUENCY * (time - index * MEAN - shift))
                             for index, shift in enumerate(shifts)])
    return time, np.column_stack([first, 1.8 - first])


def test_tap_phases_known_answer():
    time, taps = tap_waves()
    found = bench_tdc.tap_phases(time, taps, 1e-9, time[-1], PERIOD)
    expected = np.arange(24) * MEAN + np.tile(SHIFTS, 2)
    assert found == pytest.approx(expected - expected[0], abs=0.01e-12)


def test_tap_phases_fail_on_a_backward_wave():
    time, taps = tap_waves(shifts=np.zeros(12))
    backward = taps[:, [0] + list(range(23, 0, -1))]
    with pytest.raises(spice.SimulationError, match="tap pair"):
        bench_tdc.tap_phases(time, backward, 1e-9, time[-1], PERIOD)


def test_tap_phases_fail_without_crossings_in_the_stretch():
    time, taps = tap_waves()
    with pytest.raises(spice.SimulationError, match="fewer than two"):
        bench_tdc.tap_phases(time, taps, 5.5e-9, time[-1], PERIOD)


DELAYS = 150e-12 + np.random.default_rng(5).normal(0.0, 1e-12, 12)
EDGES = np.array([1e-9, 2.6e-9, 4.2e-9])


def leaf_waves(delays=DELAYS, edges=EDGES, extra=None):
    """Leaf clocks rising 20 ps after each edge's delay and falling 0.3 ns later."""
    time = np.arange(0.0, 6e-9, 1e-12)
    columns = []
    for delay in delays:
        starts = list(edges + delay) + ([extra] if extra is not None else [])
        column = np.zeros_like(time)
        for start in starts:
            column += np.interp(time, [start - 10e-12, start + 10e-12, start + 0.3e-9,
                                       start + 0.32e-9], [0, 1.8, 1.8, 0], left=0, right=0)
        columns.append(column)
    return time, np.column_stack(columns)


def test_leaf_arrivals_known_answer():
    time, clocks = leaf_waves()
    found = bench_tdc.leaf_arrivals(time, clocks, EDGES, 1.8, 0.75e-9)
    assert found == pytest.approx(DELAYS, abs=1e-16)


def test_leaf_missing_or_extra_clock_fails():
    time, clocks = leaf_waves()
    with pytest.raises(spice.SimulationError, match="no clock"):
        bench_tdc.leaf_arrivals(time, clocks, np.append(EDGES, 5.4e-9), 1.8, 0.75e-9)
    time, clocks = leaf_waves(extra=EDGES[1] + 0.5e-9)
    with pytest.raises(spice.SimulationError, match="more than one"):
        bench_tdc.leaf_arrivals(time, clocks, EDGES, 1.8, 0.75e-9)


def synthetic_shares(start, ring, leaves, own):
    """Transitions of samplers from tap crossings, leaf delays and decision delays."""
    grid = np.arange(24) * MEAN
    phases = np.mod(grid + ring, PERIOD)
    phases -= phases[0]
    transitions = np.mod(start + phases - leaves[np.arange(24) % 12] - own, PERIOD)
    return transitions, phases


@pytest.mark.parametrize("start", [0.0, 3e-12, 200e-12, PERIOD - 1e-12])
def test_source_shares_rebuild_every_transition(start):
    rng = np.random.default_rng(6)
    ring = rng.normal(0.0, 0.5e-12, 24)
    leaves = 140e-12 + rng.normal(0.0, 1.5e-12, 12)
    own = 60e-12 + rng.normal(0.0, 6e-12, 24)
    transitions, phases = synthetic_shares(start, ring, leaves, own)
    shares = bench_tdc.source_shares(transitions, phases, leaves, PERIOD)
    tree = leaves[np.arange(24) % 12]
    assert shares["ring"] == pytest.approx(ring - ring.mean(), abs=1e-18)
    assert shares["tree"] == pytest.approx(-(tree - tree.mean()), abs=1e-18)
    assert shares["sampler"] == pytest.approx(-(own - own.mean()), abs=1e-18)
    assert shares["residual"] < 1e-18
    assert np.mod(shares["delay"] + start, PERIOD) == pytest.approx(own.mean(), abs=1e-18)
    assert shares["leaf_delay"] == pytest.approx(leaves.mean())

    # the three DNLs add up to the bench's own
    _, dnl = bench_tdc.signed_steps(transitions, PERIOD)
    total = shares["dnl_ring"] + shares["dnl_tree"] + shares["dnl_sampler"]
    assert total == pytest.approx(dnl, abs=1e-9)


def test_source_shares_hold_a_sampler_past_its_neighbour():
    own = np.full(24, 40e-12)
    own[3] += 30e-12
    transitions, phases = synthetic_shares(5e-12, np.zeros(24), np.full(12, 150e-12), own)
    steps, dnl = bench_tdc.signed_steps(transitions, PERIOD)
    assert steps[2] < 0
    shares = bench_tdc.source_shares(transitions, phases, np.full(12, 150e-12), PERIOD)
    assert np.abs(shares["dnl_ring"]).max() < 1e-9
    assert np.abs(shares["dnl_tree"]).max() < 1e-9
    assert shares["dnl_sampler"] == pytest.approx(dnl, abs=1e-9)
    assert shares["residual"] < 1e-18


def test_source_shares_fail_on_short_vectors():
    with pytest.raises(spice.SimulationError, match="transitions"):
        bench_tdc.source_shares(np.zeros(23), np.zeros(24), np.zeros(12), PERIOD)


# ---------------------------------------------------------------------------------------------
# Edges as set
# ---------------------------------------------------------------------------------------------

def test_edges_where_set_pass_and_a_moved_or_missing_edge_fails():
    edges = [10e-9, 11.6e-9, 13.2e-9]
    time = np.arange(0.0, 16e-9, 1e-12)
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + bench_tdc.EDGE, 1.8),
                   (edge + bench_tdc.EDGE + bench_tdc.HIGH, 1.8), (edge + 2 * bench_tdc.EDGE + bench_tdc.HIGH, 0.0)]
    source = np.interp(time, *np.array(points).T)
    bench_tdc.check_edges(time, source, edges, 1.8, "known")
    with pytest.raises(spice.SimulationError, match="from where it was set"):
        bench_tdc.check_edges(time, source, [10e-9, 11.6e-9, 13.2e-9 + 1e-12], 1.8, "known")
    with pytest.raises(spice.SimulationError, match="reference edges at the source"):
        bench_tdc.check_edges(time, source, edges[:2], 1.8, "known")


# ---------------------------------------------------------------------------------------------
# One circuit in every deck
# ---------------------------------------------------------------------------------------------

def instances(text):
    return [(line.split()[0], line.split()[-1]) for line in text.splitlines()
            if line[:1].lower() == "x"]


def test_tuning_and_measuring_decks_hold_the_same_instances_in_order():
    context = spice.Context(header=Path("header.spice"), netlist=Path("cells.spice"),
                            workdir=Path("run"), corner="tt", vdd=1.8, temp=27.0)
    measuring = bench_tdc.deck(context, "kit.spice", (17, 77), [10e-9, 11.5e-9], "a", 13e-9)
    other = bench_tdc.deck(context, "kit.spice", (3, 200), [10.2e-9], "b", 12e-9)
    tuning = bench_tdc.deck(context, "kit.spice", (17, 0), [], "c", 14e-9, fine_switch=10e-9)
    session = bench_tdc.deck(context, "kit.spice", (17, 77), [], "d", 400e-9, session=True)
    assert len(instances(measuring)) > 80
    assert instances(measuring) == instances(other) == instances(tuning) == instances(session)
    assert ".control" not in session and ".save" in session
    saved = [name for line in session.splitlines() if line.startswith(".save")
             for name in line.split()[1:]]
    wanted = [f"v({name})" for name in bench_tdc.TAPS + bench_tdc.CLOCKS + ["refsrc"]]
    assert set(wanted) <= set(saved) and len(saved) == len(set(saved))
