# ---------------------------------------------------------------------------------------------
# test_saff_bench.py   known-answer tests of the sampler bench's helpers
# ---------------------------------------------------------------------------------------------

import ctypes
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_saff  # noqa: E402
import spice  # noqa: E402
from session import Session  # noqa: E402

PERIOD_PS = bench_saff.PERIOD * 1e12
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /kit/models_fet.spice
.option seed=1 
.temp 27
"""


# ---------------------------------------------------------------------------------------------
# Models with mismatch
# ---------------------------------------------------------------------------------------------

def test_mismatch_header_switches_mismatch_on_and_sets_the_seed():
    text = bench_saff.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=7" in text and "seed=1" not in text
    assert ".param MC_PR_SWITCH=0" in text and ".temp 27" in text


def test_mismatch_header_of_a_sample_keeps_its_own_seed():
    sample = HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=4")
    assert bench_saff.mismatch_header(sample, 7) == sample


@pytest.mark.parametrize("text", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                  HEADER.replace(".option seed=1 \n", "")])
def test_mismatch_header_without_its_lines_fails(text):
    with pytest.raises(spice.SimulationError):
        bench_saff.mismatch_header(text, 1)


# ---------------------------------------------------------------------------------------------
# Search arithmetic
# ---------------------------------------------------------------------------------------------

def test_decisions_mark_a_level_between_20_and_80_percent_unresolved():
    read = bench_saff.decisions([0.0, 0.35, 0.37, 0.9, 1.43, 1.45, 1.8], 1.8)
    assert read.tolist() == [0, 0, -1, -1, -1, 1, 1]


@pytest.mark.parametrize("rising", [True, False])
def test_bisection_closes_on_a_known_turn(rising):
    turns = np.array([-250.0, -3.3, 0.0, 12.345, 299.0])
    low, high = np.full(turns.size, -300.0), np.full(turns.size, 300.0)
    for _ in range(14):
        probe = (low + high) / 2
        above = probe > turns
        read = (above if rising else ~above).astype(int)
        low, high = bench_saff.bisect_step(low, high, probe, read, rising)
    assert np.all(low <= turns) and np.all(turns <= high)
    assert np.all(high - low == pytest.approx(600 / 2 ** 14))


def test_unresolved_read_closes_the_bracket_at_its_probe():
    low, high = bench_saff.bisect_step([0.0, 0.0], [10.0, 10.0], [5.0, 5.0], [-1, 1], True)
    assert low.tolist() == [5.0, 0.0] and high.tolist() == [5.0, 5.0]


def test_bracket_left_at_an_end_of_its_span_fails():
    start_low, start_high = np.full(3, -300.0), np.full(3, 300.0)
    width = 600 / 2 ** 11
    low = np.array([-12.0, 300 - width, 40.0])
    bench_saff.settled_brackets(low[[0, 2]], low[[0, 2]] + width, start_low[:2], start_high[:2])
    with pytest.raises(spice.SimulationError, match="sampler 1"):
        bench_saff.settled_brackets(low, low + width, start_low, start_high)
    with pytest.raises(spice.SimulationError, match="sampler 0"):
        bench_saff.settled_brackets([-300.0], [-300 + width], [-300.0], [300.0])


def test_closed_bracket_inside_its_span_passes():
    bench_saff.settled_brackets([17.0], [17.0], [-300.0], [300.0])


@pytest.mark.parametrize("turn", [3.0, 150.0, 410.0])
def test_scan_finds_the_falling_turn_round_the_period(turn):
    probes = np.arange(8) * PERIOD_PS / 8 + 1.0
    # 1 for the half period below the turn, 0 for the half above it
    reads = (np.mod(turn - probes, PERIOD_PS) < PERIOD_PS / 2).astype(int)
    found = bench_saff.scan_turn(probes, reads, PERIOD_PS)
    distance = np.mod(found - turn + PERIOD_PS / 2, PERIOD_PS) - PERIOD_PS / 2
    assert abs(distance) <= PERIOD_PS / 16


def test_scan_with_two_falling_turns_or_an_unresolved_read_fails():
    probes = np.arange(8) * PERIOD_PS / 8
    with pytest.raises(spice.SimulationError, match="exactly once"):
        bench_saff.scan_turn(probes, [1, 0, 1, 0, 1, 1, 0, 0], PERIOD_PS)
    with pytest.raises(spice.SimulationError, match="unresolved"):
        bench_saff.scan_turn(probes, [1, 1, 1, -1, 0, 0, 0, 0], PERIOD_PS)


# ---------------------------------------------------------------------------------------------
# Statistics and time arithmetic
# ---------------------------------------------------------------------------------------------

def test_spread_gives_mean_sample_rms_and_largest_deviation():
    mean, rms, worst = bench_saff.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert rms == pytest.approx(np.sqrt((4 + 1 + 0 + 9) / 3))
    assert worst == pytest.approx(3.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, np.nan]])
def test_spread_of_too_few_or_missing_values_fails(values):
    with pytest.raises(spice.SimulationError):
        bench_saff.spread(values)


def test_after_clock_moves_values_into_the_quarter_before_to_three_quarters_after():
    period = 400.0
    moved = bench_saff.after_clock([0.0, -100.0, -99.0, 300.0, 301.0, 700.0], period)
    assert moved.tolist() == pytest.approx([0.0, 300.0, -99.0, 300.0, -99.0, 300.0])


def test_rc_delay_of_a_quarter_radian():
    frequency = 1e9
    farads = 0.25 / (2 * np.pi * frequency * 50)
    delay, gain = bench_saff.rc_delay(frequency, 50, farads)
    assert delay == pytest.approx(np.arctan(0.25) / (2 * np.pi * frequency))
    assert gain == pytest.approx(1 / np.sqrt(1.0625))


def test_crossing_interpolates_in_the_asked_direction():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.sin(2 * np.pi * 0.5e9 * time)
    assert bench_saff.crossing(time, wave, 0.0, 0.5e-9, 4e-9) == pytest.approx(2e-9, abs=1e-15)
    assert bench_saff.crossing(time, wave, 0.0, 0.5e-9, 4e-9, rising=False) == \
        pytest.approx(1e-9, abs=1e-15)
    assert bench_saff.crossing(time, wave, 2.0, 0, 4e-9) is None


# ---------------------------------------------------------------------------------------------
# Sources and schedule
# ---------------------------------------------------------------------------------------------

def test_sources_hold_then_ramp_to_each_new_value():
    sources = bench_saff.Sources([1.0, -2.0])
    ramp = bench_saff.RAMP
    sources.set(1e-9, [3.0, 0.0])
    assert sources.value(0.5e-9, "VX0") == 1.0
    assert sources.value(1e-9 + ramp / 2, "vx0") == pytest.approx(2.0)
    assert sources.value(1e-9 + ramp, "vx1") == 0.0
    with pytest.raises(spice.SimulationError):
        sources.set(1e-9 + ramp / 2, [0.0, 0.0])


def test_named_session_source_takes_the_source_name():
    class Fake:
        named = True

        @staticmethod
        def source(time, name):
            return time * 1e9 + (1.0 if name == "vx3" else 0.0)

    value = (ctypes.c_double * 1)()
    saved, Session._current = Session._current, Fake()
    try:
        Session._source(value, 2e-9, b"vx3", 0, None)
    finally:
        Session._current = saved
    assert value[0] == pytest.approx(3.0)


def test_schedule_counts_every_phase():
    steps = bench_saff.schedule(levels=True, scan=False)
    phases = [phase for phase, _ in steps]
    assert phases[0] == "lead"
    assert phases.count("shift") == bench_saff.SHIFT_STEPS
    assert phases.count("hold") == phases.count("level") == bench_saff.LEVEL_STEPS
    assert phases[-2:] == ["decision", "decision"]
    nominal = [phase for phase, _ in bench_saff.schedule(levels=False, scan=True)]
    assert nominal[:2] == ["lead", "scan"] and "level" not in nominal


def test_reference_source_crosses_mid_supply_at_each_edge():
    edges = [1e-9, 2.5e-9]
    numbers = [float(word) for word in bench_saff.reference_pwl(edges, 1.8).split()]
    time, value = np.array(numbers[0::2]), np.array(numbers[1::2])
    falls = [bench_saff.crossing(time, value, 0.9, edge - 0.2e-9, edge + 0.2e-9, rising=False)
             for edge in edges]
    rises = [bench_saff.crossing(time, value, 0.9, edge, edge + 1e-9) for edge in edges]
    assert falls == pytest.approx(edges, abs=1e-15)
    assert np.subtract(rises, falls) == pytest.approx([bench_saff.WIDTH] * 2, abs=1e-15)


def test_tree_has_a_leaf_a_sampler_and_whole_halves():
    lines = bench_saff.tree_lines(32)
    assert sum(line.startswith("xleaf") for line in lines) == 32
    assert sum(line.startswith("xquarter") for line in lines) == 8
    assert sum(line.startswith("xhalf") for line in lines) == 4
    with pytest.raises(spice.SimulationError):
        bench_saff.tree_lines(12)


def test_unknown_corner_has_no_tap_swing():
    assert bench_saff.tap_amplitude("tt") == pytest.approx(0.631)
    with pytest.raises(spice.SimulationError, match="ss_cold"):
        bench_saff.tap_amplitude("ss_cold")


# ---------------------------------------------------------------------------------------------
# The searches on samplers with known turns
# ---------------------------------------------------------------------------------------------

def test_search_finds_known_shift_and_level_turns_and_passes_its_checks():
    count = 6
    shift_turns = 200.0 + np.array([-30.0, -2.5, 0.0, 0.013, 7.7, 41.0])
    level_turns = np.array([-420.0, -35.0, -0.2, 0.0, 3.3, 510.0])
    search = bench_saff.Search(count, 200.0, None)
    steps = bench_saff.schedule(levels=True, scan=False)
    probe, probes, reads = search.first(), [], []
    for phase, index in steps:
        if phase in ("lead", "shift", "shift_check"):
            read = (probe < shift_turns).astype(int)
        else:
            read = (probe > level_turns).astype(int)
        probes.append(probe)
        reads.append(read)
        following = search.first() if phase == "lead" else \
            search.following(phase, index, probe, read)
        if following is None:
            break
        probe = np.asarray(following, dtype=float)
    assert len(reads) == len(steps)
    # each turn lies within half its last bracket of the bracket's middle
    shift_half = PERIOD_PS / 2 / 2 ** bench_saff.SHIFT_STEPS / 2
    level_half = 1200 / 2 ** bench_saff.LEVEL_STEPS / 2
    assert np.abs(search.shift_turn - shift_turns).max() <= shift_half * (1 + 1e-9)
    assert np.abs(search.level_turn - level_turns).max() <= level_half * (1 + 1e-9)
    result = {"search": search, "reads": np.array(reads), "steps": steps}
    bench_saff.checked(result)
    assert not bench_saff.decision_misses(result)[0].any()


def test_check_fails_where_a_shift_check_goes_against_its_turn():
    steps = [("shift_check", 0), ("shift_check", 1)]
    reads = np.array([[1, 1], [0, 1]])
    with pytest.raises(spice.SimulationError, match=r"shift_check edge 1: samplers \[1\]"):
        bench_saff.checked({"search": None, "reads": reads, "steps": steps})


def test_decision_misses_mark_a_sampler_that_does_not_switch():
    search = bench_saff.Search(3, 0.0, None)
    search.first_sign = np.array([1.0, -1.0, 1.0])
    steps = [("level", 10), ("decision", 0), ("decision", 1)]
    reads = np.array([[0, 1, 0], [1, 0, 0], [0, 1, 0]])
    missed, rows = bench_saff.decision_misses({"search": search, "reads": reads, "steps": steps})
    assert rows == [1, 2]
    assert missed.tolist() == [[False, False, True], [False, False, False]]


# ---------------------------------------------------------------------------------------------
# Load and kickback arithmetic
# ---------------------------------------------------------------------------------------------

def test_capacitance_of_a_known_capacitor_on_a_sine():
    frequency, farads = 2.4e9, 2e-15
    time = np.linspace(0, 3e-9, 30001)
    voltage = 0.69 + 0.5 * np.sin(2 * np.pi * frequency * time)
    current = farads * 0.5 * 2 * np.pi * frequency * np.cos(2 * np.pi * frequency * time)
    found = bench_saff.capacitance(time, voltage, current, frequency, 0.5e-9, 3e-9)
    assert found == pytest.approx(farads, rel=1e-4)


def test_charge_and_peak_charge_of_a_pulse_that_returns():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, 1e-6, -0.5e-6)
    assert bench_saff.charge(time, current, 0, 1e-9) == pytest.approx(0.25e-15, rel=1e-2)
    assert bench_saff.peak_charge(time, current, 0, 1e-9) == pytest.approx(0.5e-15, rel=1e-2)
    with pytest.raises(spice.SimulationError):
        bench_saff.charge(time, current, 0, 2e-9)
