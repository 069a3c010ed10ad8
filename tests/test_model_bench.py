# ---------------------------------------------------------------------------------------------
# test_model_bench.py   plans and sources of the model bench
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bench_model  # noqa: E402


def test_dwell_plan_adds_settling_for_heavy_bits_and_fine_steps():
    windows = bench_model.dwell_plan([(0, 0), (1, 0), (17, 0), (17, 255)])
    lengths = [end - start for start, end in windows]
    measure, settle, extra = bench_model.MEASURE, bench_model.SETTLE, bench_model.SETTLE_EXTRA
    assert lengths[0] == pytest.approx(bench_model.START + measure)
    assert lengths[1] == pytest.approx(settle + measure)
    assert lengths[2] == pytest.approx(settle + extra[4] + measure)
    assert lengths[3] == pytest.approx(settle + extra["fine"] + measure)
    assert all(b[0] == pytest.approx(a[1]) for a, b in zip(windows, windows[1:]))


def test_chirp_runs_from_start_to_stop_frequency():
    edges = bench_model.chirp_edges()
    frequency = 1 / np.diff(edges)
    assert frequency[0] == pytest.approx(bench_model.F_CHIRP_START)
    assert frequency[-1] == pytest.approx(bench_model.F_CHIRP_STOP, rel=1e-9)
    assert np.all(np.diff(frequency) > -1.0)


def test_kicks_step_once_through_the_cycle():
    period = 1 / 2.4e9
    kicks = bench_model.kick_times(period, 1e-9)
    phase = np.mod((kicks - 1e-9) / period, 1.0)
    assert np.sort(phase) == pytest.approx(np.arange(bench_model.KICKS) / bench_model.KICKS)


def test_kick_source_carries_the_kick_charge_on_both_taps():
    text = bench_model.kick_source([1e-9])
    lines = text.splitlines()
    assert lines[0].startswith("ikick0 0 tap0") and lines[1].startswith("ikick12 tap12 0")
    values = [float(word) for word in lines[0].split("pwl(")[1].rstrip(")").split()]
    time, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, time) == pytest.approx(bench_model.KICK_CHARGE)


def test_forward_start_puts_tap_6_a_quarter_behind():
    text = bench_model.forward_start(1.8)
    volts = {word.split("=")[0]: float(word.split("=")[1]) for word in text.split()}
    assert volts["v(tap0)"] == pytest.approx(0.81 + 0.3)
    assert volts["v(tap6)"] == pytest.approx(0.81, abs=1e-4)
    assert volts["v(tap12)"] == pytest.approx(0.81 - 0.3)


def test_line_inductance_read_from_the_ring():
    assert bench_model.line_inductance() == pytest.approx(863e-12)


def test_noise_sources_cover_both_nodes_and_every_section():
    theta = 2 * np.pi * np.arange(24) / 24
    phase = theta + 0.01
    isf = 1e12 * np.cos(phase)
    white = np.full((24, 2), 1e-22)
    flicker = np.zeros((24, 2))

    class Context:
        temp = 27.0
        params = {"line_q": 11.0}

    sources, section = bench_model.noise_sources(phase, isf, theta, white, flicker, Context(),
                                                 2.4e9)
    assert len(sources) == 2 + 24
    # 4kT/(Q*omega*L) at 300.15 K, Q 11 and 863 pH
    assert section == pytest.approx(4 * 1.380649e-23 * 300.15 / (11 * 2 * np.pi * 2.4e9 * 863e-12))
    # a line node carries half the differential sensitivity and twelve segments' noise
    first, density, _ = sources[0]
    assert np.max(np.abs(first)) == pytest.approx(0.5e12, rel=0.02)
    assert density == pytest.approx(np.full(24, 12e-22))


def test_case_file_written_whole(tmp_path, monkeypatch):
    monkeypatch.setattr(bench_model, "CASES", tmp_path / "cases")

    class Context:
        workdir = tmp_path
        corner = "tt"

    bench_model.write_case(Context(), {"corner": "tt"})
    assert (tmp_path / "cases" / "model_tt.json").read_text() == '{\n  "corner": "tt"\n}\n'
    assert (tmp_path / "model_tt.json").is_file()
    assert [path.name for path in (tmp_path / "cases").iterdir()] == ["model_tt.json"]


def test_save_command_names_each_node_of_the_written_vectors_once():
    text = bench_model.save_command(["v(xpll.tap0)-v(xpll.tap12)", "v(q0)", "i(vring)",
                                     "v(xpll.tap0)"])
    assert text == "save v(xpll.tap0) v(xpll.tap12) v(q0) i(vring)"


def test_transient_decks_select_klu_and_keep_only_written_vectors(tmp_path):
    class Context:
        workdir = tmp_path
        vdd = 1.8

        def includes(self, *levels):
            return ""

    decks = [bench_model.counter_deck(Context(), bench_model.chirp_edges())[0],
             bench_model.enable_deck(Context(), tmp_path / "kit.spice")]
    for text in decks:
        lines = text.splitlines()
        control = lines.index(".control")
        assert any(line.startswith(".options klu") for line in lines[:control])
        saved = next(line for line in lines if line.startswith("save ")).split()[1:]
        written = next(line for line in lines if line.startswith("wrdata ")).split()[2:]
        assert saved == written
