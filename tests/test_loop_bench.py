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

import loop_deck  # noqa: E402
import loop_figures  # noqa: E402
import loop_runs  # noqa: E402
import loop_waves  # noqa: E402
from model import loop as model_loop  # noqa: E402
from model import measure  # noqa: E402

PERIOD = 1 / 2.4e9


# ---------------------------------------------------------------------------------------------
# Logic vectors
# ---------------------------------------------------------------------------------------------

def segment_counts(bits):
    weights = (1, 2, 4, 8, 7)
    return [sum(w * bits[5 * s + b] for b, w in enumerate(weights)) for s in range(12)]


def test_fine_groups_add_one_pair_a_code():
    for code in range(255):
        before = segment_counts(loop_deck.fine_groups(code))
        after = segment_counts(loop_deck.fine_groups(code + 1))
        assert sum(after) == code + 1
        changed = [s for s in range(12) if after[s] != before[s]]
        assert changed == [code % 12]


def test_fine_groups_seven_pair_group():
    # code 200: segments 0..7 hold 17 pairs, 8..11 hold 16; 17 = 7 + 10, 16 = 7 + 9
    bits = loop_deck.fine_groups(200)
    assert bits[0:5] == [0, 1, 0, 1, 1]
    assert bits[55:60] == [1, 0, 0, 1, 1]


def test_fine_groups_refuses_out_of_range():
    with pytest.raises(loop_deck.LoopError):
        loop_deck.fine_groups(256)
    with pytest.raises(loop_deck.LoopError):
        loop_deck.fine_groups(-1)


def test_din_fields():
    nets = loop_deck.din_sources()
    assert len(nets) == 64
    assert nets[:4] == ["ckr", "0", "ref_in", "rst_n"]
    assert nets[4] == "reg_addr0" and nets[7] == "reg_addr3"
    assert nets[8] == "reg_wdata0" and nets[15] == "reg_wdata7" and nets[16] == "reg_we"
    assert nets[17] == "q0" and nets[40] == "q23"
    assert nets[41] == "cnt0_0" and nets[56] == "cnt12_7"
    assert nets[57:] == ["0"] * 7


def test_dout_fields():
    nets = loop_deck.dout_nets()
    assert len(nets) == 96
    assert nets[7] == "d_rdata7" and nets[8] == "d_lock"
    assert nets[9] == "d_c0" and nets[13] == "d_c4"
    assert nets[14] == "d_f0" and nets[73] == "d_f59"
    assert nets[74:81] == ["d_mode0", "d_mode1", "d_outen", "d_amp0", "d_amp1", "d_amp2",
                           "d_biasen"]
    assert nets[81] == "d_fine0" and nets[88] == "d_fine7"
    assert nets[89] == "d_state0" and nets[92] == "d_state3"


def test_start_writes_from_preset_and_restored():
    writes = loop_deck.start_writes(14, 123, 36)
    assert writes == [(2, 14), (3, 123), (4, 36), (7, 0), (0, 0x0D)]
    writes = loop_deck.start_writes(14, 123, 36, window=5, track=True)
    assert writes == [(2, 14), (3, 123), (4, 36), (7, 0), (5, 5), (0, 0x1F)]
    with pytest.raises(loop_deck.LoopError):
        loop_deck.start_writes(14, 300, 36)


def test_write_sources_hold_each_write_over_its_edge():
    run = loop_deck.Run(name="x", level="behavioural", coarse=14, fine=123, ref_first=10e-9,
                         ref_cycles=8, writes=((2, 14), (3, 123)), read_address=5)
    lines = {line.split()[0]: line for line in loop_deck.write_sources(run, 1.8)}

    def level(pin, time):
        words = lines[f"v_{pin}"].split("pwl(")[1].rstrip(")").split()
        times, values = np.array(words[0::2], float), np.array(words[1::2], float)
        return np.interp(time, times, values)

    addr = lambda t: sum(int(level(f"reg_addr{b}", t) > 0.9) << b for b in range(4))  # noqa: E731
    data = lambda t: sum(int(level(f"reg_wdata{b}", t) > 0.9) << b for b in range(8))  # noqa: E731
    assert (addr(10e-9), data(10e-9), level("reg_we", 10e-9)) == (2, 14, 1.8)
    assert (addr(20e-9), data(20e-9), level("reg_we", 20e-9)) == (3, 123, 1.8)
    assert addr(30e-9) == 5 and level("reg_we", 30e-9) == 0.0
    assert level("reg_we", 5e-9) == 0.0


def test_shift_to_both_ways():
    assert loop_runs.shift_to(3.0, 9.0) == pytest.approx(0.25)
    assert loop_runs.shift_to(15.0, 9.0) == pytest.approx(-0.25)
    assert loop_runs.shift_to(-65.8, 15.0) == pytest.approx(8.8 / 24)


def test_check_ties():
    good = {"ties": {name: np.array([loop_deck.TIES[pin]] * 3)
                     for name, pin in loop_deck.TIED.items()}}
    loop_waves.check_ties(good)
    good["ties"]["biasen"] = np.array([1, 0, 1])
    with pytest.raises(loop_deck.LoopError):
        loop_waves.check_ties(good)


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
    signals = loop_waves.read_vcd(path)
    times, values = signals["i_0"]
    assert np.allclose(times, [0, 1e-9, 2e-9, 3e-9])
    assert list(values) == [0, 1, 0, 1]
    assert list(signals["d_c0"][1]) == [0, 1, -1]
    assert list(loop_waves.value_before(signals["d_c0"], np.array([1.2e-9, 2e-9, 3.1e-9]))) \
        == [0, 1, -1]


def test_read_vcd_fails_on_empty_and_garbled(tmp_path):
    empty = tmp_path / "empty.vcd"
    empty.write_text("")
    with pytest.raises(loop_deck.LoopError):
        loop_waves.read_vcd(empty)
    garbled = tmp_path / "garbled.vcd"
    garbled.write_text("$timescale 1 fs $end\n$enddefinitions $end\n#10\n1!\n")
    with pytest.raises(loop_deck.LoopError):
        loop_waves.read_vcd(garbled)
    with pytest.raises(loop_deck.LoopError):
        loop_waves.read_vcd(tmp_path / "missing.vcd")


def test_word_marks_unknown_bits():
    signals = {"a": (np.array([0.0]), np.array([1])), "b": (np.array([0.0, 1.0]), np.array([0, -1]))}
    assert list(loop_waves.word(signals, ["a", "b"], np.array([0.5, 1.5]))) == [1, -1]
    assert list(loop_waves.word(signals, ["b", "a"], np.array([0.5]))) == [2]


# ---------------------------------------------------------------------------------------------
# Count and phase
# ---------------------------------------------------------------------------------------------

def test_logic_phase_cnt0_window():
    # fractions inside the cnt0 window take cnt0 as it is
    phases = loop_figures.logic_phase([12, 13], [40, 64], [41, 65])
    assert list(phases) == [24 * 40 + 12, 24 * 64 + 13]


def test_logic_phase_cnt12_with_learnt_offset():
    # cnt12 runs one ahead; learnt at fraction 8, then used at fractions 3 and 20
    phases = loop_figures.logic_phase([8, 3, 20], [10, 34, 58], [12, 36, 60])
    offset = (10 - 12 - 1) % 256
    assert phases[1] == 24 * ((36 + offset + 1) % 256) + 3
    assert phases[2] == 24 * ((60 + offset) % 256) + 20


def test_logic_phase_needs_a_learnt_offset():
    with pytest.raises(loop_deck.LoopError):
        loop_figures.logic_phase([3], [10], [10])


def test_wrap_steps_both_ways():
    assert loop_figures.wrap_steps(6143) == -1
    assert loop_figures.wrap_steps(-6143) == 1
    assert loop_figures.wrap_steps(25) == 25


def test_nearest_target():
    assert loop_waves.nearest_target(np.array([35.0, 37.0]), 12) == 36
    assert loop_waves.nearest_target(np.array([-11.0]), 12) == -12


# ---------------------------------------------------------------------------------------------
# Reference placement
# ---------------------------------------------------------------------------------------------

def synthetic_waves(phase0, probe_edge, delay):
    oscillator = np.arange(1, 40) * PERIOD - phase0 * PERIOD
    sampling = np.array([probe_edge + loop_deck.REF_EDGE / 2 + delay])
    return loop_waves.Waves(time=np.array([0.0]), oscillator=oscillator, sampling=sampling,
                            ckr=np.array([]), output=np.array([]))


@pytest.mark.parametrize("target, offset", [(12, 12.0), (12, -2.0), (3, 5.5), (20, 12.0)])
def test_place_reference_lands_on_the_phase_asked(target, offset):
    probe_edge, delay = 8e-9, 173e-12
    waves = synthetic_waves(0.3, probe_edge, delay)
    first, period, found_delay = loop_runs.place_reference(waves, probe_edge, target, offset)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert found_delay == pytest.approx(delay, abs=1e-15)
    sample = first + loop_deck.REF_EDGE / 2 + delay
    phase = ((sample / PERIOD + 0.3) % 1) * 24
    assert phase == pytest.approx((target + offset) % 24, abs=1e-6)
    assert probe_edge <= first < probe_edge + PERIOD


def test_place_reference_needs_oscillation():
    waves = synthetic_waves(0.3, 8e-9, 1e-10)
    waves.oscillator = waves.oscillator[:3]
    with pytest.raises(loop_deck.LoopError):
        loop_runs.place_reference(waves, 8e-9, 12, 12.0)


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
    assert loop_deck.transistor_count([NETLIST], "inv") == 2
    assert loop_deck.transistor_count([NETLIST], "pair") == 4
    assert loop_deck.transistor_count([NETLIST], "top") == 6


def test_transistor_count_fails_on_missing_cell():
    with pytest.raises(loop_deck.LoopError):
        loop_deck.transistor_count([NETLIST.replace(".subckt inv", ".subckt other")], "top")


# ---------------------------------------------------------------------------------------------
# Dwell frequency
# ---------------------------------------------------------------------------------------------

def sine_waves(frequency, phase, stop=4e-9, step=PERIOD / 50):
    time = np.arange(0.0, stop, step)
    values = np.sin(2 * np.pi * (frequency * time + phase))
    oscillator = measure.crossings(time, values, 0.0)
    return loop_waves.Waves(time=time, oscillator=oscillator, sampling=np.array([]),
                            ckr=np.array([]), output=np.array([]))


def test_dwell_frequency_from_three_crossings():
    # at 2.30 GHz a 1.5 ns window holds three rising crossings for this phase
    waves = sine_waves(2.30e9, 0.01)
    inside = waves.oscillator[(waves.oscillator >= 1.0e-9) & (waves.oscillator <= 2.5e-9)]
    assert inside.size == 3
    found = loop_waves.dwell_frequency(waves, 1.0e-9, 2.5e-9)
    assert found == pytest.approx(2.30e9, rel=100e-6)


def test_dwell_frequency_needs_a_whole_period():
    waves = sine_waves(2.30e9, 0.01)
    with pytest.raises(loop_deck.LoopError):
        loop_waves.dwell_frequency(waves, 1.0e-9, 1.3e-9)


# ---------------------------------------------------------------------------------------------
# Tuning fit
# ---------------------------------------------------------------------------------------------

CODES = [(2, 0), (2, 255), (6, 255), (6, 0), (14, 0), (14, 255), (30, 255), (30, 0)]


def law(coarse, fine):
    """A bank law 1/f**2 = a + b c + d f with 2.4 GHz at coarse 14, fine 100."""
    d = 2 * 140e3 / 2.4e9 ** 3
    b = 2 * 17e6 / 2.4e9 ** 3
    a = 1 / 2.4e9 ** 2 - b * 14 - d * 100
    return 1 / np.sqrt(a + b * coarse + d * fine)


def test_fit_tuning_places_the_preset_and_gains():
    frequencies = [law(c, f) for c, f in CODES]
    coarse, fine, kc, kf, residual = loop_runs.fit_tuning(CODES, frequencies)
    assert residual < 1
    assert law(coarse, fine) == pytest.approx(2.4e9, abs=0.6 * 140e3)
    assert 0 <= fine <= 255
    assert kf == pytest.approx(140e3, rel=0.05) and kc == pytest.approx(17e6, rel=0.05)


def test_fit_tuning_refuses_garbled_points():
    frequencies = [law(c, f) for c, f in CODES]
    frequencies[3] = np.nan
    with pytest.raises(loop_deck.LoopError):
        loop_runs.fit_tuning(CODES, frequencies)
    with pytest.raises(loop_deck.LoopError):
        loop_runs.fit_tuning(CODES[:4], frequencies[:4])


# ---------------------------------------------------------------------------------------------
# Probe fit
# ---------------------------------------------------------------------------------------------

def test_edges_after_takes_the_latest_clock_edge():
    clock = np.array([0.0, 1.0, 2.0, 3.0])
    assert list(loop_runs.edges_after([0.25, 2.5, 3.75], clock)) == [0.25, 0.5, 0.75]
    assert list(loop_runs.edges_after([0.25, 2.5, 3.75], clock, (1.0, 3.0))) == [0.5]
    with pytest.raises(loop_deck.LoopError):
        loop_runs.edges_after([-1.0], clock)


def probe_record(delays, start=5e-9, stop=16e-9, step=1e-12, vdd=1.8):
    """Synthetic probe: a 2.4 GHz ring, tap clocks, one reference edge and its retimed clocks."""
    time = np.arange(0.0, stop, step)
    rises = np.arange(0.3, 45) * PERIOD
    falls = rises + PERIOD / 2

    def square(edges, width=PERIOD / 2):
        high = np.zeros_like(time, dtype=bool)
        for edge in edges:
            high |= (time >= edge) & (time < edge + width)
        return np.where(high, vdd, 0.0)

    ck0 = rises + delays["t_ck0"]
    ck12 = falls + delays["t_ck12"]
    fl0 = start + delays["t_ref"]
    second = ck12[ck12 > fl0][1]
    ckr12_edge = ck0[ck0 > fl0][1]
    sync = ck0[::4] + delays["t_sync"]
    ckr = sync[sync > fl0][2] + delays["t_ckr"]
    columns = [square([start], 5e-9), square(ck0), square(ck12),
               square([second + delays["t_ret"]], 2e-9),
               square([ckr12_edge + delays["t_ret"]], 2e-9),
               square(sync, 2 * PERIOD), square([ckr], 5e-9)]
    values = np.column_stack(columns)
    waves = loop_waves.Waves(time=time, oscillator=rises, sampling=np.array([fl0, fl0 + 1e-8]),
                             ckr=np.array([ckr]), output=np.array([]), tap12=falls)
    return time, values, waves


def test_stand_in_delays_recover_known_delays():
    delays = {"t_ref": 310e-12, "t_ck0": 221e-12, "t_ck12": 228e-12, "t_ret": 87e-12,
              "t_sync": 140e-12, "t_ckr": 120e-12}
    time, values, waves = probe_record(delays)
    found, rotation, frequency = loop_runs.stand_in_delays(time, values, waves, 5e-9, 1.8)
    for name, value in delays.items():
        assert found[name] == pytest.approx(value, abs=1.5e-12), name
    assert frequency == pytest.approx(2.4e9, rel=1e-6)
    # the cnt0 retimer clock sits 12 + 228/17.36 = 25.1 steps after tap 0, so 1 in the period
    assert rotation == 1


def test_stand_in_delays_fail_without_a_reference_edge():
    delays = {"t_ref": 310e-12, "t_ck0": 221e-12, "t_ck12": 228e-12, "t_ret": 87e-12,
              "t_sync": 140e-12, "t_ckr": 120e-12}
    time, values, waves = probe_record(delays)
    values[:, 0] = 0.0
    with pytest.raises((loop_deck.LoopError, measure.MeasureError)):
        loop_runs.stand_in_delays(time, values, waves, 5e-9, 1.8)


# ---------------------------------------------------------------------------------------------
# Correction sign
# ---------------------------------------------------------------------------------------------

def test_correction_sign_of_a_working_loop_both_ways():
    error = np.array([3.0, 3.0, 3.0, 2.8, 2.3, 1.8, 1.3, 0.9, 0.6, 0.4, 0.3])
    codes = np.array([100, 100, 100, 106, 107, 107, 106, 105, 105, 104, 104])
    assert loop_figures.correction_sign(error, codes, 100, 2.0)[0] == 1
    assert loop_figures.correction_sign(-error, 200 - codes, 100, 2.0)[0] == 1


def test_correction_sign_of_held_codes_with_a_residual_is_zero():
    # half a fine LSB of 140 kHz left over drifts the phase by 0.017 steps a cycle
    drift = 24 * 0.5 * 140e3 / 100e6
    error = 3.0 - drift * np.arange(11)
    codes = np.full(11, 100)
    sign, reduction = loop_figures.correction_sign(error, codes, 100, 2.0)
    assert sign == 0 and reduction == pytest.approx(8 * drift)


def test_correction_sign_of_a_loop_pushing_the_wrong_way():
    error = np.array([3.0, 3.0, 3.0, 3.2, 3.7, 4.2, 4.7, 5.1, 5.4, 5.6, 5.7])
    codes = np.array([100, 100, 100, 94, 93, 93, 94, 95, 95, 96, 96])
    assert loop_figures.correction_sign(error, codes, 100, 2.0)[0] == -1
    # a wrong first move alone is enough, whatever the phase did
    assert loop_figures.correction_sign(error[::-1].copy() * 0 + np.linspace(3, 0, 11), codes, 100,
                                      2.0)[0] == -1


def test_correction_sign_refuses_garbled_input():
    with pytest.raises(loop_deck.LoopError):
        loop_figures.correction_sign(np.array([3.0, np.nan] + [1.0] * 9), np.full(11, 100), 100,
                                     2.0)
    with pytest.raises(loop_deck.LoopError):
        loop_figures.correction_sign(np.linspace(3, 0, 11), np.full(11, 100), 100, 0.0)


def test_expected_correction_both_signs():
    up = loop_figures.expected_correction(140e3, 36, 6.0, 128, 1, 0.4)
    down = loop_figures.expected_correction(140e3, 36, -6.0, 128, 1, 0.4)
    assert up > 0.5 and down > 0.5
    assert up == pytest.approx(down, rel=0.3)


# ---------------------------------------------------------------------------------------------
# Operating point reuse
# ---------------------------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd_main                               1.79958
xpll.vbp                              0.803297
xpll.tap0                                 1.11
l.xpll.xring.l23#branch            -0.00862166

Source	Current
"""


def test_nodeset_from_the_initial_solution():
    lines = loop_deck.nodeset(LOG, held=["xpll.tap0"])
    assert lines == [".nodeset v(vdd_main)=1.79958", ".nodeset v(xpll.vbp)=0.803297"]


def test_nodeset_fails_without_a_solution():
    with pytest.raises(loop_deck.LoopError):
        loop_deck.nodeset("Doing analysis at TEMP = 27\n")
    with pytest.raises(loop_deck.LoopError):
        loop_deck.nodeset(LOG.replace("0.803297", "0.80x3"))


# ---------------------------------------------------------------------------------------------
# Model comparison
# ---------------------------------------------------------------------------------------------

def test_deviation_pct_known_answer_both_orders():
    model = np.array([6.0, 5.0, 3.0, 1.0])
    measured = np.array([6.0, 5.6, 3.1, 0.9])
    assert loop_figures.deviation_pct(measured, model) == pytest.approx(10.0)
    # the model's own peak is the scale, so swapping the records changes the figure
    assert loop_figures.deviation_pct(model, measured) == pytest.approx(100 * 0.6 / 6.0)
    assert loop_figures.deviation_pct(-measured, -model) == pytest.approx(10.0)


def test_deviation_pct_refuses_garbled_records():
    with pytest.raises(loop_deck.LoopError):
        loop_figures.deviation_pct(np.array([1.0, 2.0]), np.array([1.0, 2.0, 3.0]))
    with pytest.raises(loop_deck.LoopError):
        loop_figures.deviation_pct(np.array([1.0, np.nan]), np.array([1.0, 2.0]))
    with pytest.raises(loop_deck.LoopError):
        loop_figures.deviation_pct(np.array([1.0, 2.0]), np.zeros(2))


def test_model_response_phase_step_decays():
    error = loop_figures.model_response(145e3, 41, 2.4e9, 124, 6.0, 64, 3, 0.2)
    assert error.size == 65 and error[0] == pytest.approx(6.0)
    # the quantised loop settles into a cycle of about one step around the lock point
    assert np.all(np.abs(error[30:]) < 1.5) and error[20] < 2.0
    assert np.max(np.abs(error)) == pytest.approx(6.0, abs=0.5)


def test_model_response_frequency_step_sign():
    # a faster reference leaves the ring behind, so the phase error goes negative, and a
    # slower one positive; held codes (idle the whole run) drift by 24 * 24 * step a cycle
    fast = loop_figures.model_response(145e3, 41, 2.4e9, 124, 0.5, 64, 3, 0.2, 800e-6)
    slow = loop_figures.model_response(145e3, 41, 2.4e9, 124, 0.5, 64, 3, 0.2, -800e-6)
    assert np.min(fast) < -3 and np.max(slow) > 4
    held = loop_figures.model_response(145e3, 41, 2.4e9, 124, 0.0, 8, 8, 0.2, 800e-6)
    assert held[8] == pytest.approx(-8 * 576 * 800e-6 / (1 + 800e-6), rel=1e-3)


def test_held_codes_idle_and_sync():
    # the first change at sample 6 is the answer to sample 6 - LATENCY
    sampling = np.arange(10) * 1e-8
    logic = {"ckr": sampling[:9] + 2e-9,
             "fine": np.array([100, 100, 100, 100, 100, 100, 103, 104, 104])}
    codes, idle, sync = loop_figures.held_codes(logic, sampling, 8, 100)
    assert codes.tolist() == [100] * 6 + [103, 104, 104]
    assert idle == 6 - model_loop.LATENCY and sync == pytest.approx(0.2)


def test_held_codes_needs_a_logic_clock():
    with pytest.raises(loop_deck.LoopError):
        loop_figures.held_codes({"ckr": np.array([]), "fine": np.array([], dtype=int)},
                              np.arange(4) * 1e-8, 3, 100)


# ---------------------------------------------------------------------------------------------
# Deck pieces
# ---------------------------------------------------------------------------------------------

def test_reference_pwl_with_a_stepped_period():
    text = loop_deck.reference_pwl(1e-8 + np.arange(3) * 1e-8 / 1.0008, 1.8)
    values = [float(word) for word in text.split()]
    times = np.array(values[0::2])
    levels = np.array(values[1::2])
    rises = times[1:][(levels[1:] == 1.8) & (levels[:-1] == 0.0)]
    assert np.diff(rises) == pytest.approx(1e-8 / 1.0008, rel=1e-6)
    with pytest.raises(loop_deck.LoopError):
        loop_deck.reference_pwl([1e-8, 1.05e-8], 1.8)


def test_tap_level():
    time = np.linspace(0, 10e-9, 5000)
    tap = 0.8 + 0.35 * np.sin(2 * np.pi * 2.4e9 * time)
    level = loop_runs.tap_level(time, tap, 10e-9)
    assert level["tap_mid"] == pytest.approx(0.8, abs=2e-3)
    assert level["swing"] == pytest.approx(0.35, abs=2e-3)
    with pytest.raises(loop_deck.LoopError):
        loop_runs.tap_level(time, np.full_like(time, 0.8), 10e-9)


def test_ring_level_pins_match_its_ports():
    ports, lines = loop_deck.ring_level()
    assert len(ports) == len(loop_deck.ring_pins())
    text = "\n".join(lines)
    assert "rtwo_ring" in text and "tapbuf" in text
    assert "xbuf0 TAP0 TAP12 CK0" in text and "xbuf12 TAP12 TAP0 CK12" in text
    assert text.count("tapload") == 22


def test_grid_source_covers_the_reference_and_sampling_instants():
    run = loop_deck.Run(name="x", level="behavioural", coarse=14, fine=128, ref_first=10e-9,
                         ref_cycles=2, behaviour={"t_ref": 420e-12})
    lines = loop_deck.grid_source(run)
    assert lines[-1] == "rgrid grid 0 1k"
    words = lines[2].replace("+", " ").replace("pwl(", " ").replace(")", " ").split()
    assert words[:5] == ["vgrid", "grid", "0", "0", "0"]
    times = np.array([float(w) for w in words[5::2]])
    assert np.all(np.diff(times) > 0)
    for k in range(3):
        edge = 10e-9 + k * 1e-8
        for instant in (edge + 100e-12, edge + 100e-12 + 420e-12):
            near = times[np.abs(times - instant) < 30e-12]
            assert near.size >= 25 and np.max(np.diff(near)) <= 2.01e-12
    assert loop_deck.grid_source(loop_deck.Run(name="y", level="transistor", coarse=1,
                                                 fine=1, ref_first=1e-8, ref_cycles=1)) == []


def test_record_phase_read_wholly_from_cnt12_keeps_its_steps():
    # three samples outside the cnt0 window, one count apart: 24 steps between them, whatever
    # the counters' offset, which the count check takes out with the median
    phases = loop_figures.record_phase([3, 3, 3], [0, 0, 0], [10, 11, 12])
    assert np.diff(phases).tolist() == [24.0, 24.0]


def test_record_phase_mixed_without_a_teaching_sample_fails():
    with pytest.raises(loop_deck.LoopError):
        loop_figures.record_phase([12, 3], [10, 11], [10, 11])


def test_logic_phase_learns_the_offset_from_a_later_sample():
    # the first sample needs cnt12 (fraction 19), the second teaches the offset (fraction 17,
    # cnt0 = cnt12 + 5); the counts then agree with cnt0 = 40 + 5 at fraction 19
    phases = loop_figures.logic_phase([19, 17], [45, 69], [40, 64])
    assert phases.tolist() == [24 * 45 + 19, 24 * 69 + 17]
    phases = loop_figures.logic_phase([17, 19], [69, 45], [64, 40])
    assert phases.tolist() == [24 * 69 + 17, 24 * 45 + 19]


def test_place_start_lands_both_samples():
    # a ring at 2.3 GHz before the codes land at 124 ns and 2.4 GHz after
    f_reset, f_preset, landing, delay = 2.3e9, 2.4e9, 124e-9, 0.5e-9

    def predict(time, shift):
        moved = landing + shift
        return f_reset * min(time, moved) + f_preset * max(time - moved, 0.0) + 0.37

    started = loop_runs.Start(edges=[10e-9 + k * 1e-8 for k in range(12)], landing=landing,
                               coarse_landing=landing, window=0, predict=predict, minutes=0.0)
    edges, second = loop_runs.place_start(started, delay, f_reset, f_preset, 6.0)
    assert len(edges) == 12 and edges[:11] == started.edges[:11]
    first_phase = 24 * predict(edges[-1] + delay, edges[-1] - started.edges[-1]) % 24
    second_phase = 24 * predict(second + delay, edges[-1] - started.edges[-1]) % 24
    assert first_phase == pytest.approx(9.5, abs=1e-6)
    assert second_phase == pytest.approx(15.0, abs=1e-6)


@pytest.mark.parametrize("offset", [6.0, 0.5])
def test_place_start_keeps_whole_cycles(offset):
    # The ring runs DIVIDE cycles and offset - 0.5 steps between the two samples from every
    # start phase, including those half a period from the lock point, where the second edge
    # had been placed a whole DCO cycle late.
    f_reset, f_preset, landing, delay = 2.3e9, 2.4e9, 124e-9, 0.5e-9
    for start in np.arange(48) / 48:
        def predict(time, shift):
            moved = landing + shift
            return f_reset * min(time, moved) + f_preset * max(time - moved, 0.0) + start

        started = loop_runs.Start(edges=[10e-9 + k * 1e-8 for k in range(12)], landing=landing,
                                   coarse_landing=landing - 1e-8, window=0, predict=predict,
                                   minutes=0.0)
        edges, second = loop_runs.place_start(started, delay, f_reset, f_preset, offset)
        shift = edges[-1] - started.edges[-1]
        first_phase = 24 * predict(edges[-1] + delay, shift)
        second_phase = 24 * predict(second + delay, shift)
        assert first_phase % 24 == pytest.approx(9.5, abs=1e-6)
        assert second_phase - first_phase == pytest.approx(576 + offset - 0.5, abs=1e-6)


def test_whole_cycle_in_a_reference_period_fails():
    period = 1 / 2.4e9
    crossings = np.arange(0, 200e-9, period)
    sampling = 10.3e-9 + 1e-8 * np.arange(12)
    waves = loop_waves.Waves(time=crossings, oscillator=crossings, sampling=sampling,
                             ckr=np.array([]), output=np.array([]))
    loop_figures.check_whole_cycles(waves, 0, 10)
    sampling[3:] += period
    with pytest.raises(loop_deck.LoopError, match="DCO cycles"):
        loop_figures.check_whole_cycles(waves, 0, 10)


def test_place_start_with_codes_landed_before_the_first_sample():
    # the codes land at 64 ns, well before the loop's first sample, so the shift of the first
    # sample moves no landing
    f_reset, f_preset, landing, delay = 2.3e9, 2.4e9, 64e-9, 0.5e-9

    def predict(time, shift):
        assert shift == 0.0
        return f_reset * min(time, landing) + f_preset * max(time - landing, 0.0) + 0.37

    started = loop_runs.Start(edges=[10e-9 + k * 1e-8 for k in range(12)], landing=landing,
                               coarse_landing=landing - 1e-8, window=0, predict=predict,
                               minutes=0.0)
    edges, second = loop_runs.place_start(started, delay, f_reset, f_preset, 6.0)
    assert len(edges) == 12 and edges[:11] == started.edges[:11]
    assert 24 * predict(edges[-1] + delay, 0.0) % 24 == pytest.approx(9.5, abs=1e-6)
    assert 24 * predict(second + delay, 0.0) % 24 == pytest.approx(15.0, abs=1e-6)


def test_after_sampling_deviation_finds_the_short_period():
    edges = np.arange(0, 60) * 416e-12
    edges[30:] -= 1.5e-12
    samplings = np.array([11.8e-9, 21.8e-9])
    largest, delay = loop_figures.after_sampling_deviation(edges, samplings)
    assert abs(largest - 1.5e-12) < 1e-15
    assert 0 < delay <= 2e-9 and abs(edges[30] - samplings[0] - delay) < 1e-15


def test_after_sampling_deviation_needs_periods_after_each_instant():
    edges = np.arange(0, 20) * 416e-12
    with pytest.raises(loop_deck.LoopError):
        loop_figures.after_sampling_deviation(edges, [20e-9])

