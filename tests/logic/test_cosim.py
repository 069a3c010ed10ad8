# ---------------------------------------------------------------------------------------------
# test_cosim.py   pll_cosim under ngspice d_cosim: bit map, writes and codes
# ---------------------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
RTL = HERE.parent.parent / "rtl"
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent.parent / "benches"))

import spice  # noqa: E402

from reference import Ring, fine_groups  # noqa: E402

SOURCES = ["pll_cosim.sv", "tolringclock_logic.sv", "registers.sv", "startup.sv",
           "lock_monitor.sv", "reference_watch.sv", "tdc_decode.sv", "phase_detect.sv",
           "loop_filter.sv", "fine_distribute.sv"]
CYCLES = 24
PERIOD = 10e-9
CKR_DELAY = 2e-9
EDGE = 50e-12
VDD = 1.8
PRESET_COARSE, PRESET_FINE, NORM, WINDOW = 19, 77, 44, 0
RELEASE_CYCLE = 1

# Register writes by reference cycle: codes, normalisation, settle, window, then run straight
# in track with every step skipped.
WRITES = {2: (2, PRESET_COARSE), 3: (3, PRESET_FINE), 4: (4, NORM), 5: (7, 0), 6: (5, WINDOW),
          7: (0, 0x1F)}


def din_value(sample, ckr, ref, rst_n, ckdiv, write):
    word, cnt0, cnt12 = sample
    address, data, enable = write
    return (ckr | ckdiv << 1 | ref << 2 | rst_n << 3 | address << 4 | data << 8 | enable << 16
            | word << 17 | cnt0 << 41 | cnt12 << 49)


def input_events(samples, writes=WRITES, reads=None):
    """din words and their times: reset released after the first cycle, one register write or
    read address a cycle, ckr CKR_DELAY after each reference edge and ckdiv beside it."""
    reads = reads or {}
    events = []
    for index, sample in enumerate(samples):
        rst_n = int(index >= RELEASE_CYCLE)
        address, data = writes.get(index, (reads.get(index, 0), 0))
        write = (address, data, int(index in writes))
        start = index * PERIOD
        events += [(start - 2e-9 if index else 0.0, din_value(sample, 0, 0, rst_n, 0, write)),
                   (start, din_value(sample, 0, 1, rst_n, 0, write)),
                   (start + CKR_DELAY, din_value(sample, 1, 1, rst_n, 1, write)),
                   (start + PERIOD / 2, din_value(sample, 1, 0, rst_n, 1, write)),
                   (start + CKR_DELAY + PERIOD / 2, din_value(sample, 0, 0, rst_n, 0, write))]
    return events


def deck(events, stop=CYCLES * PERIOD, sim_args='"pll_cosim.vvp"', record=None):
    """Inputs through adc_bridges, outputs through dac_bridges, every bridge with its delay;
    with record, the bridged inputs and the outputs go to RECORD_in.vcd and RECORD_out.vcd
    (eprvcd takes at most 93 nets)."""
    lines = ["pll_cosim under d_cosim",
             ".model tobit adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p",
             ".model tovolt dac_bridge out_low=0 out_high=1.8 out_undef=0.9 input_load=1f "
             "t_rise=20p t_fall=20p",
             f'.model logic d_cosim simulation="ivlng" sim_args=[{sim_args}] delay=10p']
    for bit in range(64):
        last = (events[0][1] >> bit) & 1
        points = [f"0 {VDD * last}"]
        for time, value in events[1:]:
            level = (value >> bit) & 1
            if level != last:
                points += [f"{time:.6e} {VDD * last}", f"{time + EDGE:.6e} {VDD * level}"]
                last = level
        lines += [f"vdin{bit} ain{bit} 0 pwl({' '.join(points)})",
                  f"abit{bit} [ain{bit}] [din{bit}] tobit"]
    inputs = " ".join(f"din{bit}" for bit in range(63, -1, -1))
    outputs = " ".join(f"dout{bit}" for bit in range(95, -1, -1))
    lines.append(f"alogic [{inputs}] [{outputs}] logic")
    for bit in range(96):
        lines += [f"avolt{bit} [dout{bit}] [out{bit}] tovolt", f"rload{bit} out{bit} 0 100k"]
    lines += [".control", "set num_threads=1", f"tran 5p {stop:.6e}",
              "wrdata dout.txt " + " ".join(f"v(out{bit})" for bit in range(96))]
    if record:
        lines += [f"eprvcd {' '.join(f'din{bit}' for bit in range(57))} > {record}_in.vcd",
                  f"eprvcd {' '.join(f'dout{bit}' for bit in range(93))} > {record}_out.vcd"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_samples(cycles=CYCLES):
    """Sample words and counts of a ring at the preset fine code, one a reference cycle."""
    ring = Ring(2.4e9 + 125e3 * PRESET_FINE, 125e3, phase=3000 * 24 + 9.3, delay0=1.0,
                delay12=1.5, offset0=5, offset12=200)
    samples = []
    for _ in range(cycles):
        samples.append(ring.sample())
        ring.advance(PERIOD, PRESET_FINE)
    return samples


def simulate(folder, deck_text, name="cosim"):
    """Compile the wrapper into folder and run a deck there; returns the ngspice log."""
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "pll_cosim.vvp"), "-s", "pll_cosim"]
                   + [str(RTL / name) for name in SOURCES], check=True)
    (folder / f"{name}.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp", "-o", f"{name}.log"], cwd=folder,
                            env=spice.environment(), stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=600)
    log = (folder / f"{name}.log").read_text(errors="replace")
    assert result.returncode == 0, log[-2000:]
    assert not [line for line in log.splitlines() if line.lower().startswith("error")], log[-2000:]
    return log


def test_cosim_bit_map_and_writes(tmp_path):
    """The wrapper under d_cosim: no unknown output, the written codes reach the bank pins, the
    group bits match the fine code, and the output pins hold their reset values."""
    simulate(tmp_path, deck(input_events(ring_samples())))

    data = np.loadtxt(tmp_path / "dout.txt", ndmin=2)
    time, volts = data[:, 0], data[:, 1::2]
    assert volts.shape[1] == 96

    reached = 0
    for index in range(CYCLES):
        row = volts[np.searchsorted(time, index * PERIOD + CKR_DELAY + 3e-9)]
        unknown = [bit for bit in range(96) if 0.3 < row[bit] < 1.5]
        assert not unknown, f"cycle {index}: unknown outputs {unknown}"
        value = sum(1 << bit for bit in range(96) if row[bit] > VDD / 2)
        coarse, groups = (value >> 9) & 0x1F, (value >> 14) & ((1 << 60) - 1)
        out_mode, out_enable = (value >> 74) & 3, (value >> 76) & 1
        amp_trim, bias_enable = (value >> 77) & 7, (value >> 80) & 1
        fine, state = (value >> 81) & 0xFF, (value >> 89) & 0xF
        assert groups == fine_groups(fine), f"cycle {index}"
        assert (out_mode, out_enable, amp_trim, bias_enable) == (0, 1, 4, 1)
        assert value >> 93 == 0
        if index < 8:
            assert (coarse, fine) == (16, 128), f"cycle {index}"
        if coarse == PRESET_COARSE and state == 8:
            reached += 1
    assert reached >= 4, "the written codes never reached the bank in the loop state"
