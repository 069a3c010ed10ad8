# ---------------------------------------------------------------------------------------------
# test_saff_bench.py   known-answer tests of the sampler bench's helpers
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_saff  # noqa: E402
import spice  # noqa: E402

HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include models.spice
.option seed=1 
.temp 27
"""


# ---------------------------------------------------------------------------------------------
# Mismatch header
# ---------------------------------------------------------------------------------------------

def test_header_gets_mismatch_and_the_bench_seed():
    text = bench_saff.mismatch_header(HEADER, 7)
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_MM_SWITCH=0" not in text
    assert ".param MC_PR_SWITCH=0" in text
    seeds = [line for line in text.splitlines() if "seed" in line]
    assert seeds == [".option seed=7"]
    assert text.index(".option seed=7") < text.index(".include models.spice")


def test_header_already_switched_keeps_its_seed():
    sample = HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1", "seed=5")
    assert bench_saff.mismatch_header(sample, 7) == sample


def test_header_without_the_switch_fails():
    with pytest.raises(spice.SimulationError, match="MC_MM_SWITCH"):
        bench_saff.mismatch_header(HEADER.replace(".param MC_MM_SWITCH=0\n", ""), 7)


# ---------------------------------------------------------------------------------------------
# Threshold search
# ---------------------------------------------------------------------------------------------

def test_first_run_brackets_each_threshold():
    low, high = np.array([-0.6, -0.6]), np.array([0.6, 0.6])
    levels = bench_saff.search_levels(low, high, True)
    assert levels.shape == (2, bench_saff.LEVELS + 2)
    # thresholds at +0.25 V and at -0.45 V
    words = (levels > np.array([[0.25], [-0.45]])).astype(int)
    new_low, new_high = bench_saff.narrow(low, high, levels, words, True)
    assert new_low == pytest.approx([0.2, -0.6])
    assert new_high == pytest.approx([0.4, -0.4])


def test_later_run_narrows_inside_the_bracket():
    low, high = np.array([0.2]), np.array([0.4])
    levels = bench_saff.search_levels(low, high, False)
    words = (levels > 0.31).astype(int)
    new_low, new_high = bench_saff.narrow(low, high, levels, words, False)
    assert new_low[0] < 0.31 < new_high[0]
    assert new_high[0] - new_low[0] == pytest.approx(0.2 / (bench_saff.LEVELS + 1))


def test_threshold_at_the_top_of_a_later_bracket():
    low, high = np.array([0.2]), np.array([0.4])
    levels = bench_saff.search_levels(low, high, False)
    words = np.zeros_like(levels, dtype=int)
    new_low, new_high = bench_saff.narrow(low, high, levels, words, False)
    assert new_low[0] == pytest.approx(levels[0, -1])
    assert new_high[0] == pytest.approx(0.4)


def test_word_out_of_order_fails():
    low, high = np.array([-0.6]), np.array([0.6])
    levels = bench_saff.search_levels(low, high, True)
    words = np.array([[0, 0, 1, 0, 1, 1, 1]])
    with pytest.raises(spice.SimulationError, match="out of order"):
        bench_saff.narrow(low, high, levels, words, True)


def test_threshold_outside_the_first_span_fails():
    low, high = np.array([-0.6]), np.array([0.6])
    levels = bench_saff.search_levels(low, high, True)
    with pytest.raises(spice.SimulationError, match="beyond"):
        bench_saff.narrow(low, high, levels, np.zeros((1, levels.shape[1]), dtype=int), True)


def test_q_between_the_rails_when_read_fails():
    cycles = 2
    time = np.linspace(0, (cycles + 2) * bench_saff.PERIOD, 2000)
    outputs = np.column_stack([np.full_like(time, 1.8), np.full_like(time, 0.9)])
    with pytest.raises(spice.SimulationError, match="sampler 1"):
        bench_saff.decisions(time, outputs, cycles, 1.8)


def test_decisions_read_each_cycle():
    cycles = 3
    time = np.linspace(0, (cycles + 2) * bench_saff.PERIOD, 4000)
    # Q high from the middle of the second measured cycle on
    q = np.where(time > 2.5 * bench_saff.PERIOD, 1.8, 0.0)
    words = bench_saff.decisions(time, q[:, None], cycles, 1.8)
    assert words.tolist() == [[0, 1, 1]]


def test_short_waveform_fails():
    time = np.linspace(0, bench_saff.PERIOD, 100)
    with pytest.raises(spice.SimulationError, match="before its last read"):
        bench_saff.decisions(time, np.zeros((100, 1)), 2, 1.8)


# ---------------------------------------------------------------------------------------------
# Decision time
# ---------------------------------------------------------------------------------------------

def test_clock_to_q_of_known_edges():
    vdd = 1.8
    time = np.arange(0, 4 * bench_saff.PERIOD, 1e-12)
    rise = 2 * bench_saff.PERIOD + bench_saff.SETUP
    clock = np.clip((time - rise) / bench_saff.CK_EDGE, 0, 1) * vdd
    q_at = rise + bench_saff.CK_EDGE / 2 + 300e-12
    q = np.clip((time - q_at) / 20e-12 + 0.5, 0, 1) * vdd
    values = bench_saff.clock_to_q(time, clock, np.column_stack([q, q]), [1], vdd)
    assert values == pytest.approx([300e-12, 300e-12], abs=0.5e-12)


def test_q_that_never_moves_fails():
    vdd = 1.8
    time = np.arange(0, 4 * bench_saff.PERIOD, 1e-12)
    rise = 2 * bench_saff.PERIOD + bench_saff.SETUP
    clock = np.clip((time - rise) / bench_saff.CK_EDGE, 0, 1) * vdd
    with pytest.raises(spice.SimulationError, match="does not switch"):
        bench_saff.clock_to_q(time, clock, np.zeros((len(time), 1)), [1], vdd)


# ---------------------------------------------------------------------------------------------
# Load and charge
# ---------------------------------------------------------------------------------------------

FREQUENCY = 2.4e9


def sine(capacitance, conductance=0.0):
    time = np.arange(0, 3e-9, 0.5e-12)
    omega = 2 * np.pi * FREQUENCY
    voltage = 0.69 + 0.5 * np.sin(omega * time)
    current = capacitance * 0.5 * omega * np.cos(omega * time) + conductance * (voltage - 0.69)
    return time, voltage, current


@pytest.mark.parametrize("value", [2.0e-15, -1.5e-15])
def test_capacitance_of_a_known_capacitor(value):
    time, voltage, current = sine(value)
    assert bench_saff.capacitance(time, voltage, current, FREQUENCY, 0.2e-9, 2.9e-9) \
        == pytest.approx(value, rel=1e-3)


def test_conductance_adds_no_capacitance():
    time, voltage, current = sine(2.0e-15, conductance=1e-4)
    assert bench_saff.capacitance(time, voltage, current, FREQUENCY, 0.2e-9, 2.9e-9) \
        == pytest.approx(2.0e-15, rel=1e-3)


def test_capacitance_window_shorter_than_a_period_fails():
    time, voltage, current = sine(2.0e-15)
    with pytest.raises(spice.SimulationError, match="whole period"):
        bench_saff.capacitance(time, voltage, current, FREQUENCY, 1e-9, 1.3e-9)


def test_capacitance_window_beyond_the_waveform_fails():
    time, voltage, current = sine(2.0e-15)
    with pytest.raises(spice.SimulationError, match="cover"):
        bench_saff.capacitance(time, voltage, current, FREQUENCY, 1e-9, 4e-9)


def test_charge_of_a_known_pulse():
    time = np.arange(0, 2e-9, 1e-12)
    current = np.where((time >= 0.5e-9) & (time < 0.6e-9), 20e-6, 0.0)
    current -= np.where((time >= 1.2e-9) & (time < 1.25e-9), 10e-6, 0.0)
    assert bench_saff.charge(time, current, 0.4e-9, 0.9e-9) == pytest.approx(2e-15, rel=0.02)
    assert bench_saff.charge(time, current, 1.1e-9, 1.5e-9) == pytest.approx(-0.5e-15, rel=0.03)


def test_charge_window_beyond_the_waveform_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(spice.SimulationError, match="cover"):
        bench_saff.charge(time, np.zeros_like(time), 0.5e-9, 1.5e-9)


def test_peak_charge_of_a_pulse_taken_and_returned():
    time = np.arange(0, 2e-9, 1e-12)
    current = np.where((time >= 0.5e-9) & (time < 0.6e-9), -20e-6, 0.0)
    current += np.where((time >= 0.7e-9) & (time < 0.8e-9), 20e-6, 0.0)
    assert bench_saff.charge(time, current, 0.4e-9, 0.9e-9) == pytest.approx(0.0, abs=1e-18)
    assert bench_saff.peak_charge(time, current, 0.4e-9, 0.9e-9) == pytest.approx(-2e-15, rel=0.02)


def test_peak_charge_window_beyond_the_waveform_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(spice.SimulationError, match="cover"):
        bench_saff.peak_charge(time, np.zeros_like(time), 0.5e-9, 1.5e-9)
