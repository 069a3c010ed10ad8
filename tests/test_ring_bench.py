# ---------------------------------------------------------------------------------------------
# test_ring_bench.py   known-answer tests of the ring bench's helpers
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_ring  # noqa: E402
import bench_ring_drift  # noqa: E402
import spice  # noqa: E402
from model import measure  # noqa: E402


# ---------------------------------------------------------------------------------------------
# Injector tail
# ---------------------------------------------------------------------------------------------

def tail_columns(current, vds, vdsat):
    time = np.linspace(0, 1e-9, 101)
    return np.column_stack([current + 0 * time, vds + 0.02 * np.sin(2e10 * time),
                            vdsat + 0 * time])


def test_tail_state_known_answer():
    current, headroom = bench_ring.tail_state(tail_columns(5.1e-4, 0.29, 0.30))
    assert current == pytest.approx(5.1e-4, rel=1e-6)
    assert headroom == pytest.approx(-0.01, abs=1e-3)


def test_tail_state_reads_magnitudes_in_both_signs():
    positive = bench_ring.tail_state(tail_columns(5.1e-4, 0.45, 0.30))
    negative = bench_ring.tail_state(-tail_columns(5.1e-4, 0.45, 0.30))
    assert positive == pytest.approx(negative)
    assert positive[1] == pytest.approx(0.15, abs=1e-3)


def test_tail_state_rejects_garbled_columns():
    columns = tail_columns(5.1e-4, 0.29, 0.30)
    columns[40, 2] = np.nan
    with pytest.raises(spice.SimulationError):
        bench_ring.tail_state(columns)


# ---------------------------------------------------------------------------------------------
# Fine mapping
# ---------------------------------------------------------------------------------------------

def test_mapping_schedule_holds_each_code_once_in_order():
    windows = bench_ring.mapping_schedule()
    assert [fine for fine, _, _ in windows] == [64, 180, 181, 192, 255]
    for (_, _, end), (_, start, _) in zip(windows, windows[1:]):
        assert start == pytest.approx(end)
    assert windows[0][2] - windows[0][1] == pytest.approx(bench_ring.START + bench_ring.MEASURE)


def test_codes_180_and_181_move_the_seven_pair_group():
    # 180 puts 15 pairs in every segment (groups 1+2+4+8), 181 gives segment 0 sixteen (7+9)
    assert bench_ring.fine_bits(180)[:5] == [1, 1, 1, 1, 0]
    assert bench_ring.fine_bits(181)[:5] == [1, 0, 0, 1, 1]
    assert bench_ring.fine_bits(181)[5:] == bench_ring.fine_bits(180)[5:]


# ---------------------------------------------------------------------------------------------
# Kick sources
# ---------------------------------------------------------------------------------------------

def test_kick_without_breakpoints_holds_its_last_level():
    lines = bench_ring.kick("kd3", 3, [1e-9], 0.2e-9, breakpoints=False).splitlines()
    assert lines[0] == ("bkd3 gkd3 0 v=pwl(time, 0.000000e+00, 0, 1.000000e-09, 0, 1.020000e-09, "
                        "{vdd}, 1.180000e-09, {vdd}, 1.200000e-09, 0, 1, 0)")
    assert lines[1].startswith("xkd3 tap3 gkd3 0 0 sky130_fd_pr__nfet_01v8")


def test_kick_with_breakpoints_is_a_pwl_source():
    gate = bench_ring.kick("ks", 0, [0.3e-9], 0.1e-9).splitlines()[0]
    assert gate == ("vks gks 0 pwl(0.000000e+00 0 3.000000e-10 0 3.200000e-10 {vdd} "
                    "3.800000e-10 {vdd} 4.000000e-10 0)")


# ---------------------------------------------------------------------------------------------
# Drift after start-up
# ---------------------------------------------------------------------------------------------

def chirp(ppm_per_ns, stop=40e-9):
    """A 2.4 GHz sine whose frequency moves by ppm_per_ns, sampled at 1 ps."""
    time = np.arange(0, stop, 1e-12)
    frequency = 2.4e9 * (1 + 1e-6 * ppm_per_ns * time * 1e9)
    phase = 2 * np.pi * np.cumsum(frequency) * 1e-12
    return time, np.sin(phase)


def test_drift_of_a_steady_sine_is_nil():
    starts, frequencies = bench_ring_drift.window_frequencies(*chirp(0.0))
    assert np.allclose(frequencies, 2.4e9, rtol=2e-6)
    assert bench_ring_drift.drift_ppm(starts, frequencies) < 5


def test_drift_of_a_known_chirp_in_both_directions():
    # windows of 8 periods (3.33 ns) from the first crossing at 0.42 ns: the first window from 10 ns
    # is centred at 12.08 ns and the last at 35.41 ns, 23.33 ns * 20 ppm/ns = 467 ppm apart
    for sign in (1, -1):
        starts, frequencies = bench_ring_drift.window_frequencies(*chirp(sign * 20.0))
        assert frequencies[-1] > frequencies[0] if sign > 0 else frequencies[-1] < frequencies[0]
        assert bench_ring_drift.drift_ppm(starts, frequencies) == pytest.approx(467, abs=10)


def test_drift_rejects_a_short_record():
    time, volts = chirp(0.0, stop=4e-9)
    with pytest.raises(measure.MeasureError):
        bench_ring_drift.drift_ppm(*bench_ring_drift.window_frequencies(time, volts))
    with pytest.raises(measure.MeasureError):
        bench_ring_drift.window_frequencies(time[:3000], volts[:3000])
