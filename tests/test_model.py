# ---------------------------------------------------------------------------------------------
# test_model.py   known answers for the loop model and rotary noise
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import control
import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop, rotary  # noqa: E402
from model.loop import ModelError  # noqa: E402

KDCO = 125e3


# ---------------------------------------------------------------------------------------------
# Jitter by analysis
# ---------------------------------------------------------------------------------------------

def test_tdc_quantisation_through_first_order_1p5_mhz():
    f = np.geomspace(loop.JITTER_LOW, loop.JITTER_HIGH, 4000)
    assert loop.tdc_step() == pytest.approx(17.36e-12, rel=1e-3)
    low_pass = 1 / (1 + (f / 1.5e6) ** 2)
    jitter = loop.integrated_jitter(f, loop.tdc_quantisation_psd(f) * low_pass)
    assert jitter == pytest.approx(1.09e-12, rel=0.02)


def test_fine_quantisation_matches_its_phase_noise_formula():
    # L(f) = (Kdco/f)**2/12/fref*sinc(f/fref)**2 is -108.85 dBc/Hz at 1 MHz for 125 kHz
    psd = loop.fine_quantisation_psd(np.array([1e6]), KDCO)[0]
    l_dbc = 10 * np.log10(psd * (2 * np.pi * loop.F_OUT) ** 2 / 2)
    assert l_dbc == pytest.approx(-108.85, abs=0.02)


def test_dco_noise_coefficients_from_dbc():
    noise = loop.DcoNoise.from_dbc(-100, 1e6, corner=1e6)
    assert noise.white == pytest.approx(50.0)
    assert noise.flicker == pytest.approx(5e7)
    psd = loop.dco_psd(np.array([1e6]), noise)[0]
    assert psd * (2 * np.pi * loop.F_OUT) ** 2 / 2 == pytest.approx(1e-10)


def test_integrated_jitter_rejects_short_or_bad_spectra():
    f = np.geomspace(1e4, 5e7, 100)
    with pytest.raises(ModelError):
        loop.integrated_jitter(f[:50], np.ones(50))
    with pytest.raises(ModelError):
        loop.integrated_jitter(f, np.full(100, np.nan))
    with pytest.raises(ModelError):
        loop.integrated_jitter(f, np.ones(99))


# ---------------------------------------------------------------------------------------------
# Bandwidth, peaking, normalisation
# ---------------------------------------------------------------------------------------------

def test_recommended_gains_meet_bandwidth_and_peaking():
    kp, ki, norm = loop.recommended_gains(KDCO)
    assert 1.3e6 <= loop.bandwidth(KDCO, kp, ki, norm) <= 1.5e6
    assert loop.peaking_db(KDCO, kp, ki, norm) <= 1.5


def test_default_gains_meet_bandwidth_and_peaking():
    norm = loop.pick_norm(KDCO)
    assert 1.05e6 <= loop.bandwidth(KDCO, norm=norm) <= 1.95e6
    assert loop.peaking_db(KDCO, norm=norm) <= 1.5


def test_norm_falls_as_kdco_rises():
    low, high = loop.pick_norm(110e3), loop.pick_norm(140e3)
    assert high < low
    assert loop.bandwidth(140e3, norm=high) <= 1.5e6 < loop.bandwidth(140e3, norm=high + 1)


def test_bandwidth_scales_with_loop_gain():
    assert loop.bandwidth(2 * KDCO, norm=32) == pytest.approx(loop.bandwidth(KDCO, norm=64))
    assert loop.bandwidth(2 * KDCO) > 1.5 * loop.bandwidth(KDCO)


def test_unstable_or_bad_gain_raises():
    with pytest.raises(ModelError):
        loop.bandwidth(KDCO, kp_num=2000, ki_num=32)
    with pytest.raises(ModelError):
        loop.bandwidth(-KDCO)
    with pytest.raises(ModelError):
        loop.bandwidth(float("nan"))


# ---------------------------------------------------------------------------------------------
# Time-domain loop
# ---------------------------------------------------------------------------------------------

def test_time_domain_step_follows_the_linear_model():
    kp, ki, norm = loop.recommended_gains(KDCO)
    record = loop.simulate(loop.linear_curve(KDCO), 64, norm=norm, track=loop.Gear(kp, ki),
                           shift=0, phase_error=12.0)
    error = loop.error_transfer(KDCO, kp, ki, norm)
    _, expected = control.step_response(error, record.time)
    expected = 12 * np.squeeze(expected)
    assert np.max(np.abs(record.phase - expected)) < 0.05 * 12


@pytest.mark.parametrize("phase_error", [12.0, -12.0])
@pytest.mark.parametrize("track", [loop.TRACK, loop.RECOMMENDED], ids=["default", "recommended"])
def test_locks_from_half_a_period_within_1_us(phase_error, track):
    norm = loop.pick_norm(KDCO, track.kp_num, track.ki_num)
    curve = loop.linear_curve(KDCO)
    record = loop.simulate(curve, 200, norm=norm, track=track, phase_error=phase_error)

    # a leading DCO sets more fine bits, which lowers its frequency
    start = np.argmin(np.abs(curve - loop.F_OUT))
    assert np.sign(record.code[0] - start) == np.sign(phase_error)
    assert loop.lock_time(record) < 1e-6


def test_a_bank_of_the_wrong_polarity_never_locks():
    rising = loop.linear_curve(KDCO)[::-1]
    record = loop.simulate(rising, 200, norm=loop.pick_norm(KDCO))
    with pytest.raises(ValueError):
        loop.lock_time(record)


def test_idle_samples_hold_the_code():
    curve = loop.linear_curve(140e3, code_centre=100)
    held = loop.simulate(curve, 10, shift=0, phase_error=3.0, code=100, idle=3)
    moved = loop.simulate(curve, 10, shift=0, phase_error=3.0, code=100)
    assert list(held.code[:3]) == [100, 100, 100] and held.code[3] > 100
    assert moved.code[0] > 100
    with pytest.raises(ModelError):
        loop.simulate(curve, 10, idle=-1)


def test_kdco_of_a_tuning_curve():
    assert loop.curve_kdco(loop.linear_curve(131e3)) == pytest.approx(131e3)
    assert loop.curve_kdco(loop.linear_curve(131e3, code_centre=40.0)) == pytest.approx(131e3)


def test_simulation_rejects_garbled_inputs():
    curve = loop.linear_curve(KDCO)
    with pytest.raises(ModelError):
        loop.simulate(curve[:200], 10)
    broken = curve.copy()
    broken[17] = np.nan
    with pytest.raises(ModelError):
        loop.simulate(broken, 10)
    with pytest.raises(ModelError):
        loop.simulate(curve, 0)
    with pytest.raises(ModelError):
        loop.simulate(curve, 10, tdc_steps=np.ones(23))


def test_noise_generator_reproduces_the_phase_noise():
    for noise, offset in ((loop.DcoNoise(white=100.0), 1e6), (loop.DcoNoise(0.0, 1e8), 2e6)):
        phase = 2 * np.pi * np.cumsum(loop.frequency_noise(1 << 16, noise, seed=4))
        f, psd = signal.welch(phase, fs=loop.F_REF, nperseg=1 << 12, detrend="linear")
        near = np.abs(f - offset) < 0.3e6
        expected = noise.white / offset ** 2 + noise.flicker / offset ** 3
        assert 10 * np.log10(np.mean(psd[near] / 2) / expected) == pytest.approx(0, abs=1.0)


def test_phase_record_jitter_of_a_tone():
    cycles = np.arange(1 << 15)
    phase = 0.5 * np.sin(2 * np.pi * 1.1e6 * cycles / loop.F_REF)
    expected = 0.5 / np.sqrt(2) * loop.tdc_step()
    assert loop.phase_record_jitter(phase) == pytest.approx(expected, rel=0.02)
    with pytest.raises(ModelError):
        loop.phase_record_jitter(phase[:5000])


# ---------------------------------------------------------------------------------------------
# Rotary phase noise
# ---------------------------------------------------------------------------------------------

def test_rotary_phase_noise_known_answer():
    # 4*25*1e-21/(12*15e-3*10**2)*(2.4e9/1e6)**2 = 3.2e-14, -134.95 dBc/Hz
    value = rotary.analytical_phase_noise(25.0, 12, 15e-3, 10.0, 1e-21, 2.4e9, 1e6)
    assert value == pytest.approx(-134.95, abs=0.01)
    doubled = rotary.analytical_phase_noise(25.0, 24, 15e-3, 10.0, 1e-21, 2.4e9, 1e6)
    assert value - doubled == pytest.approx(3.01, abs=0.01)


def test_rotary_phase_noise_rejects_missing_values():
    with pytest.raises(ValueError):
        rotary.analytical_phase_noise(25.0, 12, 0.0, 10.0, 1e-21, 2.4e9, 1e6)
    with pytest.raises(ValueError):
        rotary.analytical_phase_noise(None, 12, 15e-3, 10.0, 1e-21, 2.4e9, 1e6)


# ---------------------------------------------------------------------------------------------
# Line geometry
# ---------------------------------------------------------------------------------------------

def test_pair_inductance_known_answer():
    # 4e-7*ln(pi*80/4.2 + 1) = 1.6433e-6 H/m
    assert rotary.pair_inductance(80e-6, 3e-6, 1.2e-6) == pytest.approx(1.6433e-6, rel=1e-3)
    assert rotary.pair_inductance(160e-6, 3e-6, 1.2e-6) > rotary.pair_inductance(80e-6, 3e-6, 1.2e-6)


def test_strip_coupling_at_unit_modulus_ratio():
    # k = 1/sqrt(2) gives K(k') = K(k), so C = eps0*er
    width = 1e-6
    spacing = width * 2 / (np.sqrt(2) - 1)
    assert rotary.strip_coupling(spacing, width, 3.9) == pytest.approx(3.9 * 8.8541878128e-12,
                                                                       rel=1e-6)
    assert rotary.strip_coupling(spacing / 2, width, 3.9) > rotary.strip_coupling(spacing, width, 3.9)


def test_skin_depth_of_copper():
    # thesis, appendix F.2: 0.66 um at 10 GHz
    assert rotary.skin_depth(1.72e-8, 10e9) == pytest.approx(0.66e-6, rel=0.01)


def test_line_resistance_limits():
    thin = rotary.Metal("thin", rotary.MET5.resistivity / 1e-9, 1e-9, 0.0, 0.0)
    assert rotary.line_resistance(thin, 3e-6, 2.4e9) == pytest.approx(thin.sheet_resistance / 3e-6,
                                                                       rel=1e-3)
    delta = rotary.skin_depth(rotary.MET5.resistivity, 2.4e9)
    deep = rotary.Metal("deep", rotary.MET5.resistivity / delta, delta, 0.0, 0.0)
    factor = rotary.line_resistance(deep, 3e-6, 2.4e9) / (deep.sheet_resistance / 3e-6)
    assert factor == pytest.approx(1 / (1 - np.exp(-1)), rel=1e-6)


def test_thesis_loaded_impedance_and_q():
    # thesis, equations 3.21 and 3.22: 9.32 ohm, and 11.08*(1-(pi/8)**2) = 9.3713, which the thesis
    # prints as 9.3778 from an unrounded Ql
    inductance = 2e-4 * 305.38e-9
    capacitance = 2e-4 * 127.48e-12 + 285.7e-15 + 391.8e-15
    assert rotary.characteristic_impedance(inductance, capacitance) == pytest.approx(9.32, abs=0.01)
    assert rotary.loaded_q(11.08, 4) == pytest.approx(9.3713, abs=1e-3)
    assert rotary.loaded_q(11.08, 4) == pytest.approx(9.3778, abs=0.01)


def test_loaded_impedance_from_frequency():
    # 2*12*2.4e9*863e-12 = 49.71 ohm
    assert rotary.loaded_impedance(863e-12, 2.4e9, 12) == pytest.approx(49.71, abs=0.01)
    assert rotary.line_q(863e-12, 1.183, 2.4e9) == pytest.approx(11.0, abs=0.01)


def test_ring_line_section():
    # the geometry named in rtwo_ring.spice gives its lseg and cline
    section = rotary.line_section(rotary.MET5, 3e-6, 80e-6, 1.05e-3, 2.4e9)
    assert section.inductance == pytest.approx(863e-12, rel=0.01)
    assert section.capacitance == pytest.approx(150e-15, rel=0.01)
    assert section.z0 == pytest.approx(75.9, abs=0.5)
    assert section.resistance == pytest.approx(13.46, abs=0.1)
    assert section.q == pytest.approx(0.97, abs=0.02)


def test_line_geometry_rejects_missing_values():
    with pytest.raises(ValueError):
        rotary.pair_inductance(80e-6, 0.0, 1.2e-6)
    with pytest.raises(ValueError):
        rotary.line_section(rotary.MET5, 3e-6, None, 1e-3, 2.4e9)
    with pytest.raises(ValueError):
        rotary.skin_depth(float("nan"), 2.4e9)
