# ---------------------------------------------------------------------------------------------
# test_model_measure.py   known answers for the model bench's measurements
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402


# ---------------------------------------------------------------------------------------------
# Frequency, delays and direction
# ---------------------------------------------------------------------------------------------

def test_fitted_frequency_of_a_sampled_sine():
    t = np.arange(0, 1.5e-9, 8.3e-12)
    v = np.sin(2 * np.pi * 2.3e9 * t + 0.4)
    assert measure.fitted_frequency(t, v) == pytest.approx(2.3e9, rel=2e-5)


def test_fitted_frequency_needs_three_rising_crossings():
    t = np.arange(0, 0.6e-9, 8.3e-12)
    with pytest.raises(MeasureError):
        measure.fitted_frequency(t, np.sin(2 * np.pi * 2.4e9 * t))


def test_delays_after_takes_the_latest_clock_edge():
    clock = np.array([0.0, 1.0, 2.0, 3.0])
    edges = np.array([0.25, 1.5, 3.75])
    assert measure.delays_after(edges, clock) == pytest.approx([0.25, 0.5, 0.75])
    assert measure.delays_after(edges, clock, (1.0, 3.0)) == pytest.approx([0.5])
    with pytest.raises(MeasureError):
        measure.delays_after(edges, [])


@pytest.mark.parametrize("lag, expected", [(0.25, 1), (0.75, -1)])
def test_rotation_from_the_quarter_tap(lag, expected):
    period = 1 / 2.4e9
    reference = np.arange(10) * period
    assert measure.rotation(reference, reference + lag * period, period) == expected


def test_rotation_rejects_a_half_period_lag():
    period = 1 / 2.4e9
    reference = np.arange(10) * period
    with pytest.raises(MeasureError):
        measure.rotation(reference, reference + 0.5 * period, period)


# ---------------------------------------------------------------------------------------------
# Tuning law
# ---------------------------------------------------------------------------------------------

def test_coarse_curve_recovers_a_quadratic_law():
    codes = np.array([0, 1, 3, 7, 15, 31])
    inverse = 1.3e-19 + 2.4e-21 * codes + 1.5e-23 * codes ** 2
    (q0, q1, q2), residual = measure.coarse_curve(codes, 1 / np.sqrt(inverse))
    assert (q0, q1, q2) == pytest.approx((1.3e-19, 2.4e-21, 1.5e-23), rel=1e-6)
    assert residual < 1e-3


def test_coarse_curve_rejects_repeated_codes():
    with pytest.raises(MeasureError):
        measure.coarse_curve([0, 1, 1, 3], [2.7e9, 2.6e9, 2.6e9, 2.5e9])


def test_fine_slope_cancels_a_steady_drift():
    # dwells A B B A with 1/f**2 drifting linearly in time
    times = np.array([1.0, 3.0, 5.0, 7.0]) * 1e-9
    codes = np.array([100, 148, 148, 100])
    inverse = 1.736e-19 + 4.0e-23 * codes + 2e-13 * times
    g, drift = measure.fine_slope(times, codes, 1 / np.sqrt(inverse))
    assert g == pytest.approx(4.0e-23, rel=1e-6)
    assert drift == pytest.approx(2e-13, rel=1e-4)


def test_fine_slope_needs_two_codes():
    with pytest.raises(MeasureError):
        measure.fine_slope([0, 1, 2, 3], [100] * 4, [2.4e9] * 4)


def test_lock_code_prefers_mid_range():
    g = 4.0e-23
    # coarse 0..3 put 2.4 GHz at fine 250, 150, 50 and -50
    target = 1 / 2.4e9 ** 2
    at_fine0 = target - g * np.array([250, 150, 50, -50])
    assert measure.lock_code(at_fine0, g, 2.4e9) == (1, 150)
    # reversed codes would mean a set bit raises the frequency
    with pytest.raises(MeasureError):
        measure.lock_code(at_fine0[::-1], g, 2.4e9)


def test_lock_code_out_of_range_raises():
    g = 4.0e-23
    at_fine0 = 1 / 2.4e9 ** 2 + g * np.array([10, 20, 30])
    with pytest.raises(MeasureError):
        measure.lock_code(at_fine0, g, 2.4e9)


def test_law_frequency():
    law = {"a": 1 / 2.5e9 ** 2, "b": 1e-21, "g": 0.0}
    assert measure.law_frequency(law, 0, 0) == pytest.approx(2.5e9)


# ---------------------------------------------------------------------------------------------
# Counter
# ---------------------------------------------------------------------------------------------

def test_counter_value_reads_johnson_low_bits():
    # Johnson order of (j0, j1): 00, 10, 11, 01
    assert [measure.counter_value([j0, j1, 0, 0, 0, 0, 0, 0])
            for j0, j1 in ((0, 0), (1, 0), (1, 1), (0, 1))] == [0, 1, 2, 3]
    assert measure.counter_value([1, 1, 1, 0, 0, 0, 0, 1]) == 2 + 4 + 128
    with pytest.raises(MeasureError):
        measure.counter_value([1, 0, 2, 0, 0, 0, 0, 0])


def test_counting_limit_stops_at_the_first_miss():
    counts = np.arange(250, 270) % 256
    counts[12] = counts[11]
    frequency = np.linspace(3e9, 5e9, counts.size)
    assert measure.counting_limit(counts, frequency, skip=2) == pytest.approx(frequency[11])
    assert measure.counting_limit(np.arange(20), frequency) == pytest.approx(5e9)


def test_counting_limit_rejects_an_error_at_the_start():
    with pytest.raises(MeasureError):
        measure.counting_limit([0, 5, 6, 7, 8], np.full(5, 3e9))


# ---------------------------------------------------------------------------------------------
# Impulse sensitivity and phase noise
# ---------------------------------------------------------------------------------------------

def synthetic_kicks(steps, period=1 / 2.4e9):
    kicks = period * (2.5 + (3 + 1 / len(steps)) * np.arange(len(steps)))
    rising = np.arange(0, 4 * len(steps) + 6) * period
    falling = rising + period / 2

    def shifted(edges):
        return edges + np.array([sum(s for k, s in zip(kicks, steps) if edge > k)
                                 for edge in edges])

    return shifted(rising), shifted(falling), kicks, period


def test_kick_phase_steps_recover_known_shifts():
    steps = np.array([0.3, -0.2, 0.5, 0.0, 0.1, -0.4]) * 1e-12
    rising, falling, kicks, period = synthetic_kicks(steps)
    found, phase, residual = measure.kick_phase_steps(rising, falling, kicks, period, skip=1.0)
    assert found == pytest.approx(steps, abs=1e-16)
    expected = 2 * np.pi * (0.5 + np.arange(6) / 6)
    assert np.angle(np.exp(1j * (phase - expected))) == pytest.approx(np.zeros(6), abs=0.02)
    assert residual < 1e-15


def test_kick_phase_steps_reject_missing_crossings():
    rising, falling, kicks, period = synthetic_kicks(np.zeros(4))
    with pytest.raises(MeasureError):
        measure.kick_phase_steps(np.delete(rising, 5), falling, kicks, period)


def test_periodic_interpolation_wraps():
    theta = np.array([0.0, np.pi / 2, np.pi, 3 * np.pi / 2])
    values = np.array([0.0, 1.0, 0.0, -1.0])
    assert measure.periodic_interpolate(theta, values, np.array([7 * np.pi / 4])) \
        == pytest.approx([-0.5])


def test_isf_phase_noise_known_answers():
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    isf = np.full(64, 1e12)
    white = np.full(64, 1e-22)
    flicker = np.full(64, 1e-16)
    # L = h**2*W/(2*omega**2) = 1e24*1e-22/(2*(2*pi*1e6)**2) = -119.0 dBc/Hz without flicker
    level, corner = measure.isf_phase_noise([(isf, white, np.zeros(64))], 1e6)
    assert level == pytest.approx(10 * np.log10(100 / (2 * (2 * np.pi * 1e6) ** 2)))
    assert corner == 0
    level, corner = measure.isf_phase_noise([(isf, white, flicker)], 1e6)
    assert corner == pytest.approx(1e6)
    # a sinusoidal sensitivity has no mean, so constant flicker is not converted
    level, corner = measure.isf_phase_noise([(1e12 * np.sin(grid), white, flicker)], 1e6)
    assert corner == pytest.approx(0, abs=1e-6)


def test_isf_phase_noise_rejects_negative_density():
    grid = np.ones(8)
    with pytest.raises(MeasureError):
        measure.isf_phase_noise([(grid, -grid, grid)], 1e6)


def test_white_and_flicker_fit():
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7])
    white, flicker = measure.white_and_flicker(f, 2e-22 + 3e-16 / f)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.white_and_flicker(f, np.full(5, np.nan))


# ---------------------------------------------------------------------------------------------
# TDC quantisation from measured steps
# ---------------------------------------------------------------------------------------------

def test_tdc_quantisation_with_equal_steps_matches_the_ideal():
    f = np.array([1e6])
    steps = np.full(24, 1 / 2.4e9 / 24)
    assert loop.tdc_quantisation_psd(f, steps=steps) == pytest.approx(loop.tdc_quantisation_psd(f))


def test_tdc_quantisation_weights_long_steps():
    # half the steps 10 ps and half 30 ps: mean of s**2/12 weighted by s is 700/12 ps**2
    steps = np.array([10e-12, 30e-12] * 12)
    psd = loop.tdc_quantisation_psd(np.array([1e6]), steps=steps)[0]
    assert psd == pytest.approx(700e-24 / 12 / 50e6)
    with pytest.raises(loop.ModelError):
        loop.tdc_quantisation_psd(np.array([1e6]), steps=steps[:23])


def test_local_step_takes_off_the_drift_in_both_orders():
    times = np.array([10e-9, 14e-9])
    inverse = np.array([1.70e-19, 1.75e-19]) + 2e-13 * times
    step = measure.local_step([16, 14], times, 1 / np.sqrt(inverse), drift=2e-13)
    assert step == pytest.approx(-0.05e-19 / 2, rel=1e-6)
    step = measure.local_step([14, 16], times[::-1], 1 / np.sqrt(inverse[::-1]), drift=2e-13)
    assert step == pytest.approx(-0.05e-19 / 2, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.local_step([15, 15], times, [2.4e9, 2.4e9])
