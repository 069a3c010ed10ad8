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
# Brackets from the first run
# ---------------------------------------------------------------------------------------------

PERIOD = 1 / FREQUENCY


def words_at(phases, transitions):
    """Sampler j reads 1 for half a period from its transition."""
    return np.array([[((phase - transition) % PERIOD) < PERIOD / 2 for transition in transitions]
                     for phase in phases], dtype=int)


@pytest.mark.parametrize("reverse", [False, True])
def test_brackets_hold_each_transition_in_either_edge_order(reverse):
    transitions = (np.arange(24) + 0.37) * PERIOD / 24 + np.linspace(0, 2e-12, 24)
    phases = np.mod(np.arange(24) * 13 * PERIOD / 24 + 0.2 * PERIOD / 24, PERIOD)
    if reverse:
        phases = phases[::-1]
    low, high = bench_tdc.brackets(phases, words_at(phases, transitions), PERIOD)
    assert np.all(high > low)
    assert np.all(high - low < PERIOD / 12)
    inside = (np.mod(transitions - low, PERIOD) > 0) & (np.mod(transitions - low, PERIOD) < high - low)
    assert np.all(inside)


def test_brackets_fail_on_a_sampler_that_turns_twice():
    transitions = (np.arange(24) + 0.37) * PERIOD / 24
    phases = np.mod(np.arange(24) * 13 * PERIOD / 24 + 0.2 * PERIOD / 24, PERIOD)
    words = words_at(phases, transitions)
    order = np.argsort(phases)
    words[order[3], 9] = 1 - words[order[3], 9]
    words[order[15], 9] = 1 - words[order[15], 9]
    with pytest.raises(spice.SimulationError, match="sampler 9"):
        bench_tdc.brackets(phases, words, PERIOD)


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
    assert len(instances(measuring)) > 80
    assert instances(measuring) == instances(other) == instances(tuning)


# ---------------------------------------------------------------------------------------------
# Spread of the unaimed edges
# ---------------------------------------------------------------------------------------------

def widest_gap(offset):
    """Widest gap between the bracketing run's 24 unaimed edges, in mean steps, for a ring
    offset from F_TARGET and slowed by LOADING while the samplers work."""
    frequency = bench_tdc.F_TARGET * (1 + offset) * (1 - bench_tdc.LOADING)
    phases = np.sort(np.mod(np.arange(24) * bench_tdc.SLOT * frequency, 1.0))
    return np.max(np.diff(np.append(phases, phases[0] + 1.0))) * 24


@pytest.mark.parametrize("offset", np.linspace(*bench_tdc.F_BAND, 33))
def test_unaimed_edges_spread_over_the_period_inside_the_band(offset):
    assert widest_gap(offset) < bench_tdc.MAX_BRACKET


def test_unaimed_edges_gather_one_percent_below_the_target():
    assert widest_gap(-1e-2) > 7
