# ---------------------------------------------------------------------------------------------
# test_measurements.py   known answers for the lock-time and jitter measurements
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from model import loop, measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from tests.signals import clock  # noqa: E402

F_TARGET = 2.4e9
T_REF = 10e-9
TDC_STEP = 17.36e-12


def record(first_good, cycles=60, phase_before=6.0, ppm_before=400.0, sign=1.0):
    """Reference edges, per-cycle frequency and phase: out of lock before first_good, exactly
    in lock from it on (phase 0.5 step, frequency 10 ppm off)."""
    times = np.arange(cycles + 1) * T_REF
    phase = np.where(np.arange(cycles + 1) < first_good, sign * phase_before, 0.5)
    frequency = np.where(np.arange(cycles) < first_good, F_TARGET * (1 + sign * ppm_before * 1e-6),
                         F_TARGET * (1 + 10e-6))
    return times, frequency, phase


# ---------------------------------------------------------------------------------------------
# Lock time
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("first_good", [12, 31])
def test_lock_time_known_answer_from_either_side(first_good, sign):
    times, frequency, phase = record(first_good, sign=sign)
    assert measure.lock_time(times, frequency, phase, phase_target=0.0) == \
        pytest.approx(first_good * T_REF)


def test_lock_time_takes_the_first_full_window_in_both_orders():
    """A 15-cycle good run then a bad cycle, then lock: the answer is the later run's start, and
    with the two runs swapped it is the earlier one."""
    times, frequency, phase = record(0, cycles=80)
    frequency[15] = F_TARGET * (1 + 300e-6)
    assert measure.lock_time(times, frequency, phase, phase_target=0.0) == pytest.approx(16 * T_REF)
    frequency[15] = F_TARGET * (1 + 10e-6)
    frequency[40] = F_TARGET * (1 + 300e-6)
    assert measure.lock_time(times, frequency, phase, phase_target=0.0) == pytest.approx(0.0)


def test_lock_time_holds_the_limits_exactly():
    """101 ppm or 2.1 steps in one cycle of the window moves the lock past that cycle."""
    times, frequency, phase = record(10, cycles=60)
    frequency[20] = F_TARGET * (1 + 101e-6)
    assert measure.lock_time(times, frequency, phase, phase_target=0.0) == pytest.approx(21 * T_REF)
    times, frequency, phase = record(10, cycles=60)
    phase[25] = 2.1
    assert measure.lock_time(times, frequency, phase, phase_target=0.0) == pytest.approx(26 * T_REF)


def test_lock_time_fails_on_garbled_records():
    times, frequency, phase = record(10)
    with pytest.raises(MeasureError):
        measure.lock_time(times, frequency[:-1], phase)
    bad = phase.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        measure.lock_time(times, frequency, bad)
    swapped = times.copy()
    swapped[[3, 4]] = swapped[[4, 3]]
    with pytest.raises(MeasureError):
        measure.lock_time(swapped, frequency, phase)
    with pytest.raises(MeasureError):
        measure.lock_time(times, frequency * (1 + 1e-3), phase, phase_target=0.0)


# ---------------------------------------------------------------------------------------------
# Period jitter
# ---------------------------------------------------------------------------------------------

@pytest.mark.parametrize("late_first", [True, False])
def test_period_jitter_known_answer_in_both_orders(late_first):
    """One edge 2 ps late and another 3 ps early make periods 2 and 3 ps longer and shorter
    than nominal, so the peak-to-peak spread is 6 ps whichever comes first."""
    period = 1 / F_TARGET
    edges = np.arange(14) * period
    late, early = (4, 9) if late_first else (9, 4)
    edges[late] += 2e-12
    edges[early] -= 3e-12
    t, v = clock(edges)
    periods = measure.periods(t, v, 0.5)
    assert periods.max() - period == pytest.approx(3e-12, abs=0.05e-12)
    assert period - periods.min() == pytest.approx(3e-12, abs=0.05e-12)
    assert measure.period_jitter_pp(t, v, 0.5) == pytest.approx(6e-12, abs=0.1e-12)


def test_period_jitter_fails_on_garbled_records():
    t, v = clock(np.arange(8) / F_TARGET)
    with pytest.raises(MeasureError):
        measure.period_jitter_pp(t, np.where(t > 1e-9, np.nan, v), 0.5)
    with pytest.raises(MeasureError):
        measure.period_jitter_pp(t[::-1], v, 0.5)
    with pytest.raises(MeasureError):
        measure.period_jitter_pp(t, np.zeros_like(v), 0.5)


# ---------------------------------------------------------------------------------------------
# Jitter integration
# ---------------------------------------------------------------------------------------------

def test_white_quantisation_through_a_first_order_response():
    """White 17.36 ps TDC quantisation (step^2/12 over fref/2) through |H|^2 = 1/(1 + (f/fc)^2),
    fc = 1.5 MHz, from 10 kHz to 50 MHz: S fc (atan(50M/fc) - atan(10k/fc)) in closed form,
    1.075 ps rms, read within 2 %."""
    fc, low, high = 1.5e6, 10e3, 50e6
    density = TDC_STEP ** 2 / 12 / 50e6
    expected = np.sqrt(density * fc * (np.arctan(high / fc) - np.arctan(low / fc)))
    assert expected == pytest.approx(1.075e-12, rel=2e-3)
    f = np.geomspace(low, high, 4000)
    psd = density / (1 + (f / fc) ** 2)
    assert loop.integrated_jitter(f, psd) == pytest.approx(expected, rel=0.02)
    # a response twice as wide reads sqrt(2) more, not the same
    wide = density / (1 + (f / (2 * fc)) ** 2)
    assert loop.integrated_jitter(f, wide) / expected == pytest.approx(np.sqrt(2), rel=0.03)


def test_jitter_integration_fails_on_garbled_spectra():
    f = np.geomspace(10e3, 50e6, 100)
    psd = np.full(f.size, 1e-30)
    with pytest.raises(loop.ModelError):
        loop.integrated_jitter(f, psd[:-1])
    bad = psd.copy()
    bad[10] = np.nan
    with pytest.raises(loop.ModelError):
        loop.integrated_jitter(f, bad)
    with pytest.raises(loop.ModelError):
        loop.integrated_jitter(f[f < 20e6], psd[f < 20e6])
    with pytest.raises(loop.ModelError):
        loop.integrated_jitter(f, -psd)
