# ---------------------------------------------------------------------------------------------
# test_bank.py   bank overlap arithmetic and ring bench code mapping
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT))

import bank  # noqa: E402
import bench_ring  # noqa: E402


def ideal_units(step=5.0, off=1.0, fine_step=0.5, fine_off=0.4):
    units = {}
    for bit in range(5):
        units[f"c{bit}_0"] = off * 2 ** bit
        units[f"c{bit}_1"] = (off + step) * 2 ** bit
    units["f_0"] = fine_off
    units["f_1"] = fine_off + fine_step
    return units


# ---------------------------------------------------------------------------------------------
# Bank arithmetic
# ---------------------------------------------------------------------------------------------

def test_ideal_bank_ratio_is_capacitance_ratio():
    units = ideal_units()
    rows = bank.overlap_table(units)
    # 255 fine pairs over 12 segments against one 5 fF coarse step
    expected = 255 / 12 * 0.5 / 5.0
    for _, _, ratio_c, _, _, _ in rows:
        assert ratio_c == pytest.approx(expected, rel=1e-9)


def test_uneven_bit_zero_lowers_the_worst_code():
    units = ideal_units()
    units["c0_0"] += 0.6                     # bit 0 steps 4.4 fF, so 1 to 2 steps 5.6 fF
    rows = bank.overlap_table(units)
    worst = min(rows, key=lambda row: row[2])
    assert worst[2] == pytest.approx(255 / 12 * 0.5 / 5.6, rel=1e-9)
    assert worst[0] % 2 == 1 or worst[0] == 2


def test_frequency_falls_with_capacitance():
    assert bank.frequency(300.0) > bank.frequency(301.0)
    assert bank.frequency(4 * 300.0) == pytest.approx(bank.frequency(300.0) / 2)


# ---------------------------------------------------------------------------------------------
# Fine code mapping
# ---------------------------------------------------------------------------------------------

def test_fine_255_counts():
    assert bench_ring.segment_counts(255) == [22, 22, 22] + [21] * 9
    assert sum(bench_ring.segment_counts(255)) == 255


@pytest.mark.parametrize("fine", [0, 1, 11, 12, 13, 128, 200, 255])
def test_counts_sum_to_code(fine):
    counts = bench_ring.segment_counts(fine)
    assert sum(counts) == fine
    assert max(counts) - min(counts) <= 1


@pytest.mark.parametrize("count", range(23))
def test_group_bits_weigh_the_count(count):
    bits = bench_ring.group_bits(count)
    assert sum(weight * bit for weight, bit in zip((1, 2, 4, 8, 7), bits)) == count


def test_group_bits_known_words():
    assert bench_ring.group_bits(22) == [1, 1, 1, 1, 1]
    assert bench_ring.group_bits(21) == [0, 1, 1, 1, 1]
    assert bench_ring.group_bits(15) == [1, 1, 1, 1, 0]
    assert bench_ring.group_bits(16) == [1, 0, 0, 1, 1]


def test_group_bits_out_of_range():
    with pytest.raises(ValueError):
        bench_ring.group_bits(23)
    with pytest.raises(ValueError):
        bench_ring.group_bits(-1)


def test_fine_bits_order():
    bits = bench_ring.fine_bits(1)
    assert bits[:5] == [1, 0, 0, 0, 0]
    assert sum(bits) == 1
    bits = bench_ring.fine_bits(12)
    assert all(bits[5 * segment] == 1 for segment in range(12))


# ---------------------------------------------------------------------------------------------
# Tuning figures
# ---------------------------------------------------------------------------------------------

def synthetic_freq(step=16e6, fine=30e6, top=2.75e9, wide=None):
    freq = {}
    for coarse in range(32):
        high = top - coarse * step
        if wide is not None and coarse == wide:
            high -= 10e6
        freq[coarse, 0] = high
        freq[coarse, 255] = high - fine
    return freq


def test_tuning_figures_uniform():
    figures = bench_ring.tuning_figures(synthetic_freq())
    assert figures["fine_over_coarse"] == pytest.approx(30 / 16)
    assert figures["fine_lsb_khz"] == pytest.approx(30e3 / 255)
    assert figures["f_high_ghz"] == pytest.approx(2.75)
    assert figures["f_low_ghz"] == pytest.approx(2.75 - 31 * 0.016 - 0.030)
    lock = figures["lock_coarse"]
    middle = 2.75e9 - lock * 16e6 - 15e6
    assert abs(middle - 2.4e9) <= 8e6
    assert 0 <= figures["lock_fine"] <= 255


@pytest.mark.parametrize("wide", [3, 20])
def test_tuning_figures_finds_one_wide_step(wide):
    figures = bench_ring.tuning_figures(synthetic_freq(wide=wide))
    assert figures["fine_over_coarse"] == pytest.approx(30 / 26)


def test_pwl_holds_levels():
    text = bench_ring.pwl([0, 1, 1, 0], [0.0, 1e-9, 2e-9, 3e-9])
    values = text.split()
    times = [float(value) for value in values[0::2]]
    assert times == sorted(times)
    assert values[1::2] == ["0", "0", "{vdd}", "{vdd}", "0"]


def test_direction_plan_is_ordered():
    runs = bench_ring.direction_plan()
    assert [kind for kind, _, _ in runs] == ["symmetric", "backward", "forward"]
    assert all(np.diff([start for _, start, _ in runs]) > 0)


# ---------------------------------------------------------------------------------------------
# Window frequency
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [2.2e9, 2.4e9, 2.75e9])
def test_fitted_frequency_known_sine(frequency):
    time = np.arange(0, 1.8e-9, 1 / (50 * 2.4e9))
    volts = 1.2 * np.sin(2 * np.pi * frequency * time + 0.7)
    assert bench_ring.fitted_frequency(time, volts) == pytest.approx(frequency, rel=5e-6)


def test_fitted_frequency_square_wave_is_not_halved():
    time = np.arange(0, 2e-9, 1e-12)
    volts = np.sign(np.sin(2 * np.pi * 2.4e9 * time + 0.2))
    assert bench_ring.fitted_frequency(time, volts) == pytest.approx(2.4e9, rel=1e-3)


def test_fitted_frequency_needs_cycles():
    time = np.arange(0, 0.5e-9, 1e-12)
    with pytest.raises(Exception):
        bench_ring.fitted_frequency(time, np.sin(2 * np.pi * 2.4e9 * time))
    with pytest.raises(Exception):
        bench_ring.fitted_frequency(time, np.ones_like(time))
