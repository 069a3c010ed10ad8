# ---------------------------------------------------------------------------------------------
# test_loop_bench.py   known-answer tests of the loop bench's helpers
# ---------------------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import bench_loop  # noqa: E402

PERIOD = 1 / 2.4e9


# ---------------------------------------------------------------------------------------------
# Logic vectors
# ---------------------------------------------------------------------------------------------

def segment_counts(bits):
    weights = (1, 2, 4, 8, 7)
    return [sum(w * bits[5 * s + b] for b, w in enumerate(weights)) for s in range(12)]


def test_fine_groups_add_one_pair_a_code():
    for code in range(255):
        before = segment_counts(bench_loop.fine_groups(code))
        after = segment_counts(bench_loop.fine_groups(code + 1))
        assert sum(after) == code + 1
        changed = [s for s in range(12) if after[s] != before[s]]
        assert changed == [code % 12]


def test_fine_groups_seven_pair_group():
    # code 200: segments 0..7 hold 17 pairs, 8..11 hold 16; 17 = 7 + 10, 16 = 7 + 9
    bits = bench_loop.fine_groups(200)
    assert bits[0:5] == [0, 1, 0, 1, 1]
    assert bits[55:60] == [1, 0, 0, 1, 1]


def test_fine_groups_refuses_out_of_range():
    with pytest.raises(bench_loop.LoopError):
        bench_loop.fine_groups(256)
    with pytest.raises(bench_loop.LoopError):
        bench_loop.fine_groups(-1)


def test_din_fields():
    nets = bench_loop.din_sources(preset_coarse=0b10011, preset_fine=0b10000001, target=12,
                                  start_in_track=1)
    high, low = "vdd_logic", "0"
    assert len(nets) == 64
    assert nets[0] == "ckr" and nets[1] == "rst_n"
    assert nets[2] == "q0" and nets[25] == "q23"
    assert nets[26] == "cnt0_0" and nets[41] == "cnt12_7"
    assert nets[42:47] == [high, high, low, low, high]
    assert nets[47:55] == [high] + [low] * 6 + [high]
    assert nets[55] == high and nets[56] == low
    assert nets[57:62] == [low, low, high, high, low]
    assert nets[62:] == [low, low]


def test_dout_fields():
    nets = bench_loop.dout_nets()
    assert len(nets) == 80
    assert nets[4] == "d_c4" and nets[5] == "d_f0" and nets[64] == "d_f59"
    assert nets[65] == "d_fine0" and nets[72] == "d_fine7"
    assert nets[73] == "d_valid" and nets[74] == "d_garbled"


# ---------------------------------------------------------------------------------------------
# Logic waveforms
# ---------------------------------------------------------------------------------------------

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! i_0 $end
$var wire 1 " d_c0 $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000000
1!
#1500000
1"
#2000000
0!
#3000000
1!
x"
"""


def test_read_vcd(tmp_path):
    path = tmp_path / "logic.vcd"
    path.write_text(VCD)
    signals = bench_loop.read_vcd(path)
    times, values = signals["i_0"]
    assert np.allclose(times, [0, 1e-9, 2e-9, 3e-9])
    assert list(values) == [0, 1, 0, 1]
    assert list(signals["d_c0"][1]) == [0, 1, -1]
    assert list(bench_loop.value_before(signals["d_c0"], np.array([1.2e-9, 2e-9, 3.1e-9]))) \
        == [0, 1, -1]


def test_read_vcd_fails_on_empty_and_garbled(tmp_path):
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    with pytest.raises(bench_loop.LoopError):
        bench_loop.read_vcd(empty)
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$timescale 1 fs $end\n$enddefinitions $end\n#10\n1!\n")
    with pytest.raises(bench_loop.LoopError):
        bench_loop.read_vcd(garbled)
    with pytest.raises(bench_loop.LoopError):
        bench_loop.read_vcd(tmp_path / "missing.vcd")


def test_word_marks_unknown_bits():
    signals = {"a": (np.array([0.0]), np.array([1])), "b": (np.array([0.0, 1.0]), np.array([0, -1]))}
    assert list(bench_loop.word(signals, ["a", "b"], np.array([0.5, 1.5]))) == [1, -1]
    assert list(bench_loop.word(signals, ["b", "a"], np.array([0.5]))) == [2]


# ---------------------------------------------------------------------------------------------
# Count and phase
# ---------------------------------------------------------------------------------------------

def test_logic_phase_cnt0_window():
    # fractions inside the cnt0 window take cnt0 as it is
    phases = bench_loop.logic_phase([12, 13], [40, 64], [41, 65])
    assert list(phases) == [24 * 40 + 12, 24 * 64 + 13]


def test_logic_phase_cnt12_with_learnt_offset():
    # cnt12 runs one ahead; learnt at fraction 8, then used at fractions 3 and 20
    phases = bench_loop.logic_phase([8, 3, 20], [10, 34, 58], [12, 36, 60])
    offset = (10 - 12 - 1) % 256
    assert phases[1] == 24 * ((36 + offset + 1) % 256) + 3
    assert phases[2] == 24 * ((60 + offset) % 256) + 20


def test_logic_phase_needs_a_learnt_offset():
    with pytest.raises(bench_loop.LoopError):
        bench_loop.logic_phase([3], [10], [10])


def test_wrap_steps_both_ways():
    assert bench_loop.wrap_steps(6143) == -1
    assert bench_loop.wrap_steps(-6143) == 1
    assert bench_loop.wrap_steps(25) == 25


def test_nearest_target():
    assert bench_loop.nearest_target(np.array([35.0, 37.0]), 12) == 36
    assert bench_loop.nearest_target(np.array([-11.0]), 12) == -12


# ---------------------------------------------------------------------------------------------
# Reference placement
# ---------------------------------------------------------------------------------------------

def synthetic_waves(phase0, probe_edge, delay):
    oscillator = np.arange(1, 40) * PERIOD - phase0 * PERIOD
    sampling = np.array([probe_edge + bench_loop.REF_EDGE / 2 + delay])
    return bench_loop.Waves(time=np.array([0.0]), oscillator=oscillator, sampling=sampling,
                            ckr=np.array([]), output=np.array([]))


@pytest.mark.parametrize("target, offset", [(12, 12.0), (12, -2.0), (3, 5.5), (20, 12.0)])
def test_place_reference_lands_on_the_phase_asked(target, offset):
    probe_edge, delay = 8e-9, 173e-12
    waves = synthetic_waves(0.3, probe_edge, delay)
    first, period, found_delay = bench_loop.place_reference(waves, probe_edge, target, offset)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found_delay == pytest.approx(delay, abs=1e-15)
    sample = first + bench_loop.REF_EDGE / 2 + delay
    phase = ((sample / PERIOD + 0.3) % 1) * 24
    assert phase == pytest.approx((target + offset) % 24, abs=1e-6)
    assert probe_edge <= first < probe_edge + PERIOD


def test_place_reference_needs_oscillation():
    waves = synthetic_waves(0.3, 8e-9, 1e-10)
    waves.oscillator = waves.oscillator[:3]
    with pytest.raises(bench_loop.LoopError):
        bench_loop.place_reference(waves, 8e-9, 12, 12.0)


# ---------------------------------------------------------------------------------------------
# Deck size
# ---------------------------------------------------------------------------------------------

NETLIST = """.subckt inv A Y VDD VSS
xp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends inv
.subckt pair A Y VDD VSS
x1 A m VDD VSS inv
x2 m Y VDD VSS
+ inv
xc m VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends pair
.subckt top A Y VDD VSS
x1 A b VDD VSS pair
x2 b Y VDD VSS inv
.ends top
"""


def test_transistor_count_flattens():
    assert bench_loop.transistor_count([NETLIST], "inv") == 2
    assert bench_loop.transistor_count([NETLIST], "pair") == 4
    assert bench_loop.transistor_count([NETLIST], "top") == 6


def test_transistor_count_fails_on_missing_cell():
    with pytest.raises(bench_loop.LoopError):
        bench_loop.transistor_count([NETLIST.replace(".subckt inv", ".subckt other")], "top")
