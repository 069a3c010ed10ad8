# ---------------------------------------------------------------------------------------------
# test_retime_bench.py   known-answer tests of the retime bench's sweep timing
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_retime  # noqa: E402

COUNT_PERIOD = bench_retime.COUNT_CYCLE * bench_retime.T_DCO


def walk_edge(step):
    """fref edge of a phase step in one continuous walk after the 100 MHz cycle."""
    return (bench_retime.START + bench_retime.SLOW_CYCLES * bench_retime.SLOW_PERIOD
            + step * bench_retime.SWEEP_PERIOD)


def read_steps():
    """Phase steps that each half reads, with their fref edges in that half."""
    steps = []
    for _, first, reads, slow_cycles in bench_retime.SWEEP_HALVES:
        ups, _, _ = bench_retime.sweep_times(first, reads, slow_cycles)
        sweep = ups[slow_cycles:]
        for offset in range(bench_retime.POWER_UP_CAPTURES, bench_retime.POWER_UP_CAPTURES + reads):
            steps.append((first + offset, sweep[offset]))
    return steps


# ---------------------------------------------------------------------------------------------
# Phase walk
# ---------------------------------------------------------------------------------------------

def test_halves_read_every_step_of_one_walk_once():
    steps = [step for step, _ in read_steps()]
    assert sorted(steps) == list(range(2, 2 + bench_retime.READ_CAPTURES))
    assert bench_retime.READ_CAPTURES * 2e-12 >= bench_retime.T_DCO


def test_every_read_edge_meets_the_count_state_of_one_walk():
    for step, edge in read_steps():
        cycles = (walk_edge(step) - edge) / COUNT_PERIOD
        assert abs(cycles - round(cycles)) < 1e-6
        assert round(cycles) >= 0


def test_only_the_first_half_has_the_slow_cycle():
    first, second = bench_retime.SWEEP_HALVES
    ups, downs, _ = bench_retime.sweep_times(*first[1:])
    assert ups[0] == bench_retime.START
    assert np.isclose(downs[0] - ups[0], bench_retime.SLOW_PERIOD / 2)
    ups, downs, _ = bench_retime.sweep_times(*second[1:])
    assert np.allclose(np.array(downs) - np.array(ups), bench_retime.SWEEP_PERIOD / 2)


def test_second_half_starts_without_an_idle_lead():
    ups, _, _ = bench_retime.sweep_times(*bench_retime.SWEEP_HALVES[1][1:])
    assert bench_retime.START <= ups[0] < bench_retime.START + bench_retime.SWEEP_PERIOD


def test_first_half_edges_are_those_of_one_walk():
    _, first, reads, slow_cycles = bench_retime.SWEEP_HALVES[0]
    ups, _, _ = bench_retime.sweep_times(first, reads, slow_cycles)
    sweep = np.array(ups[slow_cycles:])
    assert np.allclose(sweep, [walk_edge(step) for step in range(len(sweep))], rtol=0, atol=1e-15)
